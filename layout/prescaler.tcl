set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

drc off
load prescaler
units microns
snap internal

# The generator centres a device's bounding box, which a gate contact on one side only moves off
# the diffusion centre, so each device is placed by its diffusion centre with these offsets.
array set centre_offset {nfet 0.155 pfet 0.18}

proc device {name type w l x y} {
    global centre_offset
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $x [expr {$y - $centre_offset($type)}]
    identify $name
}

# pmos with its gate contacted on the top side
proc device_top {name type w l x y} {
    global centre_offset
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $x [expr {$y + $centre_offset($type)}]
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# metal1 from x1 to x2 at height y, or from y1 to y2 at x
proc hm1 {x1 x2 y} {rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.115}] [expr {$y + 0.115}]}
proc vm1 {x y1 y2} {rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2) - 0.115}] [expr {$x + 0.115}] [expr {max($y1, $y2) + 0.115}]}
proc hm2 {x1 x2 y} {rect metal2 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}]}
proc vm2 {x y1 y2} {rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.1}]}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 pad across for gate contacts, whose pads are wider than tall
proc via1g {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc name {text layer x y {port 0}} {
    box $x $y $x $y
    label $text c $layer
    if {$port} {port make $port}
}

# rows
set pitch 1.1
set axis [expr {3 * $pitch}]
set y_nmos 0.0
set y_vss 1.6
set y_pmos 3.2
set y_vdd 4.4
set y_via [expr {$y_nmos + 1.05}]
set y_enb [expr {$y_pmos - 0.82}]
set left -7.6
set right 8.4
for {set k 0} {$k < 6} {incr k} {set track($k) [expr {-1.55 - 0.7 * $k}]}

# strip offset from the gate, and bottom gate contact of each nmos width
set strip 0.22
proc gate_y {w} {return [expr {-($w / 2.0 + 0.275)}]}

# latches: master on the left, slave its mirror image on the right
foreach {side sign foot} {m -1 mnmf s 1 mnsf} {
    set centre [expr {$sign * $axis}]
    set x_keep_true [expr {$centre + $sign * 2 * $pitch}]
    set x_samp_true [expr {$centre + $sign * $pitch}]
    set x_samp_comp [expr {$centre - $sign * $pitch}]
    set x_keep_comp [expr {$centre - $sign * 2 * $pitch}]
    device mn${side}h   nfet 0.6 0.15 $x_keep_true $y_nmos
    device mn${side}s   nfet 1.5 0.15 $x_samp_true $y_nmos
    device $foot        nfet 1.0 0.15 $centre $y_nmos
    device mn${side}sb  nfet 1.5 0.15 $x_samp_comp $y_nmos
    device mn${side}hb  nfet 0.6 0.15 $x_keep_comp $y_nmos

    # ratioed node between its keeper and sampling device, load above
    foreach {suffix x_keep x_samp} [list "" $x_keep_true $x_samp_true b $x_keep_comp $x_samp_comp] {
        set node [expr {$side eq "m" ? "master" : "slave"}][expr {$suffix eq "b" ? "_b" : ""}]
        set x_node [expr {($x_keep + $x_samp) / 2.0}]
        set inward [expr {$x_samp > $x_keep ? 1 : -1}]
        set x_load [expr {$x_node + $inward * 0.295}]
        device mp${side}${suffix} pfet 1.0 0.3 $x_load $y_pmos
        set node_x($node) $x_node

        # drains of keeper and sampling device joined into one block
        set x1 [expr {$x_keep + $inward * $strip}]
        set x2 [expr {$x_samp - $inward * $strip}]
        rect metal1 [expr {min($x1, $x2) - 0.115}] -0.3 [expr {max($x1, $x2) + 0.115}] 0.3
        rect metal1 [expr {min($x_node, $x2) - 0.115}] -0.75 [expr {max($x_node, $x2) + 0.115}] 0.75
        vm1 $x_node 0 $y_via
        via1 $x_node $y_via
        vm2 $x_node $y_via $y_pmos
        via1 $x_node $y_pmos
        name $node metal1 $x_node 0

        # keeper source up to the ground rail
        vm1 [expr {$x_keep - $inward * $strip}] 0 $y_vss

        # load source up to the supply rail, gate on the enable line
        vm1 [expr {$x_load + $inward * 0.295}] $y_pmos $y_vdd
    }

    # common source of the sampling pair, bridged over the foot on metal2
    set x_common_true [expr {$x_samp_true - $sign * $strip}]
    set x_common_comp [expr {$x_samp_comp + $sign * $strip}]
    set x_foot_drain [expr {$centre + $sign * $strip}]
    foreach x [list $x_common_true $x_common_comp $x_foot_drain] {via1 $x 0}
    hm2 $x_common_true $x_common_comp 0
    name ${side}foot metal2 $centre 0
    vm1 [expr {$centre - $sign * $strip}] 0 $y_vss
}

# enable inverter beside the master latch, en_b along the load gates
set x_en [expr {-$axis - 2 * $pitch - 1.1}]
device mnenb nfet 0.42 0.15 $x_en $y_nmos
device_top mpenb pfet 0.42 0.15 $x_en $y_pmos
set x_enb [expr {$x_en - 0.45}]
hm1 $x_enb [expr {$axis + 1.5 * $pitch - 0.295}] $y_enb
vm1 [expr {$x_en - $strip}] $y_pmos $y_enb
hm1 [expr {$x_en - $strip}] $x_enb $y_nmos
via1 $x_enb $y_nmos
vm2 $x_enb $y_nmos $y_enb
via1 $x_enb $y_enb
vm1 [expr {$x_en + $strip}] $y_nmos $y_vss
rect metal1 [expr {$x_en + $strip - 0.115}] [expr {$y_pmos - 0.1}] [expr {$x_en + 0.535}] [expr {$y_pmos + 0.1}]
vm1 [expr {$x_en + 0.42}] $y_pmos $y_vdd
name en_b metal1 [expr {$x_en + 1.0}] $y_enb

# en enters from the top edge and runs down to both gates
set y_top [expr {$y_vdd + 0.45}]
via1g $x_en [gate_y 0.42]
via1g $x_en [expr {$y_pmos + 0.21 + 0.32}]
vm2 $x_en [gate_y 0.42] $y_top
name en metal2 $x_en [expr {$y_top - 0.1}] 2

# clock inverter between the latches, output inverters on the right
proc inverter {nname pname wn wp x {gate_on_top 0}} {
    global y_nmos y_pmos y_vss y_vdd strip
    device $nname nfet $wn 0.15 $x $y_nmos
    if {$gate_on_top} {
        device_top $pname pfet $wp 0.15 $x $y_pmos
    } else {
        device $pname pfet $wp 0.15 $x $y_pmos
    }
    set x_out [expr {$x - 0.45}]
    hm1 [expr {$x - $strip}] $x_out $y_nmos
    hm1 [expr {$x - $strip}] $x_out $y_pmos
    via1 $x_out $y_nmos
    via1 $x_out $y_pmos
    vm2 $x_out $y_nmos $y_pmos
    vm1 [expr {$x + $strip}] $y_nmos $y_vss
    set y_gate [gate_y $wn]
    if {$gate_on_top} {
        rect metal1 [expr {$x + $strip - 0.115}] [expr {$y_pmos - 0.1}] [expr {$x + 0.535}] [expr {$y_pmos + 0.1}]
        vm1 [expr {$x + 0.42}] $y_pmos $y_vdd
        set y_pgate [expr {$y_pmos + $wp / 2.0 + 0.32}]
    } else {
        vm1 [expr {$x + $strip}] $y_pmos $y_vdd
        set y_pgate [expr {$y_pmos - $wp / 2.0 - 0.32}]
    }
    via1g $x $y_gate
    via1g $x $y_pgate
    if {$gate_on_top} {
        # gate wire kept 1 um from the output wire, which it would otherwise couple to over the whole row
        set x_gate [expr {$x + 0.55}]
        hm1 $x $x_gate $y_gate
        via1g $x_gate $y_gate
        vm2 $x_gate $y_gate $y_pgate
        hm2 $x $x_gate $y_pgate
    } else {
        vm2 $x $y_gate $y_pgate
    }
    return $x_out
}
set x_ck 0
set x_inb [inverter mnck mpck 1.0 0.7 $x_ck 1]
set x_gate_outb [expr {$axis + 2 * $pitch + 1.1}]
set x_gate_out [expr {$x_gate_outb + 1.1}]
set x_outb [inverter mnoutb mpoutb 0.65 1.0 $x_gate_outb]
set x_out [inverter mnout mpout 0.65 1.0 $x_gate_out]
vm1 $x_inb $y_nmos $track(5)
via1 $x_inb $track(5)
name in_b metal2 $x_inb 1.2
name out_b metal2 $x_outb 1.5 4
name out metal2 $x_out 1.5 3

# signal tracks under the nmos row; each pair of nodes spans the same length
# and every drop of a pair reaches the lower track of the pair
proc drop {x y_from k k_end} {
    global track
    vm1 $x $y_from $track($k_end)
    via1 $x $track($k)
}
set x_sh [expr {$axis + 2 * $pitch}]
set x_ss [expr {$axis + $pitch}]
set x_ssb [expr {$axis - $pitch}]
set x_shb [expr {$axis - 2 * $pitch}]
set gate_keep [gate_y 0.6]
set gate_samp [gate_y 1.5]
set gate_foot [gate_y 1.0]
set gate_out [gate_y 0.65]

set x_mh [expr {-$axis - 2 * $pitch}]
set x_ms [expr {-$axis - $pitch}]
set x_msb [expr {-$axis + $pitch}]
set x_mhb [expr {-$axis + 2 * $pitch}]

hm2 $x_mh $x_ss $track(1)
drop $node_x(master) 0 1 2
drop $x_mhb $gate_keep 1 2
drop $x_ss $gate_samp 1 2
hm2 $x_mh $x_ss $track(2)
drop $node_x(master_b) 0 2 2
drop $x_mh $gate_keep 2 2
drop $x_ssb $gate_samp 2 2

hm2 $x_ms $x_gate_out $track(0)
drop $node_x(slave) 0 0 3
drop $x_shb $gate_keep 0 3
drop $x_msb $gate_samp 0 3
drop $x_gate_outb $gate_out 0 3
hm2 $x_ms $x_gate_out $track(3)
drop $node_x(slave_b) 0 3 3
drop $x_sh $gate_keep 3 3
drop $x_ms $gate_samp 3 3
drop $x_gate_out $gate_out 3 3

hm2 [expr {-$axis - 0.3}] $x_ck $track(4)
drop -$axis $gate_foot 4 4
drop $x_ck $gate_foot 4 4
name in metal2 [expr {-$axis - 0.2}] $track(4) 1

hm2 $x_inb $axis $track(5)
drop $axis $gate_foot 5 5

# taps: ground rail between the rows, supply rail on the well
foreach {net y diff cont} [list vss $y_vss psd psc vdd $y_vdd nsd nsc] {
    rect $diff [expr {$left + 0.3}] [expr {$y - 0.17}] [expr {$right - 0.3}] [expr {$y + 0.17}]
    rect $cont [expr {$left + 0.4}] [expr {$y - 0.085}] [expr {$right - 0.4}] [expr {$y + 0.085}]
    rect locali [expr {$left + 0.3}] [expr {$y - 0.17}] [expr {$right - 0.3}] [expr {$y + 0.17}]
    rect mcon [expr {$left + 0.4}] [expr {$y - 0.085}] [expr {$right - 0.4}] [expr {$y + 0.085}]
    rect metal1 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}
rect nwell $left [expr {$y_vss + 0.6}] $right [expr {$y_vdd + 0.45}]
name vdd metal1 [expr {$left + 0.3}] $y_vdd 5
name vss metal1 [expr {$left + 0.3}] $y_vss 6

select top cell
gds write $out/prescaler.gds
quit -noprompt
