* MURFLASH ANALOG TOP LEVEL
* The encoder is instanced beside this block by each testbench, as d_cosim or as its cell netlist
.subckt adc_analog vinp vinn vcm vrefh vrefl clk pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 clk_dig vdda vddd vss

* CLOCKS AND POWER-DOWN
* After pd falls the bias holds the latches reset until the tails are up, so
* the codes stay at the power-down code while the converter wakes.
Xclock clk phi1 phi1e clk_latch clk_dig_a vdda vss clockgen
Xlsclk clk_dig_a clk_dig vdda vddd vss lshift
Xlspd pd pd_a vddd vdda vss lshift
Xbias pd_a nbias latch_reset vdda vss bias

* FRONT END
Xth vinp vinn vcm phi1 phi1e vhp vhn vdda vss tha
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
+ on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 nbias vdda vss
+ array

* CHANNELS
* Channel k compares with threshold k and drives t[k-1]
Xpre1 op1 on1 p2p1 p2n1 nbias vdda vss preamp2
Xlat1 p2p1 p2n1 clk_latch latch_reset q1 vdda vss latch
Xlst1 q1 t0 vdda vddd vss lshift
Xpre2 op2 on2 p2p2 p2n2 nbias vdda vss preamp2
Xlat2 p2p2 p2n2 clk_latch latch_reset q2 vdda vss latch
Xlst2 q2 t1 vdda vddd vss lshift
Xpre3 op3 on3 p2p3 p2n3 nbias vdda vss preamp2
Xlat3 p2p3 p2n3 clk_latch latch_reset q3 vdda vss latch
Xlst3 q3 t2 vdda vddd vss lshift
Xpre4 op4 on4 p2p4 p2n4 nbias vdda vss preamp2
Xlat4 p2p4 p2n4 clk_latch latch_reset q4 vdda vss latch
Xlst4 q4 t3 vdda vddd vss lshift
Xpre5 op5 on5 p2p5 p2n5 nbias vdda vss preamp2
Xlat5 p2p5 p2n5 clk_latch latch_reset q5 vdda vss latch
Xlst5 q5 t4 vdda vddd vss lshift
Xpre6 op6 on6 p2p6 p2n6 nbias vdda vss preamp2
Xlat6 p2p6 p2n6 clk_latch latch_reset q6 vdda vss latch
Xlst6 q6 t5 vdda vddd vss lshift
Xpre7 op7 on7 p2p7 p2n7 nbias vdda vss preamp2
Xlat7 p2p7 p2n7 clk_latch latch_reset q7 vdda vss latch
Xlst7 q7 t6 vdda vddd vss lshift
Xpre8 op8 on8 p2p8 p2n8 nbias vdda vss preamp2
Xlat8 p2p8 p2n8 clk_latch latch_reset q8 vdda vss latch
Xlst8 q8 t7 vdda vddd vss lshift
Xpre9 op9 on9 p2p9 p2n9 nbias vdda vss preamp2
Xlat9 p2p9 p2n9 clk_latch latch_reset q9 vdda vss latch
Xlst9 q9 t8 vdda vddd vss lshift
Xpre10 op10 on10 p2p10 p2n10 nbias vdda vss preamp2
Xlat10 p2p10 p2n10 clk_latch latch_reset q10 vdda vss latch
Xlst10 q10 t9 vdda vddd vss lshift
Xpre11 op11 on11 p2p11 p2n11 nbias vdda vss preamp2
Xlat11 p2p11 p2n11 clk_latch latch_reset q11 vdda vss latch
Xlst11 q11 t10 vdda vddd vss lshift
Xpre12 op12 on12 p2p12 p2n12 nbias vdda vss preamp2
Xlat12 p2p12 p2n12 clk_latch latch_reset q12 vdda vss latch
Xlst12 q12 t11 vdda vddd vss lshift
Xpre13 op13 on13 p2p13 p2n13 nbias vdda vss preamp2
Xlat13 p2p13 p2n13 clk_latch latch_reset q13 vdda vss latch
Xlst13 q13 t12 vdda vddd vss lshift
Xpre14 op14 on14 p2p14 p2n14 nbias vdda vss preamp2
Xlat14 p2p14 p2n14 clk_latch latch_reset q14 vdda vss latch
Xlst14 q14 t13 vdda vddd vss lshift
Xpre15 op15 on15 p2p15 p2n15 nbias vdda vss preamp2
Xlat15 p2p15 p2n15 clk_latch latch_reset q15 vdda vss latch
Xlst15 q15 t14 vdda vddd vss lshift
Xpre16 op16 on16 p2p16 p2n16 nbias vdda vss preamp2
Xlat16 p2p16 p2n16 clk_latch latch_reset q16 vdda vss latch
Xlst16 q16 t15 vdda vddd vss lshift
Xpre17 op17 on17 p2p17 p2n17 nbias vdda vss preamp2
Xlat17 p2p17 p2n17 clk_latch latch_reset q17 vdda vss latch
Xlst17 q17 t16 vdda vddd vss lshift
Xpre18 op18 on18 p2p18 p2n18 nbias vdda vss preamp2
Xlat18 p2p18 p2n18 clk_latch latch_reset q18 vdda vss latch
Xlst18 q18 t17 vdda vddd vss lshift
Xpre19 op19 on19 p2p19 p2n19 nbias vdda vss preamp2
Xlat19 p2p19 p2n19 clk_latch latch_reset q19 vdda vss latch
Xlst19 q19 t18 vdda vddd vss lshift
Xpre20 op20 on20 p2p20 p2n20 nbias vdda vss preamp2
Xlat20 p2p20 p2n20 clk_latch latch_reset q20 vdda vss latch
Xlst20 q20 t19 vdda vddd vss lshift
Xpre21 op21 on21 p2p21 p2n21 nbias vdda vss preamp2
Xlat21 p2p21 p2n21 clk_latch latch_reset q21 vdda vss latch
Xlst21 q21 t20 vdda vddd vss lshift
Xpre22 op22 on22 p2p22 p2n22 nbias vdda vss preamp2
Xlat22 p2p22 p2n22 clk_latch latch_reset q22 vdda vss latch
Xlst22 q22 t21 vdda vddd vss lshift
Xpre23 op23 on23 p2p23 p2n23 nbias vdda vss preamp2
Xlat23 p2p23 p2n23 clk_latch latch_reset q23 vdda vss latch
Xlst23 q23 t22 vdda vddd vss lshift
Xpre24 op24 on24 p2p24 p2n24 nbias vdda vss preamp2
Xlat24 p2p24 p2n24 clk_latch latch_reset q24 vdda vss latch
Xlst24 q24 t23 vdda vddd vss lshift
Xpre25 op25 on25 p2p25 p2n25 nbias vdda vss preamp2
Xlat25 p2p25 p2n25 clk_latch latch_reset q25 vdda vss latch
Xlst25 q25 t24 vdda vddd vss lshift
Xpre26 op26 on26 p2p26 p2n26 nbias vdda vss preamp2
Xlat26 p2p26 p2n26 clk_latch latch_reset q26 vdda vss latch
Xlst26 q26 t25 vdda vddd vss lshift
Xpre27 op27 on27 p2p27 p2n27 nbias vdda vss preamp2
Xlat27 p2p27 p2n27 clk_latch latch_reset q27 vdda vss latch
Xlst27 q27 t26 vdda vddd vss lshift
Xpre28 op28 on28 p2p28 p2n28 nbias vdda vss preamp2
Xlat28 p2p28 p2n28 clk_latch latch_reset q28 vdda vss latch
Xlst28 q28 t27 vdda vddd vss lshift
Xpre29 op29 on29 p2p29 p2n29 nbias vdda vss preamp2
Xlat29 p2p29 p2n29 clk_latch latch_reset q29 vdda vss latch
Xlst29 q29 t28 vdda vddd vss lshift
Xpre30 op30 on30 p2p30 p2n30 nbias vdda vss preamp2
Xlat30 p2p30 p2n30 clk_latch latch_reset q30 vdda vss latch
Xlst30 q30 t29 vdda vddd vss lshift
Xpre31 op31 on31 p2p31 p2n31 nbias vdda vss preamp2
Xlat31 p2p31 p2n31 clk_latch latch_reset q31 vdda vss latch
Xlst31 q31 t30 vdda vddd vss lshift

* WIRING
CwClk clk_latch vss 200f
CwPhi1 phi1 vss 20f
CwPhi1e phi1e vss 20f
CwPd pd_a vss 20f
CwReset latch_reset vss 100f
CwBias nbias vss 150f
.ends adc_analog
