.subckt tha vinp vinn vcm phi1 phi1e phi2 vhp vhn vdda vss

* TRACK DRIVERS
* ckb is three gates from phi1 as gb is from phi1e, so the input switches
* open after the bottom plates by the clockgen lead at every corner.
xa1 phi1 pa vdda vss tha_inv wn=1 wp=2 $ light load on clockgen
xa2 pa pb vdda vss tha_inv wn=2 wp=4 $ taper
xa3 pb ckb vdda vss tha_inv wn=4 wp=8 $ two switch-off stacks and xa4
xa4 ckb ck vdda vss tha_inv wn=4 wp=8 $ two bootstrap gate pairs
xa5 ck cka vdda vss tha_inv wn=1 wp=2 $ minimum, release delay
xa6 cka ckc vdda vss tha_inv wn=2 wp=4 $ two compensation capacitors
xa7 ckc ckd vdda vss tha_inv wn=2 wp=4 $ two bootstrap reset switches

* BOTTOM-PLATE DRIVER
xc1 phi1e c1 vdda vss tha_inv wn=2 wp=4 $ light load on clockgen
xc2 c1 c2 vdda vss tha_inv wn=6 wp=12 $ fanout 4
xc3 c2 gb vdda vss tha_inv wn=24 wp=48 $ 0.45 pF of pfet gate, sharp sampling edge

* HOLD DRIVERS
xd1 phi2 d1 vdda vss tha_inv wn=2 wp=4 $ light load on clockgen
xd2 d1 g2n vdda vss tha_inv wn=8 wp=16 $ 0.15 pF of nfet gate
xd3 phi2 d2 vdda vss tha_inv wn=1 wp=2 $ light load on clockgen
xd4 d2 d3 vdda vss tha_inv wn=2 wp=4 $ taper
xd5 d3 g2p vdda vss tha_inv wn=4 wp=8 $ 60 fF of pfet gate

* INPUT SWITCHES
xsp vinp tp ck ckb ckd vdda vss tha_boot
xsn vinn tn ck ckb ckd vdda vss tha_boot

* SWITCH CHARGE COMPENSATION
* Charge left on the floating top plates moves the held common mode by q/Cp.
* The input switches leave a fixed negative charge and the hold switch, which
* is mostly nfet so that it tracks them over corners, more than cancels it.
* ckc falls after the input switches open and takes the 40 fC surplus back
* out of each top plate.
xkp ckc tp sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ 22 fF
xkn ckc tn sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35 $ 22 fF

* SAMPLING CAPACITORS
* The outputs cross: vinp's capacitor drives vhn.
xcp tp vhn sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3.0 pF, gain 0.70 into 1.1 pF
xcn tn vhp sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3.0 pF, gain 0.70 into 1.1 pF

* BOTTOM-PLATE SWITCHES
* A short between the bottom plates carries the differential track current,
* so the two switches to vcm only set the common mode. The wells sit at vcm,
* which removes the body effect and is never more than 0.25 V off the plates.
xbs vhn gb vhp vcm sky130_fd_pr__pfet_01v8 w=100 m=2 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ about 45 ohm at ss_cold
xbp vhn gb vcm vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ common mode only
xbn vhp gb vcm vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ common mode only

* HOLD SWITCH
* Wells stay on the rails: the two top plates are up to 0.7 V apart in track
* and a well tied to either one forward-biases a junction there.
xhn tp g2n tn vss sky130_fd_pr__nfet_01v8_lvt w=45 m=2 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ tops equalise with 0.17 ns at ss_cold
xhp tp g2p tn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ small, its charge varies most over corners

* WIRE LOADS
cwtp tp vss 60f $ capacitor bottom plate to substrate and route
cwtn tn vss 60f $ capacitor bottom plate to substrate and route
cwhp vhp vss 20f $ route to the array
cwhn vhn vss 20f $ route to the array
.ends tha

* BOOTSTRAPPED INPUT SWITCH
* In track the gate of xs sits 0.8 VDDA above the input, so its resistance
* and channel charge do not change with the input. Its p-well is tied to the
* input in a deep n-well, which removes the body effect as well.
.subckt tha_boot in out ck ckb ckd vdda vss
xs in g out in sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 16 ohm at ss_cold
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, four times the gate node

* bot is held at ground until ckd falls, three gates after ck rises, so that
* xg lifts the gate first. Released together with ck, bot is pulled below
* ground and the switch takes most of the track to turn on.
xr1 bot ckd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets bot in hold
xr2 top g vdda top sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ recharges top within the hold
xg g x top top sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lifts the gate in 0.2 ns
xx1 x ck vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
xx2 x ck bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the xg gate down fast
xi bot g in vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ charges 0.65 pF to the input in 0.3 ns
xo1 g vdda off vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps xo2 below VDDA
xo2 off ckb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ opens the switch in 0.1 ns
cwg g vss 10f $ route
.ends tha_boot

.subckt tha_inv a y vdda vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tha_inv
