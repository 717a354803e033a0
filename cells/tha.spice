.subckt tha vinp vinn vcm phi1 phi1e vhp vhn vdda vss

* TRACK DRIVERS
* ck is two gates from phi1, so the bootstrap starts one gate ahead of the
* switch-off stacks. ckb stays three gates from phi1 as gb is from phi1e, so
* the input switches open after the bottom plates by the clockgen lead.
xa1 phi1 pa vdda vss tha_inv wn=1 wp=2 $ light load on clockgen
xa2 pa ck vdda vss tha_inv wn=3 wp=12 $ holds ck at VDDA while bot rises
xa3 ck ckb vdda vss tha_inv wn=6 wp=12 $ two switch-off stacks and two bottom-plate resets
xa5 ckb cka vdda vss tha_inv wn=4 wp=4 $ holds cka at ground under the gate pull-up stacks

* BOTTOM-PLATE DRIVER
xc1 phi1e c1 vdda vss tha_inv wn=2 wp=4 $ light load on clockgen
xc2 c1 c2 vdda vss tha_inv wn=6 wp=12 $ fanout 4
xc3 c2 gb vdda vss tha_inv wn=24 wp=48 $ 0.45 pF of pfet gate, sharp sampling edge

* HOLD DRIVERS
* The hold switch closes with the sampling edge and stays on until the bottom
* plates are shorted, so the two capacitors lose their held difference through
* it and the next track starts from zero instead of from the previous sample.
* gb alone drives it, so no stacked gate node is left floating above VDDA in
* hold.
xd1 gb d1 vdda vss tha_inv wn=2 wp=2 $ weak pull-up, the hold switch opens 0.3 ns after the bottom plates short at ss_cold
xd2 d1 g2n vdda vss tha_inv wn=8 wp=16 $ 0.15 pF of nfet gate
xd4 d1 d3 vdda vss tha_inv wn=2 wp=4 $ taper
xd5 d3 g2p vdda vss tha_inv wn=8 wp=8 $ 60 fF of pfet gate, held at ground in hold

* INPUT SWITCHES
xsp vinp vinn tp ck ckb cka vdda vss tha_boot
xsn vinn vinp tn ck ckb cka vdda vss tha_boot

* SAMPLING CAPACITORS
* The outputs cross: vinp's capacitor drives vhn.
xcp tp vhn sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.2 pF, track settling at ss_cold
xcn tn vhp sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.2 pF, track settling at ss_cold

* BOTTOM-PLATE SWITCHES
* A short between the bottom plates carries the differential track current,
* so the two switches to vcm only set the common mode. The wells sit at vcm,
* which removes the body effect and is never more than 0.25 V off the plates.
xbs vhn gb vhp vcm sky130_fd_pr__pfet_01v8 w=100 m=3 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ about 30 ohm at ss_cold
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
* and channel charge do not change with the input. Its p-well in a deep n-well
* is tied to bot, which follows the input in track and removes the body
* effect. In hold the well sits at ground, so an input step does not couple
* into the grounded gate through the accumulated channel.
.subckt tha_boot in inb out ck ckb cka vdda vss
xs in g out bot sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 16 ohm at ss_cold
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, four times the gate node

* ENTERING HOLD
* ckb pulls the gate down and grounds bot at once, while xg stays on until
* cka falls, so the gate and top fall with bot rather than the gate alone.
xo1 g vdda off vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps xo2 below VDDA
xo2 off ckb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ opens the switch in 0.1 ns
xr1 bot ckb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as fast as the gate pull-down
xx1 m ck vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack: x rises only when both are low
xx3 x cka m vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack: x rises only when both are low
xr2 top g vdda top sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ recharges top within the hold

* ENTERING TRACK
* ck turns xg on through xx2 while ckb releases bot. xp lifts bot to the
* input at once, so bot never falls below ground as the gate charges from top
* and the high end of the range does not wait for xi.
xx2 x ck bot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the xg gate down fast
xg g x top top sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lifts the gate in 0.2 ns
xp bot ckb in vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bot to the input at the high end
xi bot g in vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ bot to the input over the range
cwg g vss 10f $ route

* HOLD FEEDTHROUGH
* An input step in hold still couples into the grounded gate through the
* overlap of xs and xi and pulls it below ground for longer than the step.
* The opposite input steps the other way, so a capacitor of the same size
* from it cancels the differential part.
xcx g inb sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF, overlap of xs and xi
.ends tha_boot

.subckt tha_inv a y vdda vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tha_inv
