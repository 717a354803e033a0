# FLOOR PLAN
# The output latch sits at the bottom between a vdda rail at the bottom edge
# and the shared vss rail; the StrongARM sits above that rail, with its
# pfets under the vdda rail at the top edge. The StrongARM is mirrored about
# the centre line, the "a" side left and the "b" side right.
set width 11.0
set centre [expr {$width / 2.0}]
set low_vdda {0.3 0.8}
set latch_pfet_top 6.6
set latch_nfet_bottom 9.6
set vss_rail {12.0 12.5}
set pair_bottom 13.1
set cross_bottom 17.7
set cross_top 19.7
set height 25.9
set reset_w 1.0                 ;# reset pfets

# columns of the StrongARM half, from the centre line
set x_pair 2.0                  ;# input pair, cross-coupled pair and pfets
set x_tail 0.54                 ;# the two tail fingers
set x_gate 4.5                  ;# output gate twins
set x_set 4.15                  ;# seta and setb lines on metal 3
set x_strap 5.2                 ;# vdda straps on metal 3
set x_spine 1.3                 ;# clock spines on metal 3
set jog 0.3                     ;# crossing of the two outputs
set trim 0.1                    ;# outb strip lengthened, see below

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

# Metal 1 is enlarged along y and metal 2 along x, to suit vertical strips
# and horizontal tracks.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# the same with metal 1 enlarged along x, under a gate contact
proc via1_across {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# li tap: li from the gate contact to (x, y), then up to metal 2
proc gate_tap {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
    via1 $x $y
}

proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Substrate or well tap under a rail, with its contacts to metal 1.
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set contact psc; set diffusion psd } else { set contact nsc; set diffusion nsd }
    rect $contact $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect mcon $x1 $y1 $x2 $y2
}

# One transistor of one finger. Its diffusion spans bottom to bottom + w at
# x, its gate contact is on the top (t) or bottom (b) side, on li alone or
# with metal 1 over it, and its source and drain strips carry metal 1 unless
# strips is li. The generator centres the device with its gate contact, so
# the diffusion sits 0.155 (nfet) or 0.18 um (pfet) off centre.
proc fet {type w l x bottom side {gate li} {strips m1}} {
    global parts
    set cell [string map {. p} "${type}_${w}_${l}_${side}_${gate}_${strips}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set parameters [list w $w l $l nf 1 guard 0 \
            topc [expr {$side eq "t"}] botc [expr {$side eq "b"}]]
        if {$gate eq "li"} { lappend parameters viagate 0 }
        if {$strips eq "li"} { lappend parameters viasrc 0 viadrn 0 }
        load $cell -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__${type}fet_01v8_draw [dict merge [sky130::sky130_fd_pr__${type}fet_01v8_defaults] $parameters]
        load $parts -silent
    }
    set offset [expr {$type eq "n" ? 0.155 : 0.18}]
    set y [expr {$bottom + $w / 2.0 + ($side eq "t" ? $offset : -$offset)}]
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent ${x}um ${y}um
}

# li strip up to metal 2
proc strip_tap {x y} {
    mcon $x $y
    via1 $x $y
}

# vertical metal 1 on a source or drain strip
proc wire {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

set parts latch_parts
load $parts -silent

# STRONGARM
# Each half is drawn by one call, with x measured outwards from the centre
# line. The outb strip reaches trim lower than the outa one, to match the
# metal 1 that outb takes at the crossing of the outputs. The latch is that
# sensitive: 34 aF more on one output moved its threshold by 2 mV.
set pfet_bottom [expr {$cross_top + 2.2}]
set lower [expr {$cross_top + 0.55}]
set upper [expr {$cross_top + 1.65}]
set reset_bottom [expr {$pfet_bottom + 1.1}]
set reset_pad [expr {$reset_bottom + $reset_w + 0.32}]

proc half {side} {
    global centre x_pair x_gate x_set pair_bottom cross_bottom cross_top
    global pfet_bottom reset_bottom reset_pad reset_w vss_rail height trim
    set x [expr {$centre - $side * $x_pair}]
    set outer [expr {$x - $side * 0.22}]
    set inner [expr {$x + $side * 0.22}]

    # input device, cross-coupled nfet, cross-coupled pfet, reset pfet
    # The pair and the cross-coupled nfets keep their source and drain strips
    # on li, which halves the wiring capacitance of xa and xb.
    fet n 4 0.15 $x $pair_bottom b m1 li
    fet n 2 0.15 $x $cross_bottom t li li
    fet p 0.6 0.15 $x $pfet_bottom b
    fet p $reset_w 0.15 $x $reset_bottom t
    rect li [expr {$outer - 0.085}] [expr {$pair_bottom + 4}] [expr {$outer + 0.085}] $cross_bottom
    set outa_foot [expr {$cross_top - 0.25}]
    mcon $inner $outa_foot
    wire $inner [expr {$outa_foot - 0.145 - ($side < 0 ? $trim : 0)}] [expr {$reset_bottom + $reset_w}]
    set vdda_top [expr {$height - 1.0}]
    wire $outer $pfet_bottom $vdda_top
    rect li [expr {$x - 0.165}] [expr {$cross_top + 0.19}] [expr {$x + 0.165}] [expr {$pfet_bottom - 0.235}]

    # reset gate to the clock track
    set clock_tap [expr {$x + $side * 0.9}]
    rect li $x [expr {$reset_pad - 0.085}] $clock_tap [expr {$reset_pad + 0.085}]
    gate_tap $clock_tap $reset_pad

    # output gate twins and their set line
    set g [expr {$centre - $side * $x_gate}]
    fet n 0.42 0.15 $g [expr {$cross_top - 0.42}] t
    fet p 2 0.18 $g $pfet_bottom b
    rect li [expr {$g - 0.165}] [expr {$cross_top + 0.19}] [expr {$g + 0.165}] [expr {$pfet_bottom - 0.235}]
    set g_out [expr {$g + $side * 0.22}]
    set g_out_p [expr {$g + $side * 0.235}]
    set g_in [expr {$g - $side * 0.22}]
    set g_in_p [expr {$g - $side * 0.235}]
    rect m1 [expr {$g_out - $side * 0.115}] [expr {$cross_top - 0.42}] [expr {$g_out_p + $side * 0.115}] $pfet_bottom
    wire $g_in [lindex $vss_rail 1] $cross_top
    wire $g_in_p [expr {$pfet_bottom + 2}] $vdda_top
    stack [expr {$centre - $side * $x_set}] [expr {$cross_top - 0.21}]

    # input from the top edge
    set input_pad [expr {$pair_bottom - 0.275}]
    via1_across $x $input_pad
    via2 $x $input_pad
    rect m3 [expr {$x - 0.15}] [expr {$input_pad - 0.14}] [expr {$x + 0.15}] $height
}
half 1
half -1

# TAIL
set tail_bus [expr {$pair_bottom + 1.5}]
foreach side {1 -1} {
    set x [expr {$centre - $side * $x_tail}]
    fet n 3 0.15 $x $pair_bottom t li li
    set outer [expr {$x - $side * 0.22}]
    set inner [expr {$x + $side * 0.22}]
    rect li [expr {$outer - 0.085}] [expr {[lindex $vss_rail 0] + 0.13}] [expr {$outer + 0.085}] $pair_bottom
    strip_tap $inner $tail_bus
    strip_tap [expr {$centre - $side * ($x_pair - 0.22)}] $tail_bus
}
track [expr {$centre - $x_pair + 0.22}] [expr {$centre + $x_pair - 0.22}] $tail_bus
set tail_pad [expr {$pair_bottom + 3 + 0.275}]
rect li [expr {$centre - $x_tail - 0.165}] [expr {$tail_pad - 0.085}] \
    [expr {$centre + $x_tail + 0.165}] [expr {$tail_pad + 0.085}]
set clock_foot [expr {$tail_pad + 0.45}]
rect li [expr {$centre - 0.085}] $tail_pad [expr {$centre + 0.085}] $clock_foot
gate_tap $centre $clock_foot

# Two clock spines, clear of the crossing of the outputs, each crossing one
# track of outa and one of outb. One spine on the centre line passed over the
# crossing and coupled more to outa than to outb.
track [expr {$centre - $x_spine}] [expr {$centre + $x_spine}] $clock_foot
foreach x [list [expr {$centre - $x_spine}] [expr {$centre + $x_spine}]] {
    via2 $x $clock_foot
    rect m3 [expr {$x - 0.15}] [expr {$clock_foot - 0.14}] [expr {$x + 0.15}] [expr {$reset_pad + 0.14}]
    via2 $x $reset_pad
}

# CROSS-COUPLING
# Each output leaves its drain on the lower track, towards its own output
# gate and the centre, and reaches the far cross-coupled gates on the upper
# track, so the two lines are mirror images but for the crossing at the
# centre, where outb passes under outa on metal 1.
foreach side {1 -1} {
    set drain [expr {$centre - $side * ($x_pair - 0.22)}]
    set own_gate [expr {$centre - $side * ($x_gate - 0.9)}]
    set far_gate [expr {$centre + $side * ($x_pair + 1.0)}]
    via1 $drain $lower
    set g [expr {$centre - $side * $x_gate}]
    rect li $g [expr {$lower - 0.085}] $own_gate [expr {$lower + 0.085}]
    gate_tap $own_gate $lower
    set x [expr {$centre + $side * $x_pair}]
    rect li $x [expr {$upper - 0.085}] $far_gate [expr {$upper + 0.085}]
    gate_tap $far_gate $upper
}
set jog_a [expr {$centre + $jog}]
set jog_b [expr {$centre - $jog}]
set bridge_end [expr {$jog_a + 0.5}]
track [expr {$centre - $x_gate + 0.9}] $jog_a $lower
rect m2 [expr {$jog_a - 0.13}] $lower [expr {$jog_a + 0.13}] $upper
track $jog_a [expr {$centre + $x_pair + 1.0}] $upper
track $bridge_end [expr {$centre + $x_gate - 0.9}] $lower
via1 $bridge_end $lower
rect m1 $jog_b [expr {$lower - 0.13}] $bridge_end [expr {$lower + 0.13}]
rect m1 [expr {$jog_b - 0.13}] $lower [expr {$jog_b + 0.13}] $upper
via1 $jog_b $upper
track [expr {$centre - $x_pair - 1.0}] $jog_b $upper

# OUTPUT LATCH
# Columns of an nfet above a pfet, with the gates facing each other across a
# gap that holds the li gate joins, the drain joins on metal 1 and the metal 2
# tracks: pd on top, then setm and q, then pdb and qb, then setn. seta and
# setb come down on metal 3 at mirrored places and reach their gates through
# stubs of the same shape, so the two outputs of the StrongARM drive loads
# wired alike.
set top $latch_nfet_bottom
set bottom $latch_pfet_top
set pd_y [expr {$top - 0.4}]
set track_1 [expr {$pd_y - 0.55}]
set track_2 [expr {$track_1 - 0.55}]
set track_3 [expr {$track_2 - 0.55}]
set vss_low [lindex $vss_rail 0]
set vdda_high [lindex $low_vdda 1]
set seta_x [expr {$centre - $x_set}]
set setb_x [expr {$centre + $x_set}]

proc join_gates {x {half 0.165}} {
    global top bottom
    rect li [expr {$x - $half}] [expr {$bottom + 0.235}] [expr {$x + $half}] [expr {$top - 0.19}]
}

proc join_drains {x1 x2} {
    global top bottom
    rect m1 [expr {min($x1, $x2) - 0.115}] $bottom [expr {max($x1, $x2) + 0.115}] $top
}

proc stub {x1 x2 y} {
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# set NAND, seta input: XMin over XMjn
fet n 2 0.15 0.7 $top b
fet p 1 0.15 0.7 [expr {$bottom - 1}] t
join_gates 0.7
join_drains 0.92 0.92
wire 0.48 $track_1 $top
via1 0.48 $track_1
wire 0.48 $vdda_high [expr {$bottom - 1}]
stub 0.7 $seta_x $track_2
gate_tap $seta_x $track_2
via2 $seta_x $track_2

# set NAND, power-down input: XMim over XMjm
fet n 2 0.15 2.3 $top b
fet p 0.42 0.15 2.3 [expr {$bottom - 0.42}] t
join_gates 2.3
wire 2.08 [expr {$top + 2}] $vss_low
wire 2.52 $track_1 $top
via1 2.52 $track_1
wire 2.08 $bottom $track_3
via1 2.08 $track_3
wire 2.52 $vdda_high [expr {$bottom - 0.42}]
stub 2.3 3.0 $track_2
gate_tap 3.0 $track_2

# pd inverter, XMpdn over XMpdp, and the pd pull-down of q, XMpn
fet n 0.42 0.15 3.7 $top b
fet p 0.84 0.18 3.7 [expr {$bottom - 0.84}] t
join_gates 3.7
join_drains 3.92 3.935
wire 3.48 [expr {$top + 0.42}] $vss_low
wire 3.465 $vdda_high [expr {$bottom - 0.84}]
via1 3.935 $track_2
fet n 0.42 0.15 4.9 $top b
rect li 3.7 [expr {$top - 0.36}] 4.9 [expr {$top - 0.19}]
gate_tap 4.55 $pd_y
wire 4.68 [expr {$top + 0.42}] $vss_low
wire 5.12 $track_1 $top
via1 5.12 $track_1

# keeper: XMfn over XMfp, then XMkn over XMkp
fet n 0.42 1 6.5 $top b
fet p 0.42 1 6.5 [expr {$bottom - 0.42}] t
join_gates 6.5 0.5
join_drains 5.855 5.855
wire 7.145 [expr {$top + 0.42}] $vss_low
wire 7.145 $vdda_high [expr {$bottom - 0.42}]
via1 5.855 $track_1
stub 6.5 7.6 $track_2
gate_tap 7.6 $track_2
fet n 0.42 0.15 8.3 $top b
fet p 0.84 0.15 8.3 [expr {$bottom - 0.84}] t
join_gates 8.3
join_drains 8.52 8.52
wire 8.08 [expr {$top + 0.42}] $vss_low
wire 8.08 $vdda_high [expr {$bottom - 0.84}]
via1 8.52 $track_2
stub 8.3 9.25 $track_1
gate_tap 9.25 $track_1

# set and clear of q: XMcn over XMsp, with separate gates
fet n 1.5 0.15 10.3 $top b
fet p 5 0.18 10.3 [expr {$bottom - 5}] t
join_drains 10.08 10.065
wire 10.52 [expr {$top + 1.5}] $vss_low
wire 10.535 $vdda_high [expr {$bottom - 5}]
via1 10.08 $track_1
rect li 10.215 [expr {$track_2 - 0.085}] 10.385 [expr {$top - 0.19}]
stub $setb_x 10.385 $track_2
gate_tap $setb_x $track_2
via2 $setb_x $track_2
rect li 9.415 [expr {$bottom + 0.235}] 10.3 [expr {$bottom + 0.405}]
rect li 9.415 [expr {$bottom + 0.235}] 9.585 [expr {$track_3 + 0.085}]
gate_tap 9.5 $track_3

# tracks
track 0.48 2.52 $track_1
track 5.12 10.08 $track_1
track 3.0 3.935 $track_2
track 7.6 8.52 $track_2
track 0.92 9.5 $track_3
via1 0.92 $track_3

# set lines from the StrongARM
foreach x [list $seta_x $setb_x] {
    rect m3 [expr {$x - 0.15}] [expr {$track_2 - 0.14}] [expr {$x + 0.15}] [expr {$cross_top - 0.07}]
}

# q to the bottom edge
via2 $centre $track_1
rect m3 [expr {$centre - 0.15}] 0 [expr {$centre + 0.15}] [expr {$track_1 + 0.14}]

# RAILS, WELLS AND TAPS
set vdda_top [list [expr {$height - 1.0}] [expr {$height - 0.5}]]
rect nwell 0 0 $width [expr {$bottom + 0.6}]
rect nwell 0 [expr {$cross_top + 1.6}] $width $height
tap n 0.4 [expr {[lindex $low_vdda 0] + 0.13}] [expr {$width - 0.4}] [expr {[lindex $low_vdda 1] - 0.13}]
tap n 0.4 [expr {[lindex $vdda_top 0] + 0.13}] [expr {$width - 0.4}] [expr {[lindex $vdda_top 1] - 0.13}]
tap p 0.4 [expr {[lindex $vss_rail 0] + 0.13}] [expr {$width - 0.4}] [expr {[lindex $vss_rail 1] - 0.13}]
rect m1 0 [lindex $low_vdda 0] $width [lindex $low_vdda 1]
rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
rect m1 0 [lindex $vdda_top 0] $width [lindex $vdda_top 1]
foreach x [list [expr {$centre - $x_strap}] [expr {$centre + $x_strap}]] {
    set y_low [expr {([lindex $low_vdda 0] + [lindex $low_vdda 1]) / 2.0}]
    set y_high [expr {([lindex $vdda_top 0] + [lindex $vdda_top 1]) / 2.0}]
    stack $x $y_low
    stack $x $y_high
    rect m3 [expr {$x - 0.15}] [expr {$y_low - 0.14}] [expr {$x + 0.15}] [expr {$y_high + 0.14}]
}

# PORTS
pin inp m3 [expr {$centre - $x_pair - 0.15}] [expr {$height - 0.5}] [expr {$centre - $x_pair + 0.15}] $height
pin inn m3 [expr {$centre + $x_pair - 0.15}] [expr {$height - 0.5}] [expr {$centre + $x_pair + 0.15}] $height
pin clk m2 0 [expr {$reset_pad - 0.15}] $width [expr {$reset_pad + 0.15}]
pin pd m2 0 [expr {$pd_y - 0.13}] $width [expr {$pd_y + 0.13}]
pin q m3 [expr {$centre - 0.15}] 0 [expr {$centre + 0.15}] 0.5
pin vdda m1 0 [lindex $vdda_top 0] $width [lindex $vdda_top 1]
pin vss m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

# OUTPUT
flatten latch
load latch
select top cell
puts "latch size [magic::i2u [box width]] x [magic::i2u [box height]] um"
writeall force latch
gds write latch.gds
quit -noprompt
