# FLOOR PLAN
# The input inverter sits at the top under the vddin rail, in its own well.
# The cross-coupled stage and the output inverter sit below the vss rail as
# columns of an nfet above a pfet, with the gates facing each other across a
# gap, and the vddout rail and well at the bottom edge.
set width 11.0
set centre [expr {$width / 2.0}]
set vddout_rail {0.3 0.8}
set pfet_top 6.6
set nfet_bottom 9.6
set vss_rail {12.6 13.1}
set inverter_bottom 13.7
set inverter_pfet 16.9
set vddin_rail {18.9 19.4}
set height 19.8
set x_inverter 4.6
set x_cross_n 1.4
set x_cross_p 3.2
set x_output 7.0
set x_inb 4.835                 ;# inb down to the cross-coupled stage on metal 3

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

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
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

# vertical metal 1 on a source or drain strip
proc wire {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

set parts latch_parts

set parts lshift_parts
load $parts -silent

# INPUT INVERTER
set top_gap [expr {$inverter_bottom + 1.0}]
fet n 1 0.15 $x_inverter $inverter_bottom t
fet p 1.5 0.18 $x_inverter $inverter_pfet b
rect li [expr {$x_inverter - 0.165}] [expr {$top_gap + 0.19}] [expr {$x_inverter + 0.165}] [expr {$inverter_pfet - 0.235}]
rect m1 [expr {$x_inverter + 0.105}] $top_gap [expr {$x_inverter + 0.35}] $inverter_pfet
wire [expr {$x_inverter - 0.22}] [lindex $vss_rail 1] $inverter_bottom
wire [expr {$x_inverter - 0.235}] [expr {$inverter_pfet + 1.5}] [lindex $vddin_rail 0]
set in_tap [expr {$top_gap + 0.8}]
rect li $x_inverter [expr {$in_tap - 0.085}] $centre [expr {$in_tap + 0.085}]
gate_tap $centre $in_tap
via2 $centre $in_tap
set inb_tap [expr {$top_gap + 1.4}]
via1 $x_inb $inb_tap
via2 $x_inb $inb_tap

# CROSS-COUPLED STAGE AND OUTPUT INVERTER
set top $nfet_bottom
set bottom $pfet_top
set in_y [expr {$top - 0.4}]
set inb_y [expr {$top - 0.95}]
set out_y [expr {$top - 1.5}]
set nega_y [expr {$bottom + 0.95}]
set posb_y [expr {$bottom + 0.4}]
set vss_low [lindex $vss_rail 0]
set vddout_high [lindex $vddout_rail 1]

proc column {x nw pw nl pl} {
    global top bottom vss_low vddout_high
    fet n $nw $nl $x $top b
    fet p $pw $pl $x [expr {$bottom - $pw}] t
    set n_side [expr {$nl / 2.0 + 0.145}]
    set p_side [expr {$pl / 2.0 + 0.145}]
    wire [expr {$x - $n_side}] [expr {$top + $nw}] $vss_low
    wire [expr {$x - $p_side}] $vddout_high [expr {$bottom - $pw}]
    rect m1 [expr {$x + $n_side - 0.115}] $bottom [expr {$x + $p_side + 0.115}] $top
}

proc n_gate {x tap y} {
    global top
    rect li $x [expr {$top - 0.36}] [expr {$tap + 0.085}] [expr {$top - 0.19}]
    rect li [expr {$tap - 0.085}] [expr {$y - 0.085}] [expr {$tap + 0.085}] [expr {$top - 0.19}]
    gate_tap $tap $y
}

proc p_gate {x tap y} {
    global bottom
    rect li [expr {min($x, $tap) - 0.085}] [expr {$bottom + 0.235}] [expr {max($x, $tap) + 0.085}] [expr {$bottom + 0.405}]
    rect li [expr {$tap - 0.085}] [expr {$bottom + 0.235}] [expr {$tap + 0.085}] [expr {$y + 0.085}]
    gate_tap $tap $y
}

# nega: XMna over XMpa
column $x_cross_n 2 3 0.15 0.18
n_gate $x_cross_n [expr {$x_cross_n + 0.9}] $in_y
p_gate $x_cross_n [expr {$x_cross_n + 0.9}] $posb_y
via1 [expr {$x_cross_n + 0.22}] $nega_y

# posb: XMnb over XMpb
column $x_cross_p 2 1 0.15 0.18
n_gate $x_cross_p [expr {$x_cross_p + 0.9}] $inb_y
p_gate $x_cross_p [expr {$x_cross_p + 0.9}] $nega_y
via1 [expr {$x_cross_p + 0.235}] $posb_y

# output inverter: XMon over XMop
column $x_output 2.5 5 0.15 0.18
rect li [expr {$x_output - 0.165}] [expr {$bottom + 0.235}] [expr {$x_output + 0.165}] [expr {$top - 0.19}]
rect li [expr {$x_output - 0.9}] [expr {$nega_y - 0.085}] $x_output [expr {$nega_y + 0.085}]
gate_tap [expr {$x_output - 0.9}] $nega_y
via1 [expr {$x_output + 0.235}] $out_y

# tracks
track [expr {$x_cross_n + 0.9}] $centre $in_y
track [expr {$x_cross_p + 0.9}] $x_inb $inb_y
track $centre [expr {$x_output + 0.235}] $out_y
track [expr {$x_cross_n + 0.22}] [expr {$x_output - 0.9}] $nega_y
track [expr {$x_cross_n + 0.9}] [expr {$x_cross_p + 0.235}] $posb_y
via2 $centre $in_y
via2 $x_inb $inb_y
via2 $centre $out_y

# vertical lines: in from the top edge, inb down from the inverter, out to the bottom edge
rect m3 [expr {$centre - 0.15}] [expr {$in_y - 0.14}] [expr {$centre + 0.15}] $height
rect m3 [expr {$x_inb - 0.15}] [expr {$inb_y - 0.14}] [expr {$x_inb + 0.15}] [expr {$inb_tap + 0.14}]
rect m3 [expr {$centre - 0.15}] 0 [expr {$centre + 0.15}] [expr {$out_y + 0.14}]

# RAILS, WELLS AND TAPS
# Each supply has its own well; the two lie 9 um apart.
rect nwell 0 0 $width [expr {$bottom + 0.6}]
rect nwell 0 [expr {$inverter_pfet - 0.6}] $width $height
tap n 0.4 [expr {[lindex $vddout_rail 0] + 0.13}] [expr {$width - 0.4}] [expr {[lindex $vddout_rail 1] - 0.13}]
tap n 0.4 [expr {[lindex $vddin_rail 0] + 0.13}] [expr {$width - 0.4}] [expr {[lindex $vddin_rail 1] - 0.13}]
tap p 0.4 [expr {[lindex $vss_rail 0] + 0.13}] [expr {$width - 0.4}] [expr {[lindex $vss_rail 1] - 0.13}]

# PORTS
pin in m3 [expr {$centre - 0.15}] [expr {$height - 0.5}] [expr {$centre + 0.15}] $height
pin out m3 [expr {$centre - 0.15}] 0 [expr {$centre + 0.15}] 0.5
pin vddin m1 0 [lindex $vddin_rail 0] $width [lindex $vddin_rail 1]
pin vddout m1 0 [lindex $vddout_rail 0] $width [lindex $vddout_rail 1]
pin vss m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

# OUTPUT
flatten lshift
load lshift
select top cell
puts "lshift size [magic::i2u [box width]] x [magic::i2u [box height]] um"
writeall force lshift
gds write lshift.gds
quit -noprompt
