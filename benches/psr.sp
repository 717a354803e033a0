psr: VDDA to the input-referred mid-scale threshold, array and second preamplifier
.param vdd=1.8 vddd=1.8

* SUPPLY WITH RIPPLE, REFERENCES
Vdda vdda 0 DC {vdd} AC 1
Vpd pd 0 0
Vrefh vrefh 0 1.5625
Vrefl vrefl 0 0.9375

* HELD INPUT AT MID-SCALE
Vid vid 0 DC 0 AC 0
Ehp vhp 0 vol='1.25+v(vid)/2'
Ehn vhn 0 vol='1.25-v(vid)/2'

* BLOCKS
Xbias pd nbias reset vdda 0 bias
Xladder vrefh vrefl tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17
+ tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37
+ tp38 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37 tn38 ladder
Xarray vhp vhn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18
+ tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37 tp38
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21
+ tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37 tn38 op1 op2 op3
+ op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23 op24
+ op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 nbias vdda 0
+ array
Xpre1 op1 on1 p2p1 p2n1 nbias vdda 0 preamp2
Xpre2 op2 on2 p2p2 p2n2 nbias vdda 0 preamp2
Xpre3 op3 on3 p2p3 p2n3 nbias vdda 0 preamp2
Xpre4 op4 on4 p2p4 p2n4 nbias vdda 0 preamp2
Xpre5 op5 on5 p2p5 p2n5 nbias vdda 0 preamp2
Xpre6 op6 on6 p2p6 p2n6 nbias vdda 0 preamp2
Xpre7 op7 on7 p2p7 p2n7 nbias vdda 0 preamp2
Xpre8 op8 on8 p2p8 p2n8 nbias vdda 0 preamp2
Xpre9 op9 on9 p2p9 p2n9 nbias vdda 0 preamp2
Xpre10 op10 on10 p2p10 p2n10 nbias vdda 0 preamp2
Xpre11 op11 on11 p2p11 p2n11 nbias vdda 0 preamp2
Xpre12 op12 on12 p2p12 p2n12 nbias vdda 0 preamp2
Xpre13 op13 on13 p2p13 p2n13 nbias vdda 0 preamp2
Xpre14 op14 on14 p2p14 p2n14 nbias vdda 0 preamp2
Xpre15 op15 on15 p2p15 p2n15 nbias vdda 0 preamp2
Xpre16 op16 on16 p2p16 p2n16 nbias vdda 0 preamp2
Xpre17 op17 on17 p2p17 p2n17 nbias vdda 0 preamp2
Xpre18 op18 on18 p2p18 p2n18 nbias vdda 0 preamp2
Xpre19 op19 on19 p2p19 p2n19 nbias vdda 0 preamp2
Xpre20 op20 on20 p2p20 p2n20 nbias vdda 0 preamp2
Xpre21 op21 on21 p2p21 p2n21 nbias vdda 0 preamp2
Xpre22 op22 on22 p2p22 p2n22 nbias vdda 0 preamp2
Xpre23 op23 on23 p2p23 p2n23 nbias vdda 0 preamp2
Xpre24 op24 on24 p2p24 p2n24 nbias vdda 0 preamp2
Xpre25 op25 on25 p2p25 p2n25 nbias vdda 0 preamp2
Xpre26 op26 on26 p2p26 p2n26 nbias vdda 0 preamp2
Xpre27 op27 on27 p2p27 p2n27 nbias vdda 0 preamp2
Xpre28 op28 on28 p2p28 p2n28 nbias vdda 0 preamp2
Xpre29 op29 on29 p2p29 p2n29 nbias vdda 0 preamp2
Xpre30 op30 on30 p2p30 p2n30 nbias vdda 0 preamp2
Xpre31 op31 on31 p2p31 p2n31 nbias vdda 0 preamp2


.control
set num_threads=1
save p2p16 p2n16
op
let balance = v(p2p16)-v(p2n16)
alter @vid[dc] = 1e-3
op
let step = v(p2p16)-v(p2n16)
let held = -1e-3*op1.balance/(step-op1.balance)
let threshold_mv = held*1e3
print threshold_mv
alter @vid[dc] = $&held
ac lin 1 10meg 10meg
let supply_gain = mag(v(p2p16)-v(p2n16))
print supply_gain
alter @vdda[acmag] = 0
alter @vid[acmag] = 1
ac lin 1 10meg 10meg
let signal_gain = mag(v(p2p16)-v(p2n16))
print signal_gain
rusage totaltime
.endc
.end
