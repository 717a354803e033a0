* SECOND PREAMPLIFIER, one channel
.subckt preamp2 inp inn outp outn nbias vdda vss
XM1 outn inp s vss sky130_fd_pr__nfet_01v8 w=10 l=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 4.5 um2: same referred offset as the array after A1
XM2 outp inn s vss sky130_fd_pr__nfet_01v8 w=10 l=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT s nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two tail units, 80 uA
XRP vdda outp vss sky130_fd_pr__res_high_po w=0.69 l=12.2  $ 6 kohm: gain near 4, settles within the hold at ss_cold
XRN vdda outn vss sky130_fd_pr__res_high_po w=0.69 l=12.2
CwS s vss 2f
CwP outp vss 4f
CwN outn vss 4f
.ends preamp2
