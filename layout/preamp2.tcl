# SIZES
set width 11.0                  ;# array unit pitch
set pair_w 2.5                  ;# one of four fingers of W = 10 a side
set pair_l 0.45
set pair_fingers 8
set tail_w 4.0                  ;# one of two fingers of W = 8, the array's tail finger
set tail_l 0.5
set res_w 0.69
set res_l 12.2
set finger_pitch [expr {$pair_l + 0.29}]
set tail_pitch [expr {$tail_l + 0.29}]

# FLOOR PLAN
# Heights from the bottom edge: substrate tap and vss rail, bias rail, tail,
# source comb, input pair, gate lines, loads, vdda rail.
set centre [expr {$width / 2.0}]
set tap_y 0.4
set vss_rail {0.1 0.7}
set bias_y 1.3
set tail_bottom [expr {$bias_y + 0.275}]
set tail_y [expr {$tail_bottom + $tail_w / 2.0}]
set tail_top [expr {$tail_bottom + $tail_w}]
set comb [list [expr {$tail_top + 0.69}] [expr {$tail_top + 1.19}]]
set pair_bottom [expr {[lindex $comb 1] + 0.16}]
set pair_y [expr {$pair_bottom + $pair_w / 2.0}]
set pair_top [expr {$pair_bottom + $pair_w}]
set bus_n [expr {$pair_y - 0.6}]        ;# outn, drains of XM1
set bus_p [expr {$pair_y + 0.6}]        ;# outp, drains of XM2
set gate_y [expr {$pair_top + 0.275}]
set line_inp [expr {$gate_y + 0.725}]
set line_inn [expr {$gate_y + 1.5}]
set res_bottom 12.0
set res_y [expr {$res_bottom + 8.18}]
set head 7.1                    ;# via stack on each resistor head, from its centre
set height 29.0
set x_in_p 3.5                  ;# pins at fixed x from the left edge
set x_in_n 7.5
set x_out_p 3.5
set x_out_n 7.5
set x_res_p 4.5
set x_res_n 6.5
set x_strap {0.4 10.6}          ;# vss straps from the tap rail to the tail's bus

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

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent ${x}um ${y}um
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
# Pair gates are contacted on the input side and the dummy gates on the comb
# side; the tail's gates face the bias rail and its dummies' face the comb.
nfet pair_strip $pair_w $pair_l $pair_fingers 1 0
nfet pair_dummy $pair_w $pair_l 1 0 1
nfet tail_strip $tail_w $tail_l 2 0 1
nfet tail_dummy $tail_w $tail_l 1 1 0
load res_load -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
    [list w $res_w l $res_l guard 0]]

# PARTS
# Drawn from instances and then flattened, because contacts of overlapping
# instances are cut apart and their cuts collide.
load preamp2_parts -silent

# The generators centre a device on its outline, gate contact included, so
# its diffusion sits 0.155 um away from the contacted side.
set dummy_x [expr {($pair_fingers + 1) / 2.0 * $finger_pitch}]
place pair_strip $centre [expr {$pair_y + 0.155}]
foreach x [list [expr {$centre - $dummy_x}] [expr {$centre + $dummy_x}]] {
    place pair_dummy $x [expr {$pair_y - 0.155}]
}
place tail_strip $centre [expr {$tail_y - 0.155}]
foreach x [list [expr {$centre - 1.5 * $tail_pitch}] [expr {$centre + 1.5 * $tail_pitch}]] {
    place tail_dummy $x [expr {$tail_y + 0.155}]
}
foreach x [list $x_res_p $x_res_n] {
    place res_load $x $res_y
}

# INPUT PAIR
# Fingers AABBBBAA: XM1 (inp) outside, XM2 (inn) inside, each pair of
# fingers on its own drain, every source shared.
set finger {}
for {set i 0} {$i < $pair_fingers} {incr i} {
    lappend finger [expr {$centre + ($i - ($pair_fingers - 1) / 2.0) * $finger_pitch}]
}
set column {}
for {set j -1} {$j <= $pair_fingers + 1} {incr j} {
    lappend column [expr {$centre + ($j - $pair_fingers / 2.0) * $finger_pitch}]
}

# gate straps and lines
set pad [expr {($pair_l - 0.16) / 2.0 + 0.06}]
foreach {first last} {0 1 2 5 6 7} {
    rect m1 [expr {[lindex $finger $first] - $pad}] [expr {$gate_y - 0.115}] \
        [expr {[lindex $finger $last] + $pad}] [expr {$gate_y + 0.115}]
}
set riser_left [expr {([lindex $finger 0] + [lindex $finger 1]) / 2.0}]
set riser_right [expr {([lindex $finger 6] + [lindex $finger 7]) / 2.0}]
foreach x [list $riser_left $riser_right] {
    rect m1 [expr {$x - 0.18}] $gate_y [expr {$x + 0.18}] $line_inp
    via1 $x $line_inp
}
rect m2 [expr {$riser_left - 0.18}] [expr {$line_inp - 0.2}] [expr {$riser_right + 0.18}] [expr {$line_inp + 0.2}]
via2 $x_in_p $line_inp

# XM2's gates rise in the middle and reach the inn line on metal 1
rect m1 [expr {$centre - 0.115}] $gate_y [expr {$centre + 0.115}] $line_inn
rect m1 [expr {$centre - 0.115}] [expr {$line_inn - 0.115}] $x_in_n [expr {$line_inn + 0.115}]
stack $x_in_n $line_inn

# drain buses
set half_span [expr {($pair_fingers / 2.0 + 1) * $finger_pitch + 0.115}]
foreach bus [list $bus_n $bus_p] {
    rect m2 [expr {$centre - $half_span}] [expr {$bus - 0.2}] [expr {$centre + $half_span}] [expr {$bus + 0.2}]
}
foreach j {2 8} { via1 [lindex $column $j] $bus_n }
foreach j {4 6} { via1 [lindex $column $j] $bus_p }

# source comb, which also takes the dummy gates
rect m1 [expr {$centre - $half_span}] [lindex $comb 0] [expr {$centre + $half_span}] [lindex $comb 1]
foreach j {0 1 3 5 7 9 10} {
    set x [lindex $column $j]
    rect m1 [expr {$x - 0.115}] [lindex $comb 1] [expr {$x + 0.115}] [expr {$pair_bottom + 0.2}]
}
rect m1 [expr {$centre - 0.115}] [expr {$tail_top - 0.1}] [expr {$centre + 0.115}] [lindex $comb 0]

# TAIL
# dummy gates to their sources, vss bus, bias rail
foreach sign {-1 1} {
    set near [expr {$centre + $sign * $tail_pitch}]
    set far [expr {$centre + $sign * 2 * $tail_pitch}]
    rect m1 [expr {$near - $sign * 0.115}] [expr {$tail_top - 0.1}] \
        [expr {$far + $sign * 0.115}] [expr {$tail_top + 0.275 + 0.115}]
    via1 $near $tail_y
    via1 $far $tail_y
}
rect m2 0 [expr {$tail_y - 0.25}] $width [expr {$tail_y + 0.25}]
set pad [expr {($tail_l - 0.16) / 2.0 + 0.06}]
rect m1 [expr {$centre - $tail_pitch / 2.0 - $pad}] [expr {$bias_y - 0.115}] \
    [expr {$centre + $tail_pitch / 2.0 + $pad}] [expr {$bias_y + 0.115}]
via1 $centre $bias_y

# SUBSTRATE TAP
# A tap row under the vss rail, joined to the tail's vss bus at both edges
rect psd 0.3 [expr {$tap_y - 0.085}] [expr {$width - 0.3}] [expr {$tap_y + 0.085}]
rect li 0.3 [expr {$tap_y - 0.085}] [expr {$width - 0.3}] [expr {$tap_y + 0.085}]
box values 0.8um [expr {$tap_y - 0.085}]um [expr {$width - 0.8}]um [expr {$tap_y + 0.085}]um
sky130::subconn_draw
box values 0.9um [expr {$tap_y - 0.085}]um [expr {$width - 0.9}]um [expr {$tap_y + 0.085}]um
sky130::mcon_draw
foreach x $x_strap {
    rect m1 [expr {$x - 0.18}] [lindex $vss_rail 0] [expr {$x + 0.18}] $tail_y
    via1 $x $tail_y
}

# LOADS
# Both resistors hang from the vdda rail and drop to their drain bus on metal
# 3, and each output leaves on metal 3 from its bus, so outp and outn each
# carry one metal 3 run of the same length and cross the other's bus once.
foreach x [list $x_res_p $x_res_n] bus [list $bus_p $bus_n] {
    via1 $x [expr {$res_y + $head}]
    stack $x [expr {$res_y - $head}]
    rect m3 [expr {$x - 0.2}] $bus [expr {$x + 0.2}] [expr {$res_y - $head}]
    via2 $x $bus
}
foreach x [list $x_out_p $x_out_n] bus [list $bus_p $bus_n] {
    via2 $x $bus
    rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $bus
}
rect m3 [expr {$x_in_p - 0.2}] $line_inp [expr {$x_in_p + 0.2}] $height
rect m3 [expr {$x_in_n - 0.2}] $line_inn [expr {$x_in_n + 0.2}] $height

# RAILS
set vdda_rail [list [expr {$res_y + $head - 0.4}] [expr {$res_y + $head + 0.4}]]
rect m2 0 [lindex $vdda_rail 0] $width [lindex $vdda_rail 1]
rect m2 0 [expr {$bias_y - 0.2}] $width [expr {$bias_y + 0.2}]
rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

flatten preamp2
load preamp2 -silent

# PORTS
pin inp m3 [expr {$x_in_p - 0.2}] [expr {$height - 0.4}] [expr {$x_in_p + 0.2}] $height
pin inn m3 [expr {$x_in_n - 0.2}] [expr {$height - 0.4}] [expr {$x_in_n + 0.2}] $height
pin outp m3 [expr {$x_out_p - 0.2}] 0 [expr {$x_out_p + 0.2}] 0.4
pin outn m3 [expr {$x_out_n - 0.2}] 0 [expr {$x_out_n + 0.2}] 0.4
pin nbias m2 0 [expr {$bias_y - 0.2}] $width [expr {$bias_y + 0.2}]
pin vdda m2 0 [lindex $vdda_rail 0] $width [lindex $vdda_rail 1]
pin vss m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

# OUTPUT
select top cell
puts "preamp2 size [magic::i2u [box width]] x [magic::i2u [box height]] um"
writeall force preamp2
gds write preamp2.gds
quit -noprompt
