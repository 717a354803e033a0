* SECOND PREAMPLIFIER, one channel
.subckt preamp2 inp inn outp outn nbias vdda vss
XM1 outn inp s vss sky130_fd_pr__nfet_01v8 w=10 l=0.45 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ 4.5 um2: same referred offset as the array after A1
XM2 outp inn s vss sky130_fd_pr__nfet_01v8 w=10 l=0.45 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16
XT s nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two tail units, 80 uA
XRP vdda outp vss sky130_fd_pr__res_high_po w=0.69 l=12.2  $ 6 kohm: gain near 4, settles within the hold at ss_cold
XRN vdda outn vss sky130_fd_pr__res_high_po w=0.69 l=12.2
.ends preamp2
