tha bench: held common mode, gain, step settling, HD3 and device voltages, behind clockgen and the real array load

.param tclk={1/300e6}
.param tedge=50p
.param fullscale=0.95
.param vicm=0.9
.param tstep=0.5n
.param warmup=6
.param cycles=3
.param nsine=64
.param sinebin=29
.param jsine={warmup+7*cycles+3}
.param half={fullscale/2}
.param tsine={(warmup+7*cycles)*tclk+tstep}
.param fin={sinebin/nsine/tclk}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcm vcm 0 1.25
vrefh vrefh 0 {1.25+0.3125}
vrefl vrefl 0 {1.25-0.3125}
vpd pd 0 0

* CLOCK
* clk falls at every multiple of tclk, and each falling edge samples
vclk clksrc 0 pulse(0 {vdd} {tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc clk 50
xclk clk phi1 phi1e clk_latch clk_dig vdda 0 clockgen
cw1 phi1 0 20f
cw1e phi1e 0 20f

* CLOCK LOADS
* one level shifter input on clk_dig; the latches are below, on the preamps
xlsn 0 clk_dig 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsp vdda clk_dig vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwd clk_dig 0 5f
cwl clk_latch 0 200f

* INPUT
* Differential levels in units of the full scale: -1 through the warm-up, then
* +1, -1, +1.2, -1.2, -1/4, 0 and +1/4 for three samples each, then a coherent
* sine of full-scale amplitude, 29 cycles in 64 samples (135.9 MHz). Each
* step comes 0.5 ns after a sampling edge, once the input switches are open,
* so the whole next track settles it.
.param ts1={(warmup+0*cycles)*tclk+tstep}
.param ts2={(warmup+1*cycles)*tclk+tstep}
.param ts3={(warmup+2*cycles)*tclk+tstep}
.param ts4={(warmup+3*cycles)*tclk+tstep}
.param ts5={(warmup+4*cycles)*tclk+tstep}
.param ts6={(warmup+5*cycles)*tclk+tstep}
.param ts7={(warmup+6*cycles)*tclk+tstep}
vdcp sdp 0 pwl(0 {vicm-half}
+ {ts1} {vicm-half} {ts1+tedge} {vicm+half}
+ {ts2} {vicm+half} {ts2+tedge} {vicm-half}
+ {ts3} {vicm-half} {ts3+tedge} {vicm+1.2*half}
+ {ts4} {vicm+1.2*half} {ts4+tedge} {vicm-1.2*half}
+ {ts5} {vicm-1.2*half} {ts5+tedge} {vicm-half/4}
+ {ts6} {vicm-half/4} {ts6+tedge} {vicm}
+ {ts7} {vicm} {ts7+tedge} {vicm+half/4}
+ {tsine} {vicm+half/4} {tsine+tedge} {vicm})
vdcn sdn 0 pwl(0 {vicm+half}
+ {ts1} {vicm+half} {ts1+tedge} {vicm-half}
+ {ts2} {vicm-half} {ts2+tedge} {vicm+half}
+ {ts3} {vicm+half} {ts3+tedge} {vicm-1.2*half}
+ {ts4} {vicm-1.2*half} {ts4+tedge} {vicm+1.2*half}
+ {ts5} {vicm+1.2*half} {ts5+tedge} {vicm+half/4}
+ {ts6} {vicm+half/4} {ts6+tedge} {vicm}
+ {ts7} {vicm} {ts7+tedge} {vicm-half/4}
+ {tsine} {vicm-half/4} {tsine+tedge} {vicm})
vsinp sp sdp sin(0 {half} {fin} {tsine})
vsinn sn sdn sin(0 {-half} {fin} {tsine})
rsp sp vinp 50
rsn sn vinn 50

xtha vinp vinn vcm phi1 phi1e vhp vhn vdda 0 tha

* ARRAY LOAD
* Bias, ladder, array and the 31 second preamplifiers as the converter
* instantiates them, powered up
xbias pd nbias reset vdda 0 bias
cwbias nbias 0 150f
xladder vrefh vrefl tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17
+ tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36
+ tp37 tp38 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18
+ tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37
+ tn38 ladder
xarray vhp vhn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18
+ tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37
+ tp38 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19
+ tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37 tn38 op1
+ op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12
+ on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ nbias vdda 0 array
xpre1 op1 on1 p2p1 p2n1 nbias vdda 0 preamp2
xpre2 op2 on2 p2p2 p2n2 nbias vdda 0 preamp2
xpre3 op3 on3 p2p3 p2n3 nbias vdda 0 preamp2
xpre4 op4 on4 p2p4 p2n4 nbias vdda 0 preamp2
xpre5 op5 on5 p2p5 p2n5 nbias vdda 0 preamp2
xpre6 op6 on6 p2p6 p2n6 nbias vdda 0 preamp2
xpre7 op7 on7 p2p7 p2n7 nbias vdda 0 preamp2
xpre8 op8 on8 p2p8 p2n8 nbias vdda 0 preamp2
xpre9 op9 on9 p2p9 p2n9 nbias vdda 0 preamp2
xpre10 op10 on10 p2p10 p2n10 nbias vdda 0 preamp2
xpre11 op11 on11 p2p11 p2n11 nbias vdda 0 preamp2
xpre12 op12 on12 p2p12 p2n12 nbias vdda 0 preamp2
xpre13 op13 on13 p2p13 p2n13 nbias vdda 0 preamp2
xpre14 op14 on14 p2p14 p2n14 nbias vdda 0 preamp2
xpre15 op15 on15 p2p15 p2n15 nbias vdda 0 preamp2
xpre16 op16 on16 p2p16 p2n16 nbias vdda 0 preamp2
xpre17 op17 on17 p2p17 p2n17 nbias vdda 0 preamp2
xpre18 op18 on18 p2p18 p2n18 nbias vdda 0 preamp2
xpre19 op19 on19 p2p19 p2n19 nbias vdda 0 preamp2
xpre20 op20 on20 p2p20 p2n20 nbias vdda 0 preamp2
xpre21 op21 on21 p2p21 p2n21 nbias vdda 0 preamp2
xpre22 op22 on22 p2p22 p2n22 nbias vdda 0 preamp2
xpre23 op23 on23 p2p23 p2n23 nbias vdda 0 preamp2
xpre24 op24 on24 p2p24 p2n24 nbias vdda 0 preamp2
xpre25 op25 on25 p2p25 p2n25 nbias vdda 0 preamp2
xpre26 op26 on26 p2p26 p2n26 nbias vdda 0 preamp2
xpre27 op27 on27 p2p27 p2n27 nbias vdda 0 preamp2
xpre28 op28 on28 p2p28 p2n28 nbias vdda 0 preamp2
xpre29 op29 on29 p2p29 p2n29 nbias vdda 0 preamp2
xpre30 op30 on30 p2p30 p2n30 nbias vdda 0 preamp2
xpre31 op31 on31 p2p31 p2n31 nbias vdda 0 preamp2

* LATCHES
* the converter's latches and level shifters, so clk_latch carries its real
* load and each StrongARM's regeneration can be timed against the next track
vddd vddd 0 {vdd}
cwreset reset 0 100f
xlat1 p2p1 p2n1 clk_latch reset q1 vdda 0 latch
xls1 q1 t1 vdda vddd 0 lshift
xlat2 p2p2 p2n2 clk_latch reset q2 vdda 0 latch
xls2 q2 t2 vdda vddd 0 lshift
xlat3 p2p3 p2n3 clk_latch reset q3 vdda 0 latch
xls3 q3 t3 vdda vddd 0 lshift
xlat4 p2p4 p2n4 clk_latch reset q4 vdda 0 latch
xls4 q4 t4 vdda vddd 0 lshift
xlat5 p2p5 p2n5 clk_latch reset q5 vdda 0 latch
xls5 q5 t5 vdda vddd 0 lshift
xlat6 p2p6 p2n6 clk_latch reset q6 vdda 0 latch
xls6 q6 t6 vdda vddd 0 lshift
xlat7 p2p7 p2n7 clk_latch reset q7 vdda 0 latch
xls7 q7 t7 vdda vddd 0 lshift
xlat8 p2p8 p2n8 clk_latch reset q8 vdda 0 latch
xls8 q8 t8 vdda vddd 0 lshift
xlat9 p2p9 p2n9 clk_latch reset q9 vdda 0 latch
xls9 q9 t9 vdda vddd 0 lshift
xlat10 p2p10 p2n10 clk_latch reset q10 vdda 0 latch
xls10 q10 t10 vdda vddd 0 lshift
xlat11 p2p11 p2n11 clk_latch reset q11 vdda 0 latch
xls11 q11 t11 vdda vddd 0 lshift
xlat12 p2p12 p2n12 clk_latch reset q12 vdda 0 latch
xls12 q12 t12 vdda vddd 0 lshift
xlat13 p2p13 p2n13 clk_latch reset q13 vdda 0 latch
xls13 q13 t13 vdda vddd 0 lshift
xlat14 p2p14 p2n14 clk_latch reset q14 vdda 0 latch
xls14 q14 t14 vdda vddd 0 lshift
xlat15 p2p15 p2n15 clk_latch reset q15 vdda 0 latch
xls15 q15 t15 vdda vddd 0 lshift
xlat16 p2p16 p2n16 clk_latch reset q16 vdda 0 latch
xls16 q16 t16 vdda vddd 0 lshift
xlat17 p2p17 p2n17 clk_latch reset q17 vdda 0 latch
xls17 q17 t17 vdda vddd 0 lshift
xlat18 p2p18 p2n18 clk_latch reset q18 vdda 0 latch
xls18 q18 t18 vdda vddd 0 lshift
xlat19 p2p19 p2n19 clk_latch reset q19 vdda 0 latch
xls19 q19 t19 vdda vddd 0 lshift
xlat20 p2p20 p2n20 clk_latch reset q20 vdda 0 latch
xls20 q20 t20 vdda vddd 0 lshift
xlat21 p2p21 p2n21 clk_latch reset q21 vdda 0 latch
xls21 q21 t21 vdda vddd 0 lshift
xlat22 p2p22 p2n22 clk_latch reset q22 vdda 0 latch
xls22 q22 t22 vdda vddd 0 lshift
xlat23 p2p23 p2n23 clk_latch reset q23 vdda 0 latch
xls23 q23 t23 vdda vddd 0 lshift
xlat24 p2p24 p2n24 clk_latch reset q24 vdda 0 latch
xls24 q24 t24 vdda vddd 0 lshift
xlat25 p2p25 p2n25 clk_latch reset q25 vdda 0 latch
xls25 q25 t25 vdda vddd 0 lshift
xlat26 p2p26 p2n26 clk_latch reset q26 vdda 0 latch
xls26 q26 t26 vdda vddd 0 lshift
xlat27 p2p27 p2n27 clk_latch reset q27 vdda 0 latch
xls27 q27 t27 vdda vddd 0 lshift
xlat28 p2p28 p2n28 clk_latch reset q28 vdda 0 latch
xls28 q28 t28 vdda vddd 0 lshift
xlat29 p2p29 p2n29 clk_latch reset q29 vdda 0 latch
xls29 q29 t29 vdda vddd 0 lshift
xlat30 p2p30 p2n30 clk_latch reset q30 vdda 0 latch
xls30 q30 t30 vdda vddd 0 lshift
xlat31 p2p31 p2n31 clk_latch reset q31 vdda 0 latch
xls31 q31 t31 vdda vddd 0 lshift

.csparam tclk={tclk}
.csparam fullscale={fullscale}
.csparam nsine={nsine}
.csparam sinebin={sinebin}
.csparam jsine={jsine}
.csparam warmup={warmup}
.csparam levels=7
.csparam cycles={cycles}
.csparam tstop={(jsine+nsine-1)*tclk+2.2n}

.control
set num_threads=1
save clk clk_latch vhp vhn sp sn vcm nbias
+ vinp vinn phi1 phi1e vdda
+ xtha.pa xtha.ckb xtha.ck xtha.cka xtha.c1 xtha.c2 xtha.gb
+ xtha.d1 xtha.g2n xtha.d3 xtha.g2p xtha.tp xtha.tn
+ xtha.xsp.g xtha.xsp.top xtha.xsp.bot xtha.xsp.x xtha.xsp.off xtha.xsp.m
+ xtha.xsn.g xtha.xsn.top xtha.xsn.bot xtha.xsn.x xtha.xsn.off xtha.xsn.m
save p2p1 p2n1 xlat1.outa xlat1.outb p2p2 p2n2 xlat2.outa xlat2.outb p2p3 p2n3 xlat3.outa xlat3.outb p2p4 p2n4 xlat4.outa xlat4.outb p2p5 p2n5 xlat5.outa xlat5.outb p2p6 p2n6 xlat6.outa xlat6.outb p2p7 p2n7 xlat7.outa xlat7.outb p2p8 p2n8 xlat8.outa xlat8.outb p2p9 p2n9 xlat9.outa xlat9.outb p2p10 p2n10 xlat10.outa xlat10.outb p2p11 p2n11 xlat11.outa xlat11.outb p2p12 p2n12 xlat12.outa xlat12.outb p2p13 p2n13 xlat13.outa xlat13.outb p2p14 p2n14 xlat14.outa xlat14.outb p2p15 p2n15 xlat15.outa xlat15.outb p2p16 p2n16 xlat16.outa xlat16.outb p2p17 p2n17 xlat17.outa xlat17.outb p2p18 p2n18 xlat18.outa xlat18.outb p2p19 p2n19 xlat19.outa xlat19.outb p2p20 p2n20 xlat20.outa xlat20.outb p2p21 p2n21 xlat21.outa xlat21.outb p2p22 p2n22 xlat22.outa xlat22.outb p2p23 p2n23 xlat23.outa xlat23.outb p2p24 p2n24 xlat24.outa xlat24.outb p2p25 p2n25 xlat25.outa xlat25.outb p2p26 p2n26 xlat26.outa xlat26.outb p2p27 p2n27 xlat27.outa xlat27.outb p2p28 p2n28 xlat28.outa xlat28.outb p2p29 p2n29 xlat29.outa xlat29.outb p2p30 p2n30 xlat30.outa xlat30.outb p2p31 p2n31 xlat31.outa xlat31.outb
tran 20p $&tstop 0 50p

* WAVEFORMS, NODE VOLTAGES AND PLAN FOR murflash.tha
set wr_vecnames
set wr_singlescale
wrdata tha_wave.txt v(clk) v(clk_latch) v(vhp) v(vhn) v(sp) v(sn) v(vcm)
wrdata tha_nodes.txt v(vinp) v(vinn) v(vcm) v(phi1) v(phi1e) v(vhp) v(vhn) v(vdda)
+ v(xtha.pa) v(xtha.ckb) v(xtha.ck) v(xtha.cka) v(xtha.c1) v(xtha.c2) v(xtha.gb)
+ v(xtha.d1) v(xtha.g2n) v(xtha.d3) v(xtha.g2p) v(xtha.tp) v(xtha.tn)
+ v(xtha.xsp.g) v(xtha.xsp.top) v(xtha.xsp.bot) v(xtha.xsp.x) v(xtha.xsp.off) v(xtha.xsp.m)
+ v(xtha.xsn.g) v(xtha.xsn.top) v(xtha.xsn.bot) v(xtha.xsn.x) v(xtha.xsn.off) v(xtha.xsn.m)
unset wr_vecnames
wrdata tha_latches.txt v(clk_latch) v(p2p1) v(p2n1) v(xlat1.outa) v(xlat1.outb) v(p2p2) v(p2n2) v(xlat2.outa) v(xlat2.outb) v(p2p3) v(p2n3) v(xlat3.outa) v(xlat3.outb) v(p2p4) v(p2n4) v(xlat4.outa) v(xlat4.outb) v(p2p5) v(p2n5) v(xlat5.outa) v(xlat5.outb) v(p2p6) v(p2n6) v(xlat6.outa) v(xlat6.outb) v(p2p7) v(p2n7) v(xlat7.outa) v(xlat7.outb) v(p2p8) v(p2n8) v(xlat8.outa) v(xlat8.outb) v(p2p9) v(p2n9) v(xlat9.outa) v(xlat9.outb) v(p2p10) v(p2n10) v(xlat10.outa) v(xlat10.outb) v(p2p11) v(p2n11) v(xlat11.outa) v(xlat11.outb) v(p2p12) v(p2n12) v(xlat12.outa) v(xlat12.outb) v(p2p13) v(p2n13) v(xlat13.outa) v(xlat13.outb) v(p2p14) v(p2n14) v(xlat14.outa) v(xlat14.outb) v(p2p15) v(p2n15) v(xlat15.outa) v(xlat15.outb) v(p2p16) v(p2n16) v(xlat16.outa) v(xlat16.outb) v(p2p17) v(p2n17) v(xlat17.outa) v(xlat17.outb) v(p2p18) v(p2n18) v(xlat18.outa) v(xlat18.outb) v(p2p19) v(p2n19) v(xlat19.outa) v(xlat19.outb) v(p2p20) v(p2n20) v(xlat20.outa) v(xlat20.outb) v(p2p21) v(p2n21) v(xlat21.outa) v(xlat21.outb) v(p2p22) v(p2n22) v(xlat22.outa) v(xlat22.outb) v(p2p23) v(p2n23) v(xlat23.outa) v(xlat23.outb) v(p2p24) v(p2n24) v(xlat24.outa) v(xlat24.outb) v(p2p25) v(p2n25) v(xlat25.outa) v(xlat25.outb) v(p2p26) v(p2n26) v(xlat26.outa) v(xlat26.outb) v(p2p27) v(p2n27) v(xlat27.outa) v(xlat27.outb) v(p2p28) v(p2n28) v(xlat28.outa) v(xlat28.outb) v(p2p29) v(p2n29) v(xlat29.outa) v(xlat29.outb) v(p2p30) v(p2n30) v(xlat30.outa) v(xlat30.outb) v(p2p31) v(p2n31) v(xlat31.outa) v(xlat31.outb)
set wr_vecnames
wrdata tha_plan.txt tclk fullscale warmup levels cycles jsine nsine sinebin
rusage totaltime
.endc
.end
