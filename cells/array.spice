* AVERAGING UNIT
* Sizes from the averaging calculation (doc/averaging.md): Vov near 0.1 V, R1/R0 = 1, A1 near 2
* Loads and tails are at half the resistance and twice the current of that calculation, so the
* outputs settle from the zero input of track before the latch decides
.subckt pa1unit vhp vhn tp tn op on nbias vdda vss
* pair A: vhp against the p tap
XA1 on vhp sa vss sky130_fd_pr__nfet_01v8 w=15 nf=4 l=0.65 ad=2.175 as=2.175 pd=16.16 ps=16.16  $ 9.75 um2 for 1.5 mV after averaging
XA2 op tp sa vss sky130_fd_pr__nfet_01v8 w=15 nf=4 l=0.65 ad=2.175 as=2.175 pd=16.16 ps=16.16
XTA sa nbias vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two tail units of one 4 um finger each, 80 uA

* pair B: vhn against the n tap, crossed into the loads
XB1 op vhn sb vss sky130_fd_pr__nfet_01v8 w=15 nf=4 l=0.65 ad=2.175 as=2.175 pd=16.16 ps=16.16
XB2 on tn sb vss sky130_fd_pr__nfet_01v8 w=15 nf=4 l=0.65 ad=2.175 as=2.175 pd=16.16 ps=16.16
XTB sb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads R0
XR0P vdda op vss sky130_fd_pr__res_high_po w=0.69 l=5.85  $ 3 kohm: A1 near 2 after averaging, 0.24 V drop, 0.2 ns with its load
XR0N vdda on vss sky130_fd_pr__res_high_po w=0.69 l=5.85
.ends pa1unit

.subckt array vhp vhn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17
+ tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37
+ tp38 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37 tn38 op1 op2
+ op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22 op23
+ op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 nbias
+ vdda vss
* UNITS
* Units 0 to 3 and 35 to 38 are dummies; unit k+3 sets threshold k
XU0 vhp vhn tp0 tn0 dop0 don0 nbias vdda vss pa1unit
XU1 vhp vhn tp1 tn1 dop1 don1 nbias vdda vss pa1unit
XU2 vhp vhn tp2 tn2 dop2 don2 nbias vdda vss pa1unit
XU3 vhp vhn tp3 tn3 dop3 don3 nbias vdda vss pa1unit
XU4 vhp vhn tp4 tn4 op1 on1 nbias vdda vss pa1unit
XU5 vhp vhn tp5 tn5 op2 on2 nbias vdda vss pa1unit
XU6 vhp vhn tp6 tn6 op3 on3 nbias vdda vss pa1unit
XU7 vhp vhn tp7 tn7 op4 on4 nbias vdda vss pa1unit
XU8 vhp vhn tp8 tn8 op5 on5 nbias vdda vss pa1unit
XU9 vhp vhn tp9 tn9 op6 on6 nbias vdda vss pa1unit
XU10 vhp vhn tp10 tn10 op7 on7 nbias vdda vss pa1unit
XU11 vhp vhn tp11 tn11 op8 on8 nbias vdda vss pa1unit
XU12 vhp vhn tp12 tn12 op9 on9 nbias vdda vss pa1unit
XU13 vhp vhn tp13 tn13 op10 on10 nbias vdda vss pa1unit
XU14 vhp vhn tp14 tn14 op11 on11 nbias vdda vss pa1unit
XU15 vhp vhn tp15 tn15 op12 on12 nbias vdda vss pa1unit
XU16 vhp vhn tp16 tn16 op13 on13 nbias vdda vss pa1unit
XU17 vhp vhn tp17 tn17 op14 on14 nbias vdda vss pa1unit
XU18 vhp vhn tp18 tn18 op15 on15 nbias vdda vss pa1unit
XU19 vhp vhn tp19 tn19 op16 on16 nbias vdda vss pa1unit
XU20 vhp vhn tp20 tn20 op17 on17 nbias vdda vss pa1unit
XU21 vhp vhn tp21 tn21 op18 on18 nbias vdda vss pa1unit
XU22 vhp vhn tp22 tn22 op19 on19 nbias vdda vss pa1unit
XU23 vhp vhn tp23 tn23 op20 on20 nbias vdda vss pa1unit
XU24 vhp vhn tp24 tn24 op21 on21 nbias vdda vss pa1unit
XU25 vhp vhn tp25 tn25 op22 on22 nbias vdda vss pa1unit
XU26 vhp vhn tp26 tn26 op23 on23 nbias vdda vss pa1unit
XU27 vhp vhn tp27 tn27 op24 on24 nbias vdda vss pa1unit
XU28 vhp vhn tp28 tn28 op25 on25 nbias vdda vss pa1unit
XU29 vhp vhn tp29 tn29 op26 on26 nbias vdda vss pa1unit
XU30 vhp vhn tp30 tn30 op27 on27 nbias vdda vss pa1unit
XU31 vhp vhn tp31 tn31 op28 on28 nbias vdda vss pa1unit
XU32 vhp vhn tp32 tn32 op29 on29 nbias vdda vss pa1unit
XU33 vhp vhn tp33 tn33 op30 on30 nbias vdda vss pa1unit
XU34 vhp vhn tp34 tn34 op31 on31 nbias vdda vss pa1unit
XU35 vhp vhn tp35 tn35 dop35 don35 nbias vdda vss pa1unit
XU36 vhp vhn tp36 tn36 dop36 don36 nbias vdda vss pa1unit
XU37 vhp vhn tp37 tn37 dop37 don37 nbias vdda vss pa1unit
XU38 vhp vhn tp38 tn38 dop38 don38 nbias vdda vss pa1unit

* AVERAGING RESISTORS R1, equal to R0
XR1P0 dop0 dop1 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P1 dop1 dop2 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P2 dop2 dop3 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P3 dop3 op1 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P4 op1 op2 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P5 op2 op3 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P6 op3 op4 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P7 op4 op5 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P8 op5 op6 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P9 op6 op7 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P10 op7 op8 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P11 op8 op9 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P12 op9 op10 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P13 op10 op11 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P14 op11 op12 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P15 op12 op13 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P16 op13 op14 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P17 op14 op15 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P18 op15 op16 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P19 op16 op17 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P20 op17 op18 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P21 op18 op19 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P22 op19 op20 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P23 op20 op21 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P24 op21 op22 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P25 op22 op23 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P26 op23 op24 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P27 op24 op25 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P28 op25 op26 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P29 op26 op27 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P30 op27 op28 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P31 op28 op29 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P32 op29 op30 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P33 op30 op31 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P34 op31 dop35 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P35 dop35 dop36 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P36 dop36 dop37 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1P37 dop37 dop38 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N0 don0 don1 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N1 don1 don2 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N2 don2 don3 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N3 don3 on1 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N4 on1 on2 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N5 on2 on3 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N6 on3 on4 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N7 on4 on5 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N8 on5 on6 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N9 on6 on7 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N10 on7 on8 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N11 on8 on9 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N12 on9 on10 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N13 on10 on11 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N14 on11 on12 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N15 on12 on13 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N16 on13 on14 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N17 on14 on15 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N18 on15 on16 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N19 on16 on17 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N20 on17 on18 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N21 on18 on19 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N22 on19 on20 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N23 on20 on21 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N24 on21 on22 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N25 on22 on23 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N26 on23 on24 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N27 on24 on25 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N28 on25 on26 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N29 on26 on27 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N30 on27 on28 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N31 on28 on29 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N32 on29 on30 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N33 on30 on31 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N34 on31 don35 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N35 don35 don36 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N36 don36 don37 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
XR1N37 don37 don38 vss sky130_fd_pr__res_high_po w=0.69 l=5.85
.ends array
