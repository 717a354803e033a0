.subckt lshift in out vddin vddout vss

* INPUT INVERTER
XMin inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the slow edge, so not minimum
XMip inb in vddin vddin sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ L of 0.18, as every PMOS here, to leak little while off

* CROSS-COUPLED STAGE
XMna nega in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats XMpa with VDDIN 0.36 V below VDDOUT
XMnb posb inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats XMpb with VDDIN 0.36 V below VDDOUT
XMpa nega posb vddout vddout sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for the slow rise of nega, still beaten by XMna
XMpb posb nega vddout vddout sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, it only has to turn XMpa off

* OUTPUT INVERTER
XMon out nega vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ 150 fF of pd line in under 1 ns
XMop out nega vddout vddout sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 150 fF of pd line in under 1 ns

.ends lshift
