# SIZES
set segments 40
set pitch 11.0                  ;# the array's unit pitch
set res_w 26.8                  ;# height of each string's poly
set tap_cut 0.17                ;# contact column at each tap, across the whole height
set res_l [expr {$pitch - $tap_cut}]
set end_length 2.0              ;# contacted poly beyond each end of a string

# FLOOR PLAN
# Tap k of the p string leaves at x = 11k + 4.9 and of the n string at
# 11k + 6.1, as the array's tap pins do. Segment j lies between taps j-1
# and j, so the ends of each string sit at the taps -1 and 39 that the
# array does not have.
set x_tp 4.9
set x_tn 6.1
set p_top -7.0                  ;# p string, next to the array
set n_top -35.8                 ;# n string
set tap_depth 1.0               ;# tap contacts below the top of their string
set top_band {-6.0 -2.0}        ;# vrefh
set bottom_band {-67.6 -63.6}   ;# vrefl
set ring_x {-12.5 439.0}
set ring_y {-69.4 0.0}
set outer_column {-11.0 -8.3}   ;# p string's left end down to vrefl
set inner_column 2.0            ;# n string's left end up to vrefh, from its outer edge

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

# A via field over a rectangle that both metals already cover with room
# for their enclosures; Magic cuts it into an array of vias.
proc via_field {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# STRINGS
# Each string is one strip of poly along x. The resistor layer covers it
# between the taps, and at each tap a single column of poly contacts
# crosses the whole height, so every segment is the same 26.8 x 10.83 um.
# The string current never passes a contact between the two ends: the
# kit's generator contacts its heads 1.9 um from the body with one row,
# which adds about 2 x 29 ohm of poly and contacts to a 19.5 ohm segment
# that neither the model nor a capacitance extraction sees.
load ladder -silent

proc draw_string {top x_tap} {
    global segments pitch res_w tap_cut end_length tap_depth
    set bottom [expr {$top - $res_w}]
    set half [expr {$tap_cut / 2.0}]
    set first [expr {$x_tap - $pitch}]
    set last [expr {$x_tap + ($segments - 1) * $pitch}]

    # resistor bodies
    rect npres [expr {$first + $half}] $bottom [expr {$last - $half}] $top

    # tap columns with their contact to metal 3
    for {set k 0} {$k < $segments - 1} {incr k} {
        set x [expr {$k * $pitch + $x_tap}]
        rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        rect pc [expr {$x - $half}] [expr {$bottom + 0.1}] [expr {$x + $half}] [expr {$top - 0.1}]
        rect li [expr {$x - $half}] [expr {$bottom + 0.02}] [expr {$x + $half}] [expr {$top - 0.02}]
        set y [expr {$top - $tap_depth}]
        rect li [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        via1 $x $y
        via2 $x $y
    }

    # ends, contacted over their whole area and up to the resistor layer
    foreach x1 [list [expr {$first - $end_length}] [expr {$last - $half}]] \
            x2 [list [expr {$first + $half}] [expr {$last + $end_length}]] \
            cut1 [list [expr {$first - $end_length + 0.1}] [expr {$last - $half}]] \
            cut2 [list [expr {$first + $half}] [expr {$last + $end_length - 0.1}]] {
        rect poly $x1 $bottom $x2 $top
        rect pc $cut1 [expr {$bottom + 0.1}] $cut2 [expr {$top - 0.1}]
        rect li [expr {$x1 + 0.02}] [expr {$bottom + 0.02}] [expr {$x2 - 0.02}] [expr {$top - 0.02}]
        rect mcon [expr {$x1 + 0.2}] [expr {$bottom + 0.2}] [expr {$x2 - 0.2}] [expr {$top - 0.2}]
        rect m1 [expr {$x1 + 0.1}] [expr {$bottom + 0.1}] [expr {$x2 - 0.1}] [expr {$top - 0.1}]
    }
}

draw_string $p_top $x_tp
draw_string $n_top $x_tn

# TAP LINES
# Metal 3 from each tap up to the top edge; the n lines pass over the p
# string beside its tap columns.
set edge_top [expr {[lindex $ring_y 1] + 0.5}]
for {set k 0} {$k < $segments - 1} {incr k} {
    foreach x_tap [list $x_tp $x_tn] top [list $p_top $n_top] {
        set x [expr {$k * $pitch + $x_tap}]
        set y [expr {$top - $tap_depth}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $edge_top
    }
}

# REFERENCE LINES
# vrefh runs along the top on metal 1, 2 and 4 (about 3 ohm end to end),
# vrefl along the bottom on metal 1 to 4 (about 2 ohm), and only the n
# string is fed through their length. Magic's resistance extraction puts
# the p taps within 2.4 mV and the n taps within 5.3 mV of the ideal
# division at tt, linear in k, so the thresholds see a gain and offset
# error and no bow. The capacitance-only extraction of the benches leaves
# this out.
set p_left [expr {$x_tp - $pitch - $end_length}]
set p_right [expr {$x_tp + ($segments - 1) * $pitch + $end_length}]
set n_left [expr {$x_tn - $pitch - $end_length}]
set n_right [expr {$x_tn + ($segments - 1) * $pitch + $end_length}]
set p_bottom [expr {$p_top - $res_w}]
set n_bottom [expr {$n_top - $res_w}]
lassign $top_band top_low top_high
lassign $bottom_band bottom_low bottom_high
lassign $outer_column outer_left outer_right

set top_left $n_left
foreach layer {m1 m2 m4} {
    rect $layer $top_left $top_low $p_right $top_high
}
foreach layer {m1 m2 m3 m4} {
    rect $layer $outer_left $bottom_low $n_right $bottom_high
}

# metal layers of each line joined at both ends
foreach {x1 x2} [list $top_left [expr {$top_left + 3.0}] [expr {$p_right - 3.0}] $p_right] {
    via_field via1 $x1 $top_low $x2 $top_high
    rect m3 $x1 $top_low $x2 $top_high
    via_field via2 $x1 $top_low $x2 $top_high
    via_field via3 $x1 $top_low $x2 $top_high
}
foreach {x1 x2} [list $outer_left [expr {$outer_left + 3.0}] [expr {$n_right - 3.0}] $n_right] {
    via_field via1 $x1 $bottom_low $x2 $bottom_high
    via_field via2 $x1 $bottom_low $x2 $bottom_high
    via_field via3 $x1 $bottom_low $x2 $bottom_high
}

# right ends: p string up to vrefh, n string down to vrefl, on metal 1
set p_end [expr {$p_right - $end_length}]
set n_end [expr {$n_right - $end_length}]
rect m1 [expr {$p_end + 0.1}] [expr {$p_top - 0.2}] [expr {$p_right - 0.1}] $top_low
rect m1 [expr {$n_end + 0.1}] $bottom_high [expr {$n_right - 0.1}] [expr {$n_bottom + 0.2}]

# left ends cross: p string out past the n string's end and down on metal 1
# and 2, n string up over the p string on metal 2 and 3
rect m1 $outer_left [expr {$p_bottom + 0.1}] [expr {$p_left + 0.2}] [expr {$p_top - 0.1}]
foreach layer {m1 m2} {
    rect $layer $outer_left $bottom_high $outer_right [expr {$p_top - 0.1}]
}
via_field via1 $outer_left $bottom_high $outer_right [expr {$p_top - 0.1}]
set inner_right [expr {$n_left + $inner_column}]
rect m2 $n_left [expr {$n_bottom + 0.1}] $inner_right $top_high
rect m3 $n_left [expr {$n_top - 2.0}] $inner_right $top_high
via_field via1 $n_left [expr {$n_bottom + 0.1}] $inner_right [expr {$n_top - 0.1}]
via_field via2 $n_left [expr {$n_top - 2.0}] $inner_right $top_high

# GUARD RING
# The generator records the ring's outline from the box in the current
# snap units, which must be Magic's internal ones.
snap internal
lassign $ring_x left right
lassign $ring_y bottom top
box values [expr {($left + $right) / 2.0}]um [expr {($bottom + $top) / 2.0}]um \
    [expr {($left + $right) / 2.0}]um [expr {($bottom + $top) / 2.0}]um
sky130::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagb 99 viagt 99 viagl 90 viagr 90}]

# PORTS
pin vrefl m2 [expr {$left - 1.0}] $bottom_low $outer_left $bottom_high
pin vrefh m2 $p_right $top_low [expr {$right + 1.0}] $top_high
for {set k 0} {$k < $segments - 1} {incr k} {
    foreach name {tp tn} x_tap [list $x_tp $x_tn] {
        set x [expr {$k * $pitch + $x_tap}]
        pin $name$k m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $edge_top
    }
}

# OUTPUT
select top cell
puts "ladder size [magic::i2u [box width]] x [magic::i2u [box height]] um"
writeall force ladder
gds write ladder.gds
quit -noprompt
