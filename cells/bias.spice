.subckt bias pd nbias reset vdda vss

* POWER-DOWN CONTROL
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the reset NAND on entry
XMpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the reset NAND on entry

* BOOST PULSE
XRdel pdb slow vss sky130_fd_pr__res_high_po w=0.35 l=140 $ about 150 kohm, so the boost lasts 10 to 20 ns
XCdel slow vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 160 fF
XMsn slowb slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on the slow edge
XMsp slowb slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit crowbar on the slow edge
XMdn pddb slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMdp pddb slowb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMon1 boost pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR of pd and delayed pdb
XMon2 boost pddb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR of pd and delayed pdb
XMop1 norm pd vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pull-up, twice the inverter
XMop2 boost pddb norm vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ stacked pull-up, twice the inverter

* BETA MULTIPLIER
XMn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30 um2 for matching; W/L keeps the old inversion level and its corner spread
XMn2 pgate ngate rdeg vss sky130_fd_pr__nfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ K = 4
XRdeg rdeg vss vss sky130_fd_pr__res_high_po w=4 l=8.5 $ sets 40 uA per tail unit (W = 4 um) at typical; 34 um2 holds its mismatch to 0.35 %
XMp1 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=36 l=1.2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 43 um2 for matching; at L = 2 the release took about 90 ns
XMp2 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=36 l=1.2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ as XMp1

* START-UP
XMs1 pgate kick sut vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls pgate low with about twice the core current
XMs2 sut pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the kick path in power-down
XMs3 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the kick once the loop conducts
XMs4 kick pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ arms the kick in power-down
XCs kick vdda sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ lifts kick with a supply ramp

* POWER-DOWN SWITCHES
* The switches take pd three slow inverters after pdb, so that on entry the
* latch reset is up before the tails start to fall.
XMe1n pdm pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, entry delay
XMe1p pdm pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, entry delay
XMe2n pdmb pdm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, entry delay
XMe2p pdmb pdm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, entry delay
XMe3n pdlate pdmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the two switch gates
XMe3p pdlate pdmb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the two switch gates
XMq1 pgate pdmb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the loop
XMq2 ngate pdlate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the loop
XMq3 nbias pdlate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties 2 pF of tail gates in a few ns

* NBIAS OUTPUT
XMp3 nbias pgate vdda vdda sky130_fd_pr__pfet_01v8 w=72 l=1.2 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ two XMp2 units
XMn3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ four tail units in 4 um fingers, as the tails are drawn

* BOOST SLICES
XMb1 bsw ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a quarter of the core branch, L of XMn1
XMb2 bdiode boost bsw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable on the drain side, which disturbs ngate least
XMb3 bdiode bdiode vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, so its own node settles in under a ns
XMb4 nbias bdiode vdda vdda sky130_fd_pr__pfet_01v8 w=52 l=0.25 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ three output slices, trimmed for the drain voltages of the copy
XMb5 bdiode boost vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the slices off
XMn4 nbias nbias bsrc vss sky130_fd_pr__nfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ three output diodes, widened for the drop across the switch
XMn5 bsrc boost vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switched at the source, where it has full gate drive

* LATCH RESET
* The latches must not decide while the tails come up, because every preamp2
* output then sits near VDDA and a StrongARM decides from its own memory. A
* replica tail unit on nbias works against a pgate mirror of about 0.7 of its
* final current, so, after pd falls with the supplies up, reset falls once
* the tails carry about 70 % of theirs at every corner. In power-down XMr3
* holds rdet high with both mirrors off.
* pd also sets reset directly, so that on entry the latches are reset before
* XMq3 pulls the tails down.
XMr1 rdet pgate vdda vdda sky130_fd_pr__pfet_01v8 w=11.5 l=1.2 ad=3.34 as=3.34 pd=23.58 ps=23.58 $ 0.69 to 0.76 of the replica's final current over corners
XMr2 rdet nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tail unit; a half unit tracked the mirror 20 % worse over corners
XMr3 rdet pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMr4 ready rdet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, rdet moves slowly
XMr5 ready rdet vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, rdet moves slowly
XMr6 reset ready rmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND with pdb, series pair at twice the inverter
XMr8 rmid pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND with pdb, series pair at twice the inverter
XMr7 reset ready vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 31 latch pd inputs and 100 fF of wire
XMr9 reset pdb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ entry path, up within 0.2 ns of pd

* OPERATING POINT
* Source stepping fails on the converter's decks and ngspice falls back to a
* transient operating point, which stalled for over 20 minutes in a T/H deck
* with the bias starting from zero. These are the bias's running values at tt.
.nodeset v(nbias)=0.83 v(pgate)=0.28 v(ngate)=0.74 v(ready)=1.8 v(rdet)=0.09 v(reset)=0

.ends bias
