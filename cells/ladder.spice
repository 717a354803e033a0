.subckt ladder vrefh vrefl tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16
+ tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36
+ tp37 tp38 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19
+ tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37 tn38
* P STRING, vrefl up to vrefh
* 40 segments of 19.5 ohm each carry 0.8 mA, so a tap recovers from kickback in about 0.3 ns
XRP0 vrefl tp0 sky130_fd_pr__res_generic_po w=26.8 l=10.83 $ 0.4 square as 5 x 2, one pitch of a poly strip so that no contact carries the current
XRP1 tp0 tp1 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP2 tp1 tp2 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP3 tp2 tp3 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP4 tp3 tp4 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP5 tp4 tp5 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP6 tp5 tp6 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP7 tp6 tp7 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP8 tp7 tp8 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP9 tp8 tp9 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP10 tp9 tp10 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP11 tp10 tp11 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP12 tp11 tp12 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP13 tp12 tp13 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP14 tp13 tp14 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP15 tp14 tp15 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP16 tp15 tp16 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP17 tp16 tp17 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP18 tp17 tp18 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP19 tp18 tp19 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP20 tp19 tp20 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP21 tp20 tp21 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP22 tp21 tp22 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP23 tp22 tp23 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP24 tp23 tp24 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP25 tp24 tp25 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP26 tp25 tp26 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP27 tp26 tp27 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP28 tp27 tp28 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP29 tp28 tp29 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP30 tp29 tp30 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP31 tp30 tp31 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP32 tp31 tp32 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP33 tp32 tp33 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP34 tp33 tp34 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP35 tp34 tp35 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP36 tp35 tp36 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP37 tp36 tp37 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP38 tp37 tp38 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRP39 tp38 vrefh sky130_fd_pr__res_generic_po w=26.8 l=10.83

* N STRING, vrefh down to vrefl
XRN0 vrefh tn0 sky130_fd_pr__res_generic_po w=26.8 l=10.83 $ drawn as the p string
XRN1 tn0 tn1 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN2 tn1 tn2 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN3 tn2 tn3 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN4 tn3 tn4 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN5 tn4 tn5 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN6 tn5 tn6 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN7 tn6 tn7 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN8 tn7 tn8 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN9 tn8 tn9 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN10 tn9 tn10 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN11 tn10 tn11 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN12 tn11 tn12 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN13 tn12 tn13 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN14 tn13 tn14 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN15 tn14 tn15 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN16 tn15 tn16 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN17 tn16 tn17 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN18 tn17 tn18 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN19 tn18 tn19 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN20 tn19 tn20 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN21 tn20 tn21 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN22 tn21 tn22 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN23 tn22 tn23 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN24 tn23 tn24 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN25 tn24 tn25 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN26 tn25 tn26 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN27 tn26 tn27 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN28 tn27 tn28 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN29 tn28 tn29 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN30 tn29 tn30 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN31 tn30 tn31 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN32 tn31 tn32 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN33 tn32 tn33 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN34 tn33 tn34 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN35 tn34 tn35 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN36 tn35 tn36 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN37 tn36 tn37 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN38 tn37 tn38 sky130_fd_pr__res_generic_po w=26.8 l=10.83
XRN39 tn38 vrefl sky130_fd_pr__res_generic_po w=26.8 l=10.83

.ends ladder
