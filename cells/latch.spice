.subckt latch inp inn clk pd q vdda vss

* STRONGARM
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ for 250 ps at ss_hot with about 10 fF of clock load; one finger each side of the centre line
XMinp xa inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 um2, about 6 mV of offset
XMinn xb inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 um2, about 6 mV of offset
XMna outa outb xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the regeneration near mid-rail
XMnb outb outa xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the regeneration near mid-rail
XMpa outa outb vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ small, the PMOS pair only joins below VDDA - Vt
XMpb outb outa vdda vdda sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ small, the PMOS pair only joins below VDDA - Vt

* PRECHARGE
* xa and xb are left to charge through XMna and XMnb, which is faster than a reset to VDDA and
* leaves a memory of about 1 mV, an eighth of that referred to the array input. The reset
* pfets are twice their first size because the drawn outputs' wiring slowed the reset: with
* 0.5 um a 400 mV decision moved the next threshold by 14 mV at ss_cold, and with 1 um by
* 2.2 mV at most over the four corners.
XMra outa clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ for the drawn outputs' wiring, see above
XMrb outb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ for the drawn outputs' wiring, see above

* OUTPUT GATES
* twins, so outa and outb carry the same load whatever q holds
XMia seta outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on outa
XMja seta outa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so seta rises early; L of 0.18 to leak little while off
XMib setb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on outb
XMjb setb outb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so setb rises early; L of 0.18 to leak little while off
XMin setn seta setm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND with pdb, series pair at twice the inverter
XMim setm pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND with pdb, series pair at twice the inverter
XMjn setn seta vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the set device
XMjm setn pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds setn high in power-down, minimum
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on the pd line
XMpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the pd line; L of 0.18 to leak little while off

* OUTPUT LATCH
* setn low sets q, setb high clears it, and a weak keeper holds q while both are idle. In
* power-down pdb holds setn high and XMpn holds q low, even with the clock running.
XMsp q setn vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ overrides the keeper; L of 0.18 to leak little while off
XMcn q setb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58 $ overrides the keeper
XMpn q pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only has to beat the keeper
XMkn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMkp qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XMfn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the set and clear win easily
XMfp q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the set and clear win easily

.ends latch
