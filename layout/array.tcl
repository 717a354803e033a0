# SIZES
set units 39
set pitch 11.0                  ;# unit pitch, also the ladder tap pitch
set pair_w 3.75                 ;# one of four fingers of W = 15
set pair_l 0.65
set pair_fingers 8
set tail_w 4.0                  ;# one of two fingers of W = 8
set tail_l 0.5
set res_w 0.69
set res_l 5.85
set finger_pitch [expr {$pair_l + 0.29}]
set tail_pitch [expr {$tail_l + 0.29}]

# FLOOR PLAN
# Heights are offsets from the channel that carries vhp and vhn. The upper
# half holds pair A and its tail, the lower half pair B and its tail.
set channel 12.0
set rail_offset 0.4
set gate_offset 1.125
set pair_offset [expr {1.4 + $pair_w / 2.0}]
set bus_inner 2.375
set bus_outer 4.175
set comb {5.31 5.81}
set tail_edge 6.5
set tail_offset [expr {$tail_edge + $tail_w / 2.0}]
set dummy_gate_offset [expr {$tail_edge - 0.275}]
set bias_offset [expr {$tail_edge + $tail_w + 0.275}]
set res_y 29.0
set track_near 3.4              ;# metal 2 tracks on a resistor head, from its centre
set track_far 4.4
set head_end 4.9
set vdda_rail {35.0 36.5}
set height 37.0
set centre [expr {$pitch / 2.0}]
set x_op -2.0                   ;# op line and R0P, from the unit centre
set x_on 2.0
set x_tp -0.6
set x_tn 0.6
set x_r1 4.5                    ;# R1P right and R1N left of the centre
set ring_x {-3.0 3.0}           ;# ring centre line beyond the units
set ring_y {-1.5 38.5}
set bias_join -1.2              ;# joins the two bias rails left of unit 0

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc nfet {cell w l nf top bottom} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf $nf guard 0 topc $top botc $bottom]]
}

# DEVICES
# Gates of a pair strip are contacted on the channel side and those of its
# dummies on the far side, so that the dummies can join the source comb.
nfet pair_strip $pair_w $pair_l $pair_fingers 0 1
nfet pair_dummy $pair_w $pair_l 1 1 0
nfet tail_strip $tail_w $tail_l 2 1 0
nfet tail_dummy $tail_w $tail_l 1 0 1
load res_load -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
    [list w $res_w l $res_l guard 0]]

# UNIT
# The unit is drawn from instances and then flattened, because contacts of
# overlapping instances are cut apart and their cuts collide.
load unit_parts -silent

proc half {side} {
    global centre channel pitch pair_fingers finger_pitch tail_pitch pair_l tail_l
    global rail_offset gate_offset pair_offset bus_inner bus_outer comb tail_edge tail_offset
    global dummy_gate_offset bias_offset x_op x_on x_tp x_tn
    set orient [expr {$side > 0 ? 0 : "v"}]
    set y [lmap offset [list $rail_offset $gate_offset $pair_offset $bus_inner $bus_outer \
        {*}$comb $tail_edge $tail_offset $dummy_gate_offset $bias_offset] {expr {$channel + $side * $offset}}]
    lassign $y rail gate pair inner outer comb_in comb_out tail_in tail mid_dummy bias
    set via_reach [expr {$side * 0.13}]

    # devices
    # The generators centre a device on its outline, gate contact included,
    # so its diffusion sits 0.155 um away from the contacted side.
    set shift [expr {0.155 * $side}]
    set dummy_x [expr {($pair_fingers + 1) / 2.0 * $finger_pitch}]
    place pair_strip $centre [expr {$pair - $shift}] $orient
    foreach x [list [expr {$centre - $dummy_x}] [expr {$centre + $dummy_x}]] {
        place pair_dummy $x [expr {$pair + $shift}] $orient
    }
    place tail_strip $centre [expr {$tail + $shift}] $orient
    foreach x [list [expr {$centre - 1.5 * $tail_pitch}] [expr {$centre + 1.5 * $tail_pitch}]] {
        place tail_dummy $x [expr {$tail - $shift}] $orient
    }

    # gate straps to the rail and the tap line
    set finger {}
    for {set i 0} {$i < $pair_fingers} {incr i} {
        lappend finger [expr {$centre + ($i - ($pair_fingers - 1) / 2.0) * $finger_pitch}]
    }
    set pad [expr {($pair_l - 0.16) / 2.0 + 0.06}]
    foreach {first last} {0 1 2 5 6 7} {
        rect m1 [expr {[lindex $finger $first] - $pad}] [expr {$gate - 0.115}] \
            [expr {[lindex $finger $last] + $pad}] [expr {$gate + 0.115}]
    }
    foreach first {0 6} {
        set x [expr {([lindex $finger $first] + [lindex $finger $first+1]) / 2.0}]
        rect m1 [expr {$x - 0.18}] [expr {$rail - $via_reach}] [expr {$x + 0.18}] $gate
        via1 $x $rail
    }
    rect m2 0 [expr {$rail - 0.2}] $pitch [expr {$rail + 0.2}]
    stack [expr {$centre + ($side > 0 ? $x_tp : $x_tn)}] $gate

    # drain buses
    set column {}
    for {set j -1} {$j <= $pair_fingers + 1} {incr j} {
        lappend column [expr {$centre + ($j - $pair_fingers / 2.0) * $finger_pitch}]
    }
    set half_span [expr {($pair_fingers / 2.0 + 1) * $finger_pitch + 0.115}]
    foreach bus [list $inner $outer] {
        rect m2 [expr {$centre - $half_span}] [expr {$bus - 0.2}] [expr {$centre + $half_span}] [expr {$bus + 0.2}]
    }
    foreach j {4 6} { via1 [lindex $column $j] $inner }
    foreach j {2 8} { via1 [lindex $column $j] $outer }
    if {$side > 0} {
        via2 [expr {$centre + $x_op}] $inner
        via2 [expr {$centre + $x_on}] $outer
    } else {
        via2 [expr {$centre + $x_on}] $inner
        via2 [expr {$centre + $x_op}] $outer
    }

    # source comb, which also takes the dummy gates
    rect m1 [expr {$centre - $half_span}] $comb_in [expr {$centre + $half_span}] $comb_out
    foreach j {0 1 3 5 7 9 10} {
        set x [lindex $column $j]
        rect m1 [expr {$x - 0.115}] [expr {$comb_in - 0.2 * $side}] [expr {$x + 0.115}] $comb_in
    }
    rect m1 [expr {$centre - 0.115}] $comb_out [expr {$centre + 0.115}] [expr {$tail_in + 0.1 * $side}]

    # tail: dummy gates to their sources, vss bus, bias rail
    foreach sign {-1 1} {
        set near [expr {$centre + $sign * $tail_pitch}]
        set far [expr {$centre + $sign * 2 * $tail_pitch}]
        rect m1 [expr {$near - $sign * 0.115}] [expr {$mid_dummy - $side * 0.115}] \
            [expr {$far + $sign * 0.115}] [expr {$tail_in + 0.1 * $side}]
        via1 $near $tail
        via1 $far $tail
    }
    rect m2 0 [expr {$tail - 0.25}] $pitch [expr {$tail + 0.25}]
    set pad [expr {($tail_l - 0.16) / 2.0 + 0.06}]
    rect m1 [expr {$centre - $tail_pitch / 2.0 - $pad}] [expr {$bias - 0.115}] \
        [expr {$centre + $tail_pitch / 2.0 + $pad}] [expr {$bias + 0.115}]
    via1 $centre $bias
    rect m2 0 [expr {$bias - 0.2}] $pitch [expr {$bias + 0.2}]

    # output lines to the top edge, tap line to the bottom edge
    if {$side < 0} {
        global height
        rect m3 [expr {$centre + $x_op - 0.2}] [expr {$outer - 0.2}] [expr {$centre + $x_op + 0.2}] $height
        rect m3 [expr {$centre + $x_on - 0.2}] [expr {$inner - 0.2}] [expr {$centre + $x_on + 0.2}] $height
    }
    set x [expr {$centre + ($side > 0 ? $x_tp : $x_tn)}]
    rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$gate + 0.2}]
}

half 1
half -1

# loads from the output lines to vdda
foreach x [list $x_op $x_on] track [list $track_near $track_far] {
    set x [expr {$centre + $x}]
    place res_load $x $res_y
    stack $x [expr {$res_y - $track}]
    rect m1 [expr {$x - 0.18}] [expr {$res_y + $head_end}] [expr {$x + 0.18}] [expr {[lindex $vdda_rail 1] - 0.3}]
    via1 $x [expr {[lindex $vdda_rail 1] - 0.45}]
}
rect m2 0 [lindex $vdda_rail 0] $pitch [lindex $vdda_rail 1]
flatten pa1unit

# TOP CELL
load array -silent

for {set k 0} {$k < $units} {incr k} {
    place pa1unit [expr {$k * $pitch}] 0
}

# AVERAGING RESISTORS
# R1P sits right of its unit's centre and R1N left of the next one's. Each
# joins at the bottom head and the top head on its own track, so the two
# chains never cross on metal 2.
set top_p [expr {$res_y + $track_far}]
set top_n [expr {$res_y + $track_near}]
set bottom_p [expr {$res_y - $track_near}]
set bottom_n [expr {$res_y - $track_far}]
for {set k 0} {$k < $units - 1} {incr k} {
    set here [expr {$k * $pitch + $centre}]
    set next [expr {$here + $pitch}]
    set r1p [expr {$here + $x_r1}]
    set r1n [expr {$next - $x_r1}]
    place res_load $r1p $res_y
    place res_load $r1n $res_y

    via1 $r1p $top_p
    rect m2 [expr {$here + $x_op}] [expr {$top_p - 0.2}] $r1p [expr {$top_p + 0.2}]
    via2 [expr {$here + $x_op}] $top_p
    via1 $r1p $bottom_p
    rect m2 $r1p [expr {$bottom_p - 0.2}] [expr {$next + $x_op}] [expr {$bottom_p + 0.2}]

    via1 $r1n $top_n
    rect m2 $r1n [expr {$top_n - 0.2}] [expr {$next + $x_on}] [expr {$top_n + 0.2}]
    via2 [expr {$next + $x_on}] $top_n
    via1 $r1n $bottom_n
    rect m2 [expr {$here + $x_on}] [expr {$bottom_n - 0.2}] $r1n [expr {$bottom_n + 0.2}]
}

# GUARD RING
set width [expr {$units * $pitch}]
set left [lindex $ring_x 0]
set right [expr {$width + [lindex $ring_x 1]}]
set bottom [lindex $ring_y 0]
set top [lindex $ring_y 1]
box values [expr {($left + $right) / 2.0}]um [expr {($bottom + $top) / 2.0}]um \
    [expr {($left + $right) / 2.0}]um [expr {($bottom + $top) / 2.0}]um
sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagb 99 viagt 99 viagl 90 viagr 90}]

# CHANNEL TAP
# The middle of the row lies more than 15 um from the ring, so a substrate
# tap runs under vhp and vhn from one side of the ring to the other.
rect psd $left [expr {$channel - 0.085}] $right [expr {$channel + 0.085}]
rect li $left [expr {$channel - 0.085}] $right [expr {$channel + 0.085}]
box values [expr {$left + 1.0}]um [expr {$channel - 0.085}]um [expr {$right - 1.0}]um [expr {$channel + 0.085}]um
sky130::subconn_draw

# SUPPLY AND BIAS ENDS
# Both vss buses reach the ring at each end; the two bias rails are joined
# at the left end only, because they carry no current.
foreach side {1 -1} {
    set y [expr {$channel + $side * $tail_offset}]
    foreach {from to} [list $left 0 $width $right] {
        rect m2 $from [expr {$y - 0.25}] $to [expr {$y + 0.25}]
    }
    foreach x [list $left $right] {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
        via1 $x $y
    }
    set y [expr {$channel + $side * $bias_offset}]
    rect m2 [expr {$bias_join - 0.3}] [expr {$y - 0.2}] 0 [expr {$y + 0.2}]
    via2 $bias_join $y
}
set bias_low [expr {$channel - $bias_offset}]
set bias_high [expr {$channel + $bias_offset}]

# PORTS
pin nbias m3 [expr {$bias_join - 0.2}] $bias_low [expr {$bias_join + 0.2}] $bias_high
set edge_left [expr {$left - 1.0}]
foreach name {vhp vhn} side {1 -1} {
    set y [expr {$channel + $side * $rail_offset}]
    pin $name m2 $edge_left [expr {$y - 0.2}] 0 [expr {$y + 0.2}]
}
pin vdda m2 $edge_left [lindex $vdda_rail 0] 0 [lindex $vdda_rail 1]
pin vss m1 [expr {$left - 0.115}] [expr {$bottom + 4.0}] [expr {$left + 0.115}] [expr {$top - 4.0}]

set edge_bottom [expr {$bottom - 0.5}]
set edge_top [expr {$top + 0.5}]
for {set k 0} {$k < $units} {incr k} {
    set x [expr {$k * $pitch + $centre}]
    pin tp$k m3 [expr {$x + $x_tp - 0.2}] $edge_bottom [expr {$x + $x_tp + 0.2}] 0
    pin tn$k m3 [expr {$x + $x_tn - 0.2}] $edge_bottom [expr {$x + $x_tn + 0.2}] 0
    set channel_number [expr {$k - 3}]
    if {$channel_number >= 1 && $channel_number <= 31} {
        pin op$channel_number m3 [expr {$x + $x_op - 0.2}] $height [expr {$x + $x_op + 0.2}] $edge_top
        pin on$channel_number m3 [expr {$x + $x_on - 0.2}] $height [expr {$x + $x_on + 0.2}] $edge_top
    }
}

# OUTPUT
select top cell
puts "array size [magic::i2u [box width]] x [magic::i2u [box height]] um"
writeall force res_load pa1unit array
gds write array.gds
quit -noprompt
