* SECOND PREAMPLIFIER, one channel
.subckt preamp2 inp inn outp outn nbias vdda vss
XM1 outn inp s vss sky130_fd_pr__nfet_01v8 w=10 l=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 4.5 um2: same referred offset as the array after A1
XM2 outp inn s vss sky130_fd_pr__nfet_01v8 w=10 l=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT s nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail unit, 40 uA
XRP vdda outp vss sky130_fd_pr__res_high_po w=0.69 l=24.4  $ 12 kohm for a gain near 4
XRN vdda outn vss sky130_fd_pr__res_high_po w=0.69 l=24.4
CwS s vss 2f
CwP outp vss 4f
CwN outn vss 4f
.ends preamp2
