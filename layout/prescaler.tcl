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
set latch(m) -4.6
set latch(s) 4.6
set load_w(m) 1.0
set load_w(s) 1.25
set y_nmos 0.0
set y_vss 1.6
set y_pmos 3.2
set y_vdd 4.4
set y_via [expr {$y_nmos + 1.05}]
set y_enb [expr {$y_pmos - 0.82}]

# signal tracks under the nmos row, top down
set order {slave master shield master_b slave_b in in_b}
set k 0
foreach net $order {
    set track($k) [expr {-1.55 - 0.5 * $k}]
    set slot($net) $k
    incr k
}

# strip offset from the gate, and bottom gate contact of each nmos width
set strip 0.22
proc gate_y {w} {return [expr {-($w / 2.0 + 0.275)}]}

# latches: master on the left, slave its mirror image on the right
foreach {side sign foot} {m -1 mnmf s 1 mnsf} {
    set centre $latch($side)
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
        # a wider load is raised so that its gate contact stays on the en_b line
        device mp${side}${suffix} pfet $load_w($side) 0.3 $x_load [expr {$y_pmos + ($load_w($side) - 1.0) / 2}]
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

        # keeper gate jogged outward, away from the drop of its own drain node
        set x_keep_gate($node) [expr {$x_keep - $inward * 0.42}]
        hm1 $x_keep $x_keep_gate($node) [gate_y 0.6]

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

set x_mh [expr {$latch(m) - 2 * $pitch}]
set x_ms [expr {$latch(m) - $pitch}]
set x_msb [expr {$latch(m) + $pitch}]
set x_mhb [expr {$latch(m) + 2 * $pitch}]
set x_shb [expr {$latch(s) - 2 * $pitch}]
set x_ssb [expr {$latch(s) - $pitch}]
set x_ss [expr {$latch(s) + $pitch}]
set x_sh [expr {$latch(s) + 2 * $pitch}]

# power-down holders, gates contacted on top, drains joined to their nodes on metal2 and sources
# jogged outward past the gate contact
proc holder {name type x y inward} {
    global strip
    device_top $name $type 0.42 0.15 $x $y
    set x_drain [expr {$x + $inward * $strip}]
    set x_source [expr {$x - $inward * 0.42}]
    hm1 [expr {$x - $inward * $strip}] $x_source $y
    return [list $x_drain $x_source]
}

# nmos holders beyond the keepers, drains joined to their nodes over the keepers
set y_hold_gate [expr {$y_nmos + 0.485}]
foreach {name x inward node} [list mnhm [expr {$x_mh - $pitch}] 1 master mnhmb [expr {$x_mhb + $pitch}] -1 master_b \
        mndsb [expr {$x_shb - $pitch}] 1 slave_b mnhs [expr {$x_sh + $pitch}] -1 slave] {
    set x_hold($name) $x
    lassign [holder $name nfet $x $y_nmos $inward] x_drain source($name)
    vm1 $source($name) $y_nmos $y_vss
    via1 $x_drain $y_nmos
    hm2 $x_drain $node_x($node) $y_nmos
    via1 $node_x($node) $y_nmos
    if {$name eq "mndsb"} {
        vm1 $x $y_hold_gate $y_vss
    } else {
        via1g $x $y_hold_gate
        vm2 $x $y_hold_gate $y_enb
        via1 $x $y_enb
    }
}
set x_hm $x_hold(mnhm)

# pmos holder of slave_b beside its load, and the dummy on slave with gate and source on the supply
set y_hold_pgate [expr {$y_pmos + 0.53}]
set x_hsb [expr {$node_x(slave_b) - 0.8}]
set x_hs [expr {$node_x(slave) + 0.8}]
lassign [holder mphsb pfet $x_hsb $y_pmos 1] x_drain source(mphsb)
hm1 $x_drain $node_x(slave_b) $y_pmos
vm1 $source(mphsb) $y_pmos $y_vdd
device_top mpds pfet 0.42 0.15 $x_hs $y_pmos
hm1 [expr {$x_hs - $strip}] $node_x(slave) $y_pmos
vm1 [expr {$x_hs + $strip}] $y_pmos $y_vdd

# enable inverter beside the master latch, en_b along the load gates
set x_en [expr {$x_hm - $pitch}]
device mnenb nfet 0.42 0.15 $x_en $y_nmos
device_top mpenb pfet 0.42 0.15 $x_en $y_pmos
set x_enb [expr {$x_en - 0.45}]
hm1 $x_enb $x_hold(mnhs) $y_enb
vm1 [expr {$x_en - $strip}] $y_pmos $y_enb
hm1 [expr {$x_en - $strip}] $x_enb $y_nmos
via1 $x_enb $y_nmos
vm2 $x_enb $y_nmos $y_enb
via1 $x_enb $y_enb
vm1 [expr {$x_en + $strip}] $y_nmos $y_vss
rect metal1 [expr {$x_en + $strip - 0.115}] [expr {$y_pmos - 0.1}] [expr {$x_en + 0.535}] [expr {$y_pmos + 0.1}]
vm1 [expr {$x_en + 0.42}] $y_pmos $y_vdd
name en_b metal1 [expr {$x_en + 1.0}] $y_enb

# en enters from the top edge, runs down to both gates and along the top to mphsb
set y_top [expr {$y_vdd + 0.45}]
via1g $x_en [gate_y 0.42]
via1g $x_en $y_hold_pgate
vm2 $x_en [gate_y 0.42] $y_top
hm2 $x_en $x_hsb $y_top
via1g $x_hsb $y_hold_pgate
vm2 $x_hsb $y_hold_pgate $y_top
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
set x_gate_outb [expr {$x_sh + $pitch + 1.35}]
set x_gate_out [expr {$x_gate_outb + 1.1}]
set x_outb [inverter mnoutb mpoutb 0.65 1.0 $x_gate_outb]
set x_out [inverter mnout mpout 0.65 1.0 $x_gate_out]
vm1 $x_inb $y_nmos $track($slot(in_b))
via1 $x_inb $track($slot(in_b))
name in_b metal2 $x_inb 1.2
name out_b metal2 $x_outb 1.5 4
name out metal2 $x_out 1.5 3
set left [expr {$x_en - 1.0}]
set right [expr {$x_gate_out + 0.75}]

# each pair of nodes spans the same length, and every drop of a pair reaches the lower track of
# the pair, so that each node passes under the other's track the same number of times
proc drop {x y_from net end} {
    global track slot
    vm1 $x $y_from $track($slot($end))
    via1 $x $track($slot($net))
}
proc pair {true comp x1 x2 drops} {
    global track slot
    set lower [expr {$slot($true) > $slot($comp) ? $true : $comp}]
    hm2 $x1 $x2 $track($slot($true))
    hm2 $x1 $x2 $track($slot($comp))
    foreach {x y net} $drops {drop $x $y $net $lower}
}
set gate_keep [gate_y 0.6]
set gate_samp [gate_y 1.5]
set gate_foot [gate_y 1.0]
set gate_out [gate_y 0.65]

pair master master_b $x_keep_gate(master) $x_ss [list \
    $node_x(master) 0 master  $x_keep_gate(master_b) $gate_keep master  $x_ss $gate_samp master \
    $node_x(master_b) 0 master_b  $x_keep_gate(master) $gate_keep master_b  $x_ssb $gate_samp master_b]

pair slave slave_b $x_ms $x_gate_out [list \
    $node_x(slave) 0 slave  $x_keep_gate(slave_b) $gate_keep slave  $x_msb $gate_samp slave \
    $x_gate_outb $gate_out slave \
    $node_x(slave_b) 0 slave_b  $x_keep_gate(slave) $gate_keep slave_b  $x_ms $gate_samp slave_b \
    $x_gate_out $gate_out slave_b]

hm2 [expr {$latch(m) - 0.3}] $x_ck $track($slot(in))
drop $latch(m) $gate_foot in in
drop $x_ck $gate_foot in in
name in metal2 [expr {$latch(m) - 0.2}] $track($slot(in)) 1

hm2 $x_inb $latch(s) $track($slot(in_b))
drop $latch(s) $gate_foot in_b in_b

# ground shield between the master tracks, tied to the source of mnhm
drop $source(mnhm) $y_nmos shield shield
hm2 $source(mnhm) $x_ss $track($slot(shield))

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
