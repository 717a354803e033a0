ladder_kick: recovery of a middle tap from the charge that a preamplifier input kicks into it
.param vdd=1.8

* REFERENCES
* Off-chip buffers with their bond wires, 2 ohm each, and no on-chip decoupling
Vh vh 0 1.5625
Vl vl 0 0.9375
Rh vh vrefh 2
Rl vl vrefl 2
Vdda vdda 0 {vdd}

* LADDER
Xladder vrefh vrefl tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17
+ tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36
+ tp37 tp38 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18
+ tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37
+ tn38 ladder

* TAP LOADS
* Each tap drives the tap side of one array input pair, W = 15 um and L = 0.65 um
* with an 80 uA tail, against the held input at mid-scale. The pair of unit 19
* is balanced, so both kicked taps see their own device at its threshold.
Vcm cm 0 1.25
Rhp cm vhp 20
Rhn cm vhn 20
Chp vhp 0 2.5p
Chn vhn 0 2.5p
XMa0in vdda vhp sa0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa0tap vdda tp0 sa0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia0 sa0 0 80u
XMb0in vdda vhn sb0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb0tap vdda tn0 sb0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib0 sb0 0 80u
XMa1in vdda vhp sa1 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa1tap vdda tp1 sa1 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia1 sa1 0 80u
XMb1in vdda vhn sb1 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb1tap vdda tn1 sb1 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib1 sb1 0 80u
XMa2in vdda vhp sa2 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa2tap vdda tp2 sa2 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia2 sa2 0 80u
XMb2in vdda vhn sb2 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb2tap vdda tn2 sb2 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib2 sb2 0 80u
XMa3in vdda vhp sa3 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa3tap vdda tp3 sa3 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia3 sa3 0 80u
XMb3in vdda vhn sb3 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb3tap vdda tn3 sb3 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib3 sb3 0 80u
XMa4in vdda vhp sa4 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa4tap vdda tp4 sa4 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia4 sa4 0 80u
XMb4in vdda vhn sb4 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb4tap vdda tn4 sb4 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib4 sb4 0 80u
XMa5in vdda vhp sa5 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa5tap vdda tp5 sa5 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia5 sa5 0 80u
XMb5in vdda vhn sb5 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb5tap vdda tn5 sb5 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib5 sb5 0 80u
XMa6in vdda vhp sa6 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa6tap vdda tp6 sa6 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia6 sa6 0 80u
XMb6in vdda vhn sb6 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb6tap vdda tn6 sb6 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib6 sb6 0 80u
XMa7in vdda vhp sa7 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa7tap vdda tp7 sa7 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia7 sa7 0 80u
XMb7in vdda vhn sb7 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb7tap vdda tn7 sb7 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib7 sb7 0 80u
XMa8in vdda vhp sa8 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa8tap vdda tp8 sa8 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia8 sa8 0 80u
XMb8in vdda vhn sb8 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb8tap vdda tn8 sb8 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib8 sb8 0 80u
XMa9in vdda vhp sa9 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa9tap vdda tp9 sa9 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia9 sa9 0 80u
XMb9in vdda vhn sb9 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb9tap vdda tn9 sb9 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib9 sb9 0 80u
XMa10in vdda vhp sa10 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa10tap vdda tp10 sa10 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia10 sa10 0 80u
XMb10in vdda vhn sb10 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb10tap vdda tn10 sb10 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib10 sb10 0 80u
XMa11in vdda vhp sa11 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa11tap vdda tp11 sa11 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia11 sa11 0 80u
XMb11in vdda vhn sb11 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb11tap vdda tn11 sb11 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib11 sb11 0 80u
XMa12in vdda vhp sa12 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa12tap vdda tp12 sa12 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia12 sa12 0 80u
XMb12in vdda vhn sb12 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb12tap vdda tn12 sb12 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib12 sb12 0 80u
XMa13in vdda vhp sa13 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa13tap vdda tp13 sa13 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia13 sa13 0 80u
XMb13in vdda vhn sb13 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb13tap vdda tn13 sb13 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib13 sb13 0 80u
XMa14in vdda vhp sa14 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa14tap vdda tp14 sa14 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia14 sa14 0 80u
XMb14in vdda vhn sb14 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb14tap vdda tn14 sb14 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib14 sb14 0 80u
XMa15in vdda vhp sa15 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa15tap vdda tp15 sa15 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia15 sa15 0 80u
XMb15in vdda vhn sb15 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb15tap vdda tn15 sb15 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib15 sb15 0 80u
XMa16in vdda vhp sa16 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa16tap vdda tp16 sa16 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia16 sa16 0 80u
XMb16in vdda vhn sb16 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb16tap vdda tn16 sb16 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib16 sb16 0 80u
XMa17in vdda vhp sa17 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa17tap vdda tp17 sa17 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia17 sa17 0 80u
XMb17in vdda vhn sb17 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb17tap vdda tn17 sb17 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib17 sb17 0 80u
XMa18in vdda vhp sa18 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa18tap vdda tp18 sa18 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia18 sa18 0 80u
XMb18in vdda vhn sb18 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb18tap vdda tn18 sb18 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib18 sb18 0 80u
XMa19in vdda vhp sa19 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa19tap vdda tp19 sa19 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia19 sa19 0 80u
XMb19in vdda vhn sb19 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb19tap vdda tn19 sb19 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib19 sb19 0 80u
XMa20in vdda vhp sa20 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa20tap vdda tp20 sa20 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia20 sa20 0 80u
XMb20in vdda vhn sb20 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb20tap vdda tn20 sb20 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib20 sb20 0 80u
XMa21in vdda vhp sa21 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa21tap vdda tp21 sa21 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia21 sa21 0 80u
XMb21in vdda vhn sb21 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb21tap vdda tn21 sb21 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib21 sb21 0 80u
XMa22in vdda vhp sa22 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa22tap vdda tp22 sa22 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia22 sa22 0 80u
XMb22in vdda vhn sb22 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb22tap vdda tn22 sb22 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib22 sb22 0 80u
XMa23in vdda vhp sa23 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa23tap vdda tp23 sa23 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia23 sa23 0 80u
XMb23in vdda vhn sb23 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb23tap vdda tn23 sb23 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib23 sb23 0 80u
XMa24in vdda vhp sa24 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa24tap vdda tp24 sa24 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia24 sa24 0 80u
XMb24in vdda vhn sb24 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb24tap vdda tn24 sb24 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib24 sb24 0 80u
XMa25in vdda vhp sa25 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa25tap vdda tp25 sa25 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia25 sa25 0 80u
XMb25in vdda vhn sb25 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb25tap vdda tn25 sb25 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib25 sb25 0 80u
XMa26in vdda vhp sa26 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa26tap vdda tp26 sa26 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia26 sa26 0 80u
XMb26in vdda vhn sb26 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb26tap vdda tn26 sb26 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib26 sb26 0 80u
XMa27in vdda vhp sa27 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa27tap vdda tp27 sa27 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia27 sa27 0 80u
XMb27in vdda vhn sb27 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb27tap vdda tn27 sb27 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib27 sb27 0 80u
XMa28in vdda vhp sa28 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa28tap vdda tp28 sa28 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia28 sa28 0 80u
XMb28in vdda vhn sb28 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb28tap vdda tn28 sb28 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib28 sb28 0 80u
XMa29in vdda vhp sa29 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa29tap vdda tp29 sa29 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia29 sa29 0 80u
XMb29in vdda vhn sb29 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb29tap vdda tn29 sb29 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib29 sb29 0 80u
XMa30in vdda vhp sa30 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa30tap vdda tp30 sa30 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia30 sa30 0 80u
XMb30in vdda vhn sb30 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb30tap vdda tn30 sb30 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib30 sb30 0 80u
XMa31in vdda vhp sa31 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa31tap vdda tp31 sa31 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia31 sa31 0 80u
XMb31in vdda vhn sb31 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb31tap vdda tn31 sb31 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib31 sb31 0 80u
XMa32in vdda vhp sa32 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa32tap vdda tp32 sa32 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia32 sa32 0 80u
XMb32in vdda vhn sb32 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb32tap vdda tn32 sb32 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib32 sb32 0 80u
XMa33in vdda vhp sa33 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa33tap vdda tp33 sa33 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia33 sa33 0 80u
XMb33in vdda vhn sb33 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb33tap vdda tn33 sb33 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib33 sb33 0 80u
XMa34in vdda vhp sa34 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa34tap vdda tp34 sa34 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia34 sa34 0 80u
XMb34in vdda vhn sb34 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb34tap vdda tn34 sb34 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib34 sb34 0 80u
XMa35in vdda vhp sa35 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa35tap vdda tp35 sa35 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia35 sa35 0 80u
XMb35in vdda vhn sb35 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb35tap vdda tn35 sb35 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib35 sb35 0 80u
XMa36in vdda vhp sa36 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa36tap vdda tp36 sa36 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia36 sa36 0 80u
XMb36in vdda vhn sb36 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb36tap vdda tn36 sb36 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib36 sb36 0 80u
XMa37in vdda vhp sa37 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa37tap vdda tp37 sa37 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia37 sa37 0 80u
XMb37in vdda vhn sb37 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb37tap vdda tn37 sb37 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib37 sb37 0 80u
XMa38in vdda vhp sa38 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMa38tap vdda tp38 sa38 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ia38 sa38 0 80u
XMb38in vdda vhn sb38 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMb38tap vdda tn38 sb38 0 sky130_fd_pr__nfet_01v8 w=15 l=0.65 ad=4.35 as=4.35 pd=30.58 ps=30.58
Ib38 sb38 0 80u

* RESISTOR BODIES
* Magic extracts no capacitance under the resistor layer, so each tap gets half
* of the two bodies beside it: 290 um2 of poly over field at 0.106 fF/um2 and
* 21.7 um of edge at 0.055 fF/um, 32 fF a body.
Cbody_tp0 tp0 0 32f
Cbody_tp1 tp1 0 32f
Cbody_tp2 tp2 0 32f
Cbody_tp3 tp3 0 32f
Cbody_tp4 tp4 0 32f
Cbody_tp5 tp5 0 32f
Cbody_tp6 tp6 0 32f
Cbody_tp7 tp7 0 32f
Cbody_tp8 tp8 0 32f
Cbody_tp9 tp9 0 32f
Cbody_tp10 tp10 0 32f
Cbody_tp11 tp11 0 32f
Cbody_tp12 tp12 0 32f
Cbody_tp13 tp13 0 32f
Cbody_tp14 tp14 0 32f
Cbody_tp15 tp15 0 32f
Cbody_tp16 tp16 0 32f
Cbody_tp17 tp17 0 32f
Cbody_tp18 tp18 0 32f
Cbody_tp19 tp19 0 32f
Cbody_tp20 tp20 0 32f
Cbody_tp21 tp21 0 32f
Cbody_tp22 tp22 0 32f
Cbody_tp23 tp23 0 32f
Cbody_tp24 tp24 0 32f
Cbody_tp25 tp25 0 32f
Cbody_tp26 tp26 0 32f
Cbody_tp27 tp27 0 32f
Cbody_tp28 tp28 0 32f
Cbody_tp29 tp29 0 32f
Cbody_tp30 tp30 0 32f
Cbody_tp31 tp31 0 32f
Cbody_tp32 tp32 0 32f
Cbody_tp33 tp33 0 32f
Cbody_tp34 tp34 0 32f
Cbody_tp35 tp35 0 32f
Cbody_tp36 tp36 0 32f
Cbody_tp37 tp37 0 32f
Cbody_tp38 tp38 0 32f
Cbody_tn0 tn0 0 32f
Cbody_tn1 tn1 0 32f
Cbody_tn2 tn2 0 32f
Cbody_tn3 tn3 0 32f
Cbody_tn4 tn4 0 32f
Cbody_tn5 tn5 0 32f
Cbody_tn6 tn6 0 32f
Cbody_tn7 tn7 0 32f
Cbody_tn8 tn8 0 32f
Cbody_tn9 tn9 0 32f
Cbody_tn10 tn10 0 32f
Cbody_tn11 tn11 0 32f
Cbody_tn12 tn12 0 32f
Cbody_tn13 tn13 0 32f
Cbody_tn14 tn14 0 32f
Cbody_tn15 tn15 0 32f
Cbody_tn16 tn16 0 32f
Cbody_tn17 tn17 0 32f
Cbody_tn18 tn18 0 32f
Cbody_tn19 tn19 0 32f
Cbody_tn20 tn20 0 32f
Cbody_tn21 tn21 0 32f
Cbody_tn22 tn22 0 32f
Cbody_tn23 tn23 0 32f
Cbody_tn24 tn24 0 32f
Cbody_tn25 tn25 0 32f
Cbody_tn26 tn26 0 32f
Cbody_tn27 tn27 0 32f
Cbody_tn28 tn28 0 32f
Cbody_tn29 tn29 0 32f
Cbody_tn30 tn30 0 32f
Cbody_tn31 tn31 0 32f
Cbody_tn32 tn32 0 32f
Cbody_tn33 tn33 0 32f
Cbody_tn34 tn34 0 32f
Cbody_tn35 tn35 0 32f
Cbody_tn36 tn36 0 32f
Cbody_tn37 tn37 0 32f
Cbody_tn38 tn38 0 32f

* KICKS
* 15 fC in 40 ps into tap 19 of each string, the middle and the highest source
* resistance: a 0.25 V step of the held input moves the common source of a pair
* by up to that much across the 60 fF gate-source capacitance of the tap device.
* The p tap is kicked at 1 ns and the n tap at 4 ns.
Ikp 0 tp19 PWL(0 0 1n 0 1.02n 0.75m 1.04n 0)
Ikn 0 tn19 PWL(0 0 4n 0 4.02n 0.75m 4.04n 0)

.control
set num_threads=1
save v(tp19) v(tn19)
tran 2p 7n 0 2p

* RECOVERY
* Time from the start of each kick until its tap stays within 0.1 LSB (3.125 mV) of its
* value before the kick, found from the last sample outside that band.
let band = 3.125m
meas tran rest_p find v(tp19) at=1n
meas tran rest_n find v(tn19) at=4n
meas tran peak_p max v(tp19) from=1n to=4n
meas tran peak_n max v(tn19) from=4n to=7n
let last_p = 1n
let last_n = 4n
let i = 0
while i < length(time)
  if time[i] > 1n
    if time[i] < 4n
      if abs(v(tp19)[i] - rest_p) > band
        let last_p = time[i]
      end
    else
      if abs(v(tn19)[i] - rest_n) > band
        let last_n = time[i]
      end
    end
  end
  let i = i + 1
end
let kick_p_mv = (peak_p - rest_p)*1e3
let kick_n_mv = (peak_n - rest_n)*1e3
let recovery_p_ns = (last_p - 1n)*1e9
let recovery_n_ns = (last_n - 4n)*1e9
let recovery_ns = recovery_p_ns
if recovery_n_ns > recovery_ns
  let recovery_ns = recovery_n_ns
end
print kick_p_mv kick_n_mv recovery_p_ns recovery_n_ns
print recovery_ns
.endc
.end
