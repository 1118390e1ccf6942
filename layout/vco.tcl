set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

drc off
load vco
units microns
snap internal

# ring sizes, total width split into equal fingers
set w_starve_p 98.0
set nf_starve_p 8
set l_starve_p 0.5
set w_switch_p 6.6
set nf_switch_p 2
set l_switch_p 0.35
set w_switch_n 3.3
set l_switch_n 0.15
set w_starve_n 24.6
set nf_starve_n 6
set l_starve_n 0.5
set w_tap_p 0.7
set w_tap_n 1.0

# bias sizes
set w_ref 2.0
set w_floor_n 8.5
set nf_floor_n 2
set w_ctrl 18.0
set nf_ctrl 6
set l_ctrl 0.5
set w_clamp 17.3
set l_clamp 0.65
set nf_clamp 4
set l_degen 1.68
set w_en 1.0
set w_min 0.42

# buffer sizes, one nf=1 device per finger because l=0.15 fingers alternate their gate contacts
set buffer_stages {
    {buf1 buf2 mpbuf2 mnbuf2 {2} {1}}
    {buf2 buf3 mpbuf3 mnbuf3 {3 3} {3}}
    {buf3 clk_out mpbuf4 mnbuf4 {3 3 3 3 3 3} {3 3 3}}
}

# The generator centres a device's cell on its bounding box, and the gate contact on one side
# moves the diffusion off that centre, so devices are placed by their diffusion centre.
array set centre_offset {n 0.155 p 0.18}

proc device {name model w l nf x y side} {
    global centre_offset
    set kind [string index $model 0]
    if {$side eq "top"} {
        set topc 1; set botc 0; set shift $centre_offset($kind)
    } else {
        set topc 0; set botc 1; set shift [expr {-$centre_offset($kind)}]
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent $x [expr {$y + $shift}]
    identify $name
}

# x of source/drain stripe i of a device centred at x
proc stripe {x l nf i} {return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}]}
proc gate_x {x l nf j} {return [expr {$x + ($j - ($nf - 1) / 2.0) * ($l + 0.29)}]}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc hm1 {x1 x2 y} {rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.115}] [expr {$y + 0.115}]}
proc vm1 {x y1 y2} {rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2) - 0.115}] [expr {$x + 0.115}] [expr {max($y1, $y2) + 0.115}]}
proc hm2 {x1 x2 y} {rect metal2 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}]}
proc vm2 {x y1 y2} {rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.1}]}
proc hm3 {x1 x2 y} {rect metal3 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.15}]}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc name {text layer x y {port 0}} {
    box $x $y $x $y
    label $text c $layer
    if {$port} {port make $port}
}

# rows, bottom to top
set y_vss 0.0
set y_starve_n [expr {5.0 - $w_starve_n / $nf_starve_n / 2.0}]
set y_vbn 5.275
set y_nbar 6.06
set y_switch_n [expr {9.2 - $w_switch_n / 2.0}]
set y_switch_p [expr {10.5 + $w_switch_p / $nf_switch_p / 2.0}]
set y_pbar [expr {10.5 + $w_switch_p / $nf_switch_p - 0.16}]
set y_starve_p [expr {14.7 + $w_starve_p / $nf_starve_p / 2.0}]
set y_vbp 14.38
set y_vdd [expr {14.7 + $w_starve_p / $nf_starve_p + 0.6}]
set y_nwell_top [expr {$y_vdd + 0.45}]
set y_nwell_bottom 10.0

# gap between the nmos and pmos halves: gate contacts on both sides, one metal 1 block
set y_ngate 9.475
set y_pgate 10.18
set y_block_bottom [expr {$y_ngate - 0.115}]
set y_block_top [expr {$y_pgate + 0.115}]
set y_mid 9.83
set y_low 8.13
set y_high 11.53

# ring node tracks on metal 3
set level(0) 8.43
set level(1) 9.83
set level(2) 11.23

set pitch 7.2
set x_input -1.0
set x_strap 3.25
set x_tap 1.6
set x_foot 2.6

# physical order folds the ring, so that every node spans two columns
set position {1 0 5 1 2 2 4 3 3 4}
array set column $position
proc column_x {c} {global pitch; return [expr {$c * $pitch}]}

set left -30.4
set left_filter -125.6
set x_buffer [expr {[column_x 4] + 3.6}]

# ring stages
foreach stage {1 2 3 4 5} {
    set x [column_x $column($stage)]
    set n_p [expr {$w_starve_p / $nf_starve_p}]
    set n_n [expr {$w_starve_n / $nf_starve_n}]
    device mps$stage pfet_01v8_lvt $n_p $l_starve_p $nf_starve_p $x $y_starve_p bottom
    device mpi$stage pfet_01v8_lvt [expr {$w_switch_p / $nf_switch_p}] $l_switch_p $nf_switch_p $x $y_switch_p bottom
    device mni$stage nfet_01v8_lvt $w_switch_n $l_switch_n 1 [expr {$x - 0.22}] $y_switch_n top
    device mns$stage nfet_01v8 $n_n $l_starve_n $nf_starve_n $x $y_starve_n top

    # pmos starving device: sources up to the rail, drains down to the switch sources
    for {set i 0} {$i <= $nf_starve_p} {incr i} {
        set xs [stripe $x $l_starve_p $nf_starve_p $i]
        if {$i % 2 == 0} {
            vm1 $xs [expr {14.7 + $n_p}] $y_vdd
        } else {
            via1 $xs 14.86
            vm2 $xs 14.86 $y_pbar
        }
    }
    hm2 [stripe $x $l_starve_p $nf_starve_p 1] [stripe $x $l_starve_p $nf_starve_p [expr {$nf_starve_p - 1}]] $y_pbar
    foreach i {0 2} {via1 [stripe $x $l_switch_p $nf_switch_p $i] $y_pbar}

    # nmos starving device: sources down to the rail, drains up to the switch source
    for {set i 0} {$i <= $nf_starve_n} {incr i} {
        set xs [stripe $x $l_starve_n $nf_starve_n $i]
        if {$i % 2 == 0} {
            vm1 $xs [expr {5.0 - $n_n}] $y_vss
        } else {
            via1 $xs 4.84
            vm2 $xs 4.84 $y_nbar
        }
    }
    set x_nbar [stripe $x $l_starve_n $nf_starve_n 1]
    rect metal2 [expr {$x_nbar - 0.1}] [expr {$y_nbar - 0.13}] [expr {2 * $x - $x_nbar + 0.1}] [expr {$y_nbar + 0.13}]
    via1 [expr {$x - 0.44}] $y_nbar

    # output on metal 2 between the switch drains, input block between the gate contacts
    via1 $x $y_low
    via1 $x $y_high
    vm2 $x $y_low $y_high
    rect metal1 [expr {$x + $x_input - 0.13}] $y_block_bottom [expr {$x + 0.475}] $y_block_top
    via1 [expr {$x + $x_input}] $y_mid
    vm2 [expr {$x + $x_input}] $y_low $y_high

    # supply straps at the column edge for the tap copy
    via1 [expr {$x + $x_strap}] $y_vss
    vm2 [expr {$x + $x_strap}] $y_vss 7.85
    via1 [expr {$x + $x_strap}] 7.85
    via1 [expr {$x + $x_strap}] 11.55
    vm2 [expr {$x + $x_strap}] 11.55 $y_vdd
    via1 [expr {$x + $x_strap}] $y_vdd
}

# tap copies of the prescaler input, in the same slot of every column but stage 5's
foreach {stage drain} {1 tap1 2 tap2 3 buf1 4 tap4} {
    set x [column_x $column($stage)]
    set xt [expr {$x + $x_tap}]
    set xf [expr {$x + $x_foot}]
    device mptap$stage pfet_01v8 $w_tap_p 0.15 1 $xt [expr {10.5 + $w_tap_p / 2.0}] bottom
    device mntap$stage nfet_01v8 $w_tap_n 0.15 1 $xt [expr {9.2 - $w_tap_n / 2.0}] top
    device mnfoot$stage nfet_01v8 $w_tap_n 0.15 1 $xf [expr {9.2 - $w_tap_n / 2.0}] top

    rect metal1 [expr {$x + 0.75}] $y_block_bottom [expr {$xf + 0.145}] $y_block_top
    hm2 $x [expr {$x + 0.9}] $y_mid
    via1 [expr {$x + 0.9}] $y_mid

    set y_tap_n [expr {9.2 - $w_tap_n / 2.0}]
    set y_tap_p [expr {10.5 + $w_tap_p / 2.0}]
    via1 [expr {$xt - 0.22}] $y_tap_n
    via1 [expr {$xt - 0.22}] $y_tap_p
    vm2 [expr {$xt - 0.22}] $y_tap_n $y_tap_p
    name $drain metal2 [expr {$xt - 0.22}] $y_tap_n

    vm1 [expr {$xt + 0.22}] [expr {10.5 + $w_tap_p}] 11.55
    hm1 [expr {$xt + 0.22}] [expr {$x + $x_strap}] 11.55
    foreach xs [list [expr {$xt + 0.22}] [expr {$xf - 0.22}] [expr {$xf + 0.22}]] {
        vm1 $xs [expr {9.2 - $w_tap_n}] 7.85
    }
    hm1 [expr {$xt + 0.22}] [expr {$x + $x_strap}] 7.85
}

# ring nodes: every track spans two columns from an input offset on its left column, and
# the two short hops (ring3, osc) run on past their ends to the same length
set nodes {
    ring1 1 2 0 0
    ring2 2 3 1 2
    ring3 3 4 0 3
    ring4 4 5 2 1
    osc 5 1 1 -1
}
foreach {node from to track first} $nodes {
    set x_out [column_x $column($from)]
    set x_in [expr {[column_x $column($to)] + $x_input}]
    hm3 [expr {[column_x $first] + $x_input}] [column_x [expr {$first + 2}]] $level($track)
    via2 $x_out $level($track)
    via2 $x_in $level($track)
    name $node metal2 $x_out $y_mid [expr {$node eq "osc" ? 5 : 0}]
}

# summing mirrors: copies of the ring's starving devices in the two columns left of the row
set x_sum [column_x -2]
set x_copy [column_x -1]
set n_p [expr {$w_starve_p / $nf_starve_p}]
set n_n [expr {$w_starve_n / $nf_starve_n}]
device mpsum pfet_01v8_lvt $n_p $l_starve_p $nf_starve_p $x_sum $y_starve_p bottom
device mpcopy pfet_01v8_lvt $n_p $l_starve_p $nf_starve_p $x_copy $y_starve_p bottom
device mnsum nfet_01v8 $n_n $l_starve_n $nf_starve_n $x_copy $y_starve_n top
for {set i 0} {$i <= $nf_starve_p} {incr i} {
    foreach x [list $x_sum $x_copy] {
        set xs [stripe $x $l_starve_p $nf_starve_p $i]
        if {$i % 2 == 0} {
            vm1 $xs [expr {14.7 + $n_p}] $y_vdd
        } elseif {$x == $x_sum} {
            vm1 $xs 14.7 $y_vbp
        } else {
            via1 $xs 14.86
        }
    }
}
hm2 [stripe $x_copy $l_starve_p $nf_starve_p 1] [stripe $x_copy $l_starve_p $nf_starve_p [expr {$nf_starve_p - 1}]] 14.86
# the drop to vbn clears the last source stripe of mnsum
set x_vbn [expr {[stripe $x_copy $l_starve_p $nf_starve_p [expr {$nf_starve_p - 1}]] + 0.43}]
hm2 [stripe $x_copy $l_starve_p $nf_starve_p [expr {$nf_starve_p - 1}]] $x_vbn 14.86
vm2 $x_vbn 14.86 $y_vbn
via1 $x_vbn $y_vbn
for {set i 0} {$i <= $nf_starve_n} {incr i} {
    set xs [stripe $x_copy $l_starve_n $nf_starve_n $i]
    if {$i % 2 == 0} {
        vm1 $xs [expr {5.0 - $n_n}] $y_vss
    } else {
        vm1 $xs 5.0 $y_vbn
    }
}

# gate lines of the starving devices across the row
set x_right [expr {[column_x 4] + 3.2}]
hm1 -20.2 $x_right $y_vbp
hm1 [expr {[gate_x $x_copy $l_starve_n $nf_starve_n 0] - 0.23}] $x_right $y_vbn
name vbp metal1 [expr {$x_sum + 3.6}] $y_vbp
name vbn metal1 [expr {$x_copy + 3.6}] $y_vbn

# enable: pull-up of vbp, inverter and the hold device on osc
set x_en [expr {$x_copy - 2.5}]
set x_inv [expr {$x_copy - 0.9}]
set x_hold [expr {$x_copy + 1.4}]
device mpen pfet_01v8 $w_en 0.15 1 $x_en [expr {10.5 + $w_en / 2.0}] bottom
device mpenb pfet_01v8 $w_min 0.15 1 $x_inv [expr {10.5 + $w_min / 2.0}] bottom
device mnenb nfet_01v8 $w_min 0.15 1 $x_inv [expr {9.2 - $w_min / 2.0}] top
device mnhold nfet_01v8 $w_min 0.15 1 $x_hold [expr {9.2 - $w_min / 2.0}] top
set y_small_p [expr {10.5 + $w_min / 2.0}]
set y_small_n [expr {9.2 - $w_min / 2.0}]

rect metal1 [expr {$x_en - 0.15}] $y_block_bottom [expr {$x_inv + 0.15}] $y_block_top
via1 [expr {$x_copy - 2.0}] $y_mid
vm2 [expr {$x_copy - 2.0}] $y_mid -0.5
name en metal2 [expr {$x_copy - 2.0}] -0.4 3

via1 [expr {$x_inv + 0.22}] $y_small_n
via1 [expr {$x_inv + 0.22}] $y_small_p
vm2 [expr {$x_inv + 0.22}] $y_small_n $y_small_p
hm2 [expr {$x_inv + 0.22}] [expr {$x_copy + 0.55}] $y_mid
rect metal1 [expr {$x_copy + 0.4}] $y_block_bottom [expr {$x_hold + 0.145}] [expr {$y_ngate + 0.115}]
via1 [expr {$x_copy + 0.55}] 9.65
name en_b metal2 [expr {$x_inv + 0.22}] $y_mid
vm2 [expr {$x_inv + 0.22}] $y_mid 12.6
via2 [expr {$x_inv + 0.22}] 12.6
hm3 [expr {$x_inv + 0.22}] -36.0 12.6

via1 [expr {$x_hold + 0.22}] $y_small_n
vm2 [expr {$x_hold + 0.22}] $y_small_n $level(1)
via2 [expr {$x_hold + 0.22}] $level(1)

via1 [expr {$x_en + 0.22}] 11.3
vm2 [expr {$x_en + 0.22}] 11.3 $y_vbp
via1 [expr {$x_en + 0.22}] $y_vbp
vm1 [expr {$x_en - 0.22}] [expr {10.5 + $w_en}] 11.85
vm1 [expr {$x_inv - 0.22}] [expr {10.5 + $w_min}] 11.85
hm1 [expr {$x_copy - 3.25}] [expr {$x_inv - 0.22}] 11.85
via1 [expr {$x_copy - 3.25}] 11.85
vm2 [expr {$x_copy - 3.25}] 11.85 $y_vdd
via1 [expr {$x_copy - 3.25}] $y_vdd

foreach xs [list [expr {$x_inv - 0.22}] [expr {$x_hold - 0.22}]] {vm1 $xs [expr {9.2 - $w_min}] 8.43}
hm1 [expr {$x_inv - 0.22}] [expr {$x_hold - 0.22}] 8.43
via1 $x_copy 8.43
vm2 $x_copy 8.43 $y_vss
via1 $x_copy $y_vss

# control device above the clamp, in the column of mpsum
device mnctrl nfet_01v8_lvt [expr {$w_ctrl / $nf_ctrl}] $l_ctrl $nf_ctrl $x_sum [expr {9.2 - $w_ctrl / $nf_ctrl / 2.0}] top
hm1 [gate_x $x_sum $l_ctrl $nf_ctrl [expr {$nf_ctrl - 1}]] [expr {$left + 0.3}] $y_ngate
name vctrl metal1 [expr {$left + 0.3}] $y_ngate 1
for {set i 0} {$i <= $nf_ctrl} {incr i} {
    set xs [stripe $x_sum $l_ctrl $nf_ctrl $i]
    if {$i % 2 == 0} {
        via1 $xs 7.0
    } else {
        via1 $xs 9.04
        vm2 $xs 9.04 $y_vbp
        via1 $xs $y_vbp
    }
}
set x_cs [stripe $x_sum $l_ctrl $nf_ctrl 0]
hm2 $x_cs [stripe $x_sum $l_ctrl $nf_ctrl $nf_ctrl] 7.0
via2 $x_cs 7.0

# clamp, floor and reference nmos on one nbias gate line, sources on the ground rail
set x_floor -20.0
set x_bias -22.6
set x_nbias -25.0
device mnclamp nfet_01v8 [expr {$w_clamp / $nf_clamp}] $l_clamp $nf_clamp $x_sum [expr {5.0 - $w_clamp / $nf_clamp / 2.0}] top
device mnfloor nfet_01v8 [expr {$w_floor_n / $nf_floor_n}] 1 $nf_floor_n $x_floor [expr {5.0 - $w_floor_n / $nf_floor_n / 2.0}] top
device mnbias nfet_01v8 $w_ref 1 1 $x_nbias [expr {5.0 - $w_ref / 2.0}] top
hm1 [expr {$x_nbias - 0.25}] [expr {$x_bias + 0.9}] $y_vbn
hm1 [expr {$x_floor - 1.1}] [expr {[gate_x $x_sum $l_clamp $nf_clamp [expr {$nf_clamp - 1}]] + 0.25}] $y_vbn
name nbias metal1 [expr {$x_nbias - 0.2}] $y_vbn
name nbias_f metal1 [expr {$x_floor - 1.0}] $y_vbn

for {set i 0} {$i <= $nf_clamp} {incr i} {
    set xs [stripe $x_sum $l_clamp $nf_clamp $i]
    if {$i % 2 == 0} {
        vm1 $xs [expr {5.0 - $w_clamp / $nf_clamp}] $y_vss
    } else {
        via1 $xs 1.3
    }
}
hm2 [expr {min($x_sum - 2.0, [stripe $x_sum $l_clamp $nf_clamp 1])}] [stripe $x_sum $l_clamp $nf_clamp [expr {$nf_clamp - 1}]] 1.3
via2 [expr {$x_sum - 2.0}] 1.3

for {set i 0} {$i <= $nf_floor_n} {incr i} {
    set xs [stripe $x_floor 1 $nf_floor_n $i]
    if {$i % 2 == 0} {
        vm1 $xs [expr {5.0 - $w_floor_n / $nf_floor_n}] $y_vss
    } else {
        via1 $xs 4.84
    }
}
set x_fdrain [stripe $x_floor 1 $nf_floor_n [expr {$nf_floor_n - 1}]]
hm2 [stripe $x_floor 1 $nf_floor_n 1] $x_fdrain 4.84
vm2 $x_fdrain 4.84 $y_vbp
via1 $x_fdrain $y_vbp
vm1 [expr {$x_nbias - 0.645}] [expr {5.0 - $w_ref}] $y_vss
vm1 [expr {$x_nbias + 0.645}] 5.0 $y_vbn

# reference and floor pmos at the top rail, gates on the iref line
set x_ref -25.0
set y_ref_p [expr {23.45 - $w_ref / 2.0}]
device mpref pfet_01v8 $w_ref 1 1 $x_ref $y_ref_p bottom
device mpfloor pfet_01v8 $w_ref 1 1 $x_bias $y_ref_p bottom
set y_iref [expr {23.45 - $w_ref - 0.32}]
hm1 $x_ref $x_bias $y_iref
vm1 [expr {$x_ref - 0.645}] 23.45 $y_vdd
vm1 [expr {$x_bias - 0.645}] 23.45 $y_vdd
vm1 [expr {$x_ref + 0.645}] [expr {23.45 - $w_ref}] $y_iref
name iref metal1 [expr {($x_ref + $x_bias) / 2.0}] $y_iref 2
via1 [expr {$x_bias + 0.645}] [expr {23.45 - $w_ref + 0.16}]
vm2 [expr {$x_bias + 0.645}] [expr {23.45 - $w_ref + 0.16}] $y_vbn
via1 [expr {$x_bias + 0.645}] $y_vbn


# floor and clamp bias filter left of the block: resistor bars under the capacitors, bypass and
# discharge devices between them and the bias devices
set n_filter 40
set l_filter 20
set filter_pitch 0.83
set y_filter 13.8
set x_filter_res -54.785
set x_filter_cap -81.0
set cap_pitch 29.06
set x_drop -37.6
set x_return -32.6
set x_pre -33.8
set x_off -36.0
set y_pre 3.5
set y_off 10.5
set y_return 28.8
set y_top 27.9
set y_en_b 12.6

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrfilt w 0.35 l $l_filter nx $n_filter guard 0
set cell [instance list celldef xrfilt]
select cell xrfilt
delete
getcell $cell child 0 0 parent $x_filter_res $y_filter
identify xrfilt

# bars in series: pairs joined at the bottom from the first bar, at the top from the second, so
# both ends are at the top
proc bar_x {i} {global x_filter_res filter_pitch n_filter; return [expr {$x_filter_res + ($i - ($n_filter - 1) / 2.0) * $filter_pitch}]}
set y_bar_top [expr {$y_filter + $l_filter / 2.0 + 1.08}]
set y_bar_bottom [expr {$y_filter - $l_filter / 2.0 - 1.08}]
for {set i 0} {$i < $n_filter - 1} {incr i} {
    set y [expr {$i % 2 == 0 ? $y_bar_bottom : $y_bar_top}]
    rect metal1 [expr {[bar_x $i] - 0.125}] [expr {$y - 0.4}] [expr {[bar_x [expr {$i + 1}]] + 0.125}] [expr {$y + 0.4}]
}

# capacitors, bottom plates joined on metal 3 and taken to the ground rail at the left end
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcfilt w 26 l 26 nx 3 ny 1
set cell [instance list celldef xcfilt]
select cell xcfilt
delete
getcell $cell child 0 0 parent $x_filter_cap $y_filter
identify xcfilt
foreach k {-1 0} {
    set xg [expr {$x_filter_cap + ($k + 0.5) * $cap_pitch}]
    rect metal3 [expr {$xg - 0.8}] [expr {$y_filter - 2.0}] [expr {$xg + 0.8}] [expr {$y_filter + 2.0}]
}
set x_plate [expr {$x_filter_cap - 42.99}]
rect metal3 [expr {$x_plate - 1.2}] [expr {$y_filter - 13.2}] [expr {$x_plate + 0.1}] [expr {$y_filter - 11.8}]
via2 [expr {$x_plate - 0.7}] [expr {$y_filter - 12.4}]
vm2 [expr {$x_plate - 0.7}] [expr {$y_filter - 12.4}] $y_vss
via1 [expr {$x_plate - 0.7}] $y_vss

# top plates on metal 4 above the plates, down to nbias_f beside the bars
foreach k {-1 0 1} {
    set xc [expr {$x_filter_cap + $k * $cap_pitch - 0.73}]
    rect metal4 [expr {$xc - 0.5}] [expr {$y_filter + 12.0}] [expr {$xc + 0.5}] [expr {$y_top + 0.3}]
}
rect metal4 [expr {$x_filter_cap - $cap_pitch - 1.23}] [expr {$y_top - 0.3}] [expr {$x_drop - 0.45}] [expr {$y_top + 0.3}]
via3 [expr {$x_drop - 0.7}] $y_top
rect metal3 [expr {$x_drop - 0.95}] [expr {$y_top - 0.25}] [expr {$x_drop + 0.19}] [expr {$y_top + 0.25}]
via2 $x_drop $y_top
vm2 $x_drop $y_top $y_pre
set x_last [bar_x [expr {$n_filter - 1}]]
hm1 $x_last $x_drop $y_bar_top
via1 $x_drop $y_bar_top
name nbias_f metal2 $x_drop 20.0

# first bar back to nbias over the capacitors on metal 3
set x_first [bar_x 0]
via1 $x_first $y_bar_top
vm2 $x_first $y_bar_top $y_return
via2 $x_first $y_return
hm3 $x_first $x_return $y_return
via2 $x_return $y_return
vm2 $x_return $y_return $y_vbn

# bypass switch, gate at the bottom to the rst_b port, in its own well on nbias with the tap above
device mprst pfet_01v8_lvt 4.0 0.35 1 $x_pre $y_pre bottom
set x_pre_f [expr {$x_pre - 0.32}]
set x_pre_b [expr {$x_pre + 0.32}]
rect nwell [expr {$x_pre - 1.0}] [expr {$y_pre - 2.35}] [expr {$x_pre + 1.0}] [expr {$y_pre + 3.4}]
set y_well_tap [expr {$y_pre + 2.8}]
rect nsd [expr {$x_pre - 0.35}] [expr {$y_well_tap - 0.17}] [expr {$x_pre + 0.5}] [expr {$y_well_tap + 0.17}]
rect nsc [expr {$x_pre - 0.25}] [expr {$y_well_tap - 0.085}] [expr {$x_pre + 0.4}] [expr {$y_well_tap + 0.085}]
rect locali [expr {$x_pre - 0.35}] [expr {$y_well_tap - 0.17}] [expr {$x_pre + 0.5}] [expr {$y_well_tap + 0.17}]
rect mcon [expr {$x_pre - 0.25}] [expr {$y_well_tap - 0.085}] [expr {$x_pre + 0.4}] [expr {$y_well_tap + 0.085}]
rect metal1 [expr {$x_pre - 0.35}] [expr {$y_well_tap - 0.16}] [expr {$x_pre_b + 0.13}] [expr {$y_well_tap + 0.16}]
via1 $x_pre_b $y_well_tap
via1 $x_pre_f $y_pre
hm2 $x_drop $x_pre_f $y_pre
via1 $x_pre_b $y_pre
vm2 $x_pre_b $y_pre $y_well_tap
hm2 $x_pre_b [expr {$x_nbias - 0.1}] $y_vbn
via1 [expr {$x_nbias - 0.1}] $y_vbn
rect metal1 [expr {$x_pre - 0.155}] 0.74 [expr {$x_pre + 0.155}] [expr {$y_pre - 2.185}]
via1 $x_pre 0.9
vm2 $x_pre 0.9 -0.5
name rst_b metal2 $x_pre -0.4 4

# discharge device, gate on en_b from the enable inverter on metal 3
device mnoff nfet_01v8 1.0 0.5 1 $x_off $y_off top
set x_off_f [expr {$x_off - 0.395}]
set x_off_s [expr {$x_off + 0.395}]
hm1 $x_drop $x_off_f $y_off
via1 $x_drop $y_off
vm1 $x_off_s $y_off $y_vss
set y_off_gate [expr {$y_off + 0.5 + 0.275}]
via1 $x_off $y_off_gate
vm2 $x_off $y_off_gate $y_en_b
via2 $x_off $y_en_b

# nbias_f from the floor and clamp gate line
set x_gate_f [expr {$x_floor - 0.9}]
via1 $x_gate_f $y_vbn
vm2 $x_gate_f $y_vbn $y_pre
via2 $x_gate_f $y_pre
hm3 $x_gate_f [expr {$x_drop + 0.7}] $y_pre
via2 [expr {$x_drop + 0.7}] $y_pre

# degeneration: four parallel res_high_po bars, cs on top and cl at the bottom
set x_res -28.0
set y_res 4.3
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrdeg w 0.35 l $l_degen nx 4 guard 0
set cell [instance list celldef xrdeg]
select cell xrdeg
delete
getcell $cell child 0 0 parent $x_res $y_res
identify xrdeg
foreach {net y} {cs 7.0 cl 1.3} {
    rect metal1 [expr {$x_res - 1.37}] [expr {$y - 0.115}] [expr {$x_res + 1.9}] [expr {$y + 0.115}]
    via1 [expr {$x_res + 1.75}] $y
    rect metal2 [expr {$x_res + 1.59}] [expr {$y - 0.19}] [expr {$x_res + 2.24}] [expr {$y + 0.19}]
    via2 [expr {$x_res + 2.1}] $y
    name $net metal1 [expr {$x_res - 0.4}] $y
}
hm3 [expr {$x_res + 2.1}] $x_cs 7.0
hm3 [expr {$x_res + 2.1}] [expr {$x_sum - 2.0}] 1.3

# output buffer right of the row, pmos above and nmos below the gap as in the ring
set x [expr {$x_buffer + 1.0}]
set x_prev [expr {[column_x $column(3)] + $x_tap - 0.22}]
foreach stage $buffer_stages {
    lassign $stage input output pname nname pwidths nwidths
    set first $x
    hm2 $x_prev [expr {$first - 0.6}] $y_mid
    via1 [expr {$first - 0.6}] $y_mid
    set k 0
    foreach w $pwidths {
        set xd [expr {$first + $k}]
        device ${pname}_$k pfet_01v8 $w 0.15 1 $xd [expr {10.5 + $w / 2.0}] bottom
        vm1 [expr {$xd - 0.22}] [expr {10.5 + $w}] $y_vdd
        via1 [expr {$xd + 0.22}] 10.66
        incr k
    }
    set last_p [expr {$first + $k - 1}]
    set k 0
    foreach w $nwidths {
        set xd [expr {$first + $k}]
        device ${nname}_$k nfet_01v8 $w 0.15 1 $xd [expr {9.2 - $w / 2.0}] top
        vm1 [expr {$xd - 0.22}] [expr {9.2 - $w}] $y_vss
        via1 [expr {$xd + 0.22}] 9.04
        incr k
    }
    set x_out [expr {$last_p + 0.22}]
    hm2 [expr {$first + 0.22}] $x_out 10.66
    hm2 [expr {$first + 0.22}] $x_out 9.04
    vm2 $x_out 9.04 10.66
    rect metal1 [expr {$first - 0.75}] $y_block_bottom [expr {$last_p + 0.145}] $y_block_top
    name $output metal2 $x_out $y_mid [expr {$output eq "clk_out" ? 6 : 0}]
    set x_prev $x_out
    set x [expr {$last_p + 1.6}]
}
set right [expr {$x_prev + 0.9}]

# rails: ground tap at the bottom, supply tap on the well at the top
foreach {net y diff cont start} [list vss $y_vss psd psc $left_filter vdd $y_vdd nsd nsc $left] {
    rect $diff [expr {$start + 0.3}] [expr {$y - 0.17}] [expr {$right - 0.3}] [expr {$y + 0.17}]
    rect $cont [expr {$start + 0.4}] [expr {$y - 0.085}] [expr {$right - 0.4}] [expr {$y + 0.085}]
    rect locali [expr {$start + 0.3}] [expr {$y - 0.17}] [expr {$right - 0.3}] [expr {$y + 0.17}]
    rect mcon [expr {$start + 0.4}] [expr {$y - 0.085}] [expr {$right - 0.4}] [expr {$y + 0.085}]
    rect metal1 $start [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}
rect nwell $left $y_nwell_bottom $right $y_nwell_top

# well taps beside the switches, because the tall starving devices put the switch
# diffusion beyond the latch-up reach of the top rail
foreach c {-2 -1 0 1 2 3 4} {
    set xw [expr {[column_x $c] + $x_strap}]
    set yw 12.6
    rect nsd [expr {$xw - 0.17}] [expr {$yw - 0.3}] [expr {$xw + 0.17}] [expr {$yw + 0.3}]
    rect nsc [expr {$xw - 0.085}] [expr {$yw - 0.2}] [expr {$xw + 0.085}] [expr {$yw + 0.2}]
    rect locali [expr {$xw - 0.17}] [expr {$yw - 0.3}] [expr {$xw + 0.17}] [expr {$yw + 0.3}]
    rect mcon [expr {$xw - 0.085}] [expr {$yw - 0.2}] [expr {$xw + 0.085}] [expr {$yw + 0.2}]
    via1 $xw $yw
    vm2 $xw $yw $y_vdd
    via1 $xw $y_vdd
}
name vdd metal1 [expr {$left + 0.3}] $y_vdd 7
name vss metal1 [expr {$left_filter + 0.3}] $y_vss 8

select top cell
gds write $out/vco.gds
quit -noprompt
