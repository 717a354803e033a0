.subckt clockgen clk phi1 phi1e clk_latch clk_dig vdda vss

* TRACK PHASES
* phi1e falls two gates after clk and sets the sampling instant. phi1 rises
* with it but falls two inverters later. Both rise only once phi2 is low.
xna clk hb na vdda vss clockgen_nand2 wn=4 wp=4 $ fast path from the clk pin
xp1e na phi1e vdda vss clockgen_inv wn=4 wp=8 $ tha driver input plus wire
xda1 na nad1 vdda vss clockgen_inv wn=1 wp=2 $ phi1 fall delay
xda2 nad1 nad2 vdda vss clockgen_inv wn=2 wp=4 $ drives the nand input
xnb na nad2 phi1 vdda vss clockgen_nand2 wn=4 wp=4 $ phi1 = na low or nad2 low

* HOLD PHASE
* phi2 stays inside the block. It rises only once phi1 is low and falls after
* a four-inverter delay line.
xq1 phi1 p1b vdda vss clockgen_inv wn=2 wp=4 $ drives the nand input
xck1 clk ckb vdda vss clockgen_inv wn=2 wp=4 $ feeds the delay line and clk_dig
xck2 ckb ckd1 vdda vss clockgen_inv wn=1 wp=2 $ minimum, hold extension
xck3 ckd1 ckd2 vdda vss clockgen_inv wn=1 wp=2 $ minimum, hold extension
xck4 ckd2 ckd3 vdda vss clockgen_inv wn=1 wp=2 $ minimum, hold extension
xck5 ckd3 ckbd vdda vss clockgen_inv wn=1 wp=2 $ minimum, hold extension
xnc ckbd p1b nc vdda vss clockgen_nand2 wn=4 wp=4 $ fanout 3
xp2 nc phi2 vdda vss clockgen_inv wn=4 wp=8 $ drives xhb only
xhb phi2 hb vdda vss clockgen_inv wn=1 wp=2 $ phi1e waits for phi2 low

* LATCH CLOCK
* clk_latch rises four small inverters after clk, so the array and the second
* preamp settle longer before the latch decides (bow at ss_hot, R21), yet 17
* to 52 ps before phi1e rises and the T/H leaves hold. It falls with clk, so
* the latch reset still starts at the sampling edge.
xl0a clk cl0a vdda vss clockgen_inv wn=1 wp=2 $ minimum, rise delay
xl0b cl0a cl0b vdda vss clockgen_inv wn=1 wp=2 $ minimum, rise delay
xl0c cl0b cl0c vdda vss clockgen_inv wn=1 wp=2 $ minimum, rise delay
xl0d cl0c cl0d vdda vss clockgen_inv wn=1 wp=2 $ minimum, rise delay
xl1 clk cl0d cl1 vdda vss clockgen_nand2 wn=12 wp=12 $ stacked nfets at twice the inverter's 6, fanout 5
xl2 cl1 clk_latch vdda vss clockgen_inv wn=30 wp=60 $ 0.6 pF of latch clock inputs

* ENCODER CLOCK
xg1 ckb gd1 vdda vss clockgen_inv wn=1 wp=2 $ minimum
xg2 gd1 clk_dig vdda vss clockgen_inv wn=2 wp=4 $ one level shifter input
.ends clockgen

.subckt clockgen_inv a y vdda vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_inv

.subckt clockgen_nand2 a b y vdda vss wn=2 wp=2
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clockgen_nand2
