.subckt ladder vrefh vrefl tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16
+ tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36
+ tp37 tp38 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19
+ tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37 tn38
* P STRING, vrefl up to vrefh
* 40 segments of 19.5 ohm each carry 0.8 mA, so a tap recovers from kickback in about 0.3 ns
XRP0 vrefl tp0 sky130_fd_pr__res_generic_po w=5 l=2
XRP1 tp0 tp1 sky130_fd_pr__res_generic_po w=5 l=2
XRP2 tp1 tp2 sky130_fd_pr__res_generic_po w=5 l=2
XRP3 tp2 tp3 sky130_fd_pr__res_generic_po w=5 l=2
XRP4 tp3 tp4 sky130_fd_pr__res_generic_po w=5 l=2
XRP5 tp4 tp5 sky130_fd_pr__res_generic_po w=5 l=2
XRP6 tp5 tp6 sky130_fd_pr__res_generic_po w=5 l=2
XRP7 tp6 tp7 sky130_fd_pr__res_generic_po w=5 l=2
XRP8 tp7 tp8 sky130_fd_pr__res_generic_po w=5 l=2
XRP9 tp8 tp9 sky130_fd_pr__res_generic_po w=5 l=2
XRP10 tp9 tp10 sky130_fd_pr__res_generic_po w=5 l=2
XRP11 tp10 tp11 sky130_fd_pr__res_generic_po w=5 l=2
XRP12 tp11 tp12 sky130_fd_pr__res_generic_po w=5 l=2
XRP13 tp12 tp13 sky130_fd_pr__res_generic_po w=5 l=2
XRP14 tp13 tp14 sky130_fd_pr__res_generic_po w=5 l=2
XRP15 tp14 tp15 sky130_fd_pr__res_generic_po w=5 l=2
XRP16 tp15 tp16 sky130_fd_pr__res_generic_po w=5 l=2
XRP17 tp16 tp17 sky130_fd_pr__res_generic_po w=5 l=2
XRP18 tp17 tp18 sky130_fd_pr__res_generic_po w=5 l=2
XRP19 tp18 tp19 sky130_fd_pr__res_generic_po w=5 l=2
XRP20 tp19 tp20 sky130_fd_pr__res_generic_po w=5 l=2
XRP21 tp20 tp21 sky130_fd_pr__res_generic_po w=5 l=2
XRP22 tp21 tp22 sky130_fd_pr__res_generic_po w=5 l=2
XRP23 tp22 tp23 sky130_fd_pr__res_generic_po w=5 l=2
XRP24 tp23 tp24 sky130_fd_pr__res_generic_po w=5 l=2
XRP25 tp24 tp25 sky130_fd_pr__res_generic_po w=5 l=2
XRP26 tp25 tp26 sky130_fd_pr__res_generic_po w=5 l=2
XRP27 tp26 tp27 sky130_fd_pr__res_generic_po w=5 l=2
XRP28 tp27 tp28 sky130_fd_pr__res_generic_po w=5 l=2
XRP29 tp28 tp29 sky130_fd_pr__res_generic_po w=5 l=2
XRP30 tp29 tp30 sky130_fd_pr__res_generic_po w=5 l=2
XRP31 tp30 tp31 sky130_fd_pr__res_generic_po w=5 l=2
XRP32 tp31 tp32 sky130_fd_pr__res_generic_po w=5 l=2
XRP33 tp32 tp33 sky130_fd_pr__res_generic_po w=5 l=2
XRP34 tp33 tp34 sky130_fd_pr__res_generic_po w=5 l=2
XRP35 tp34 tp35 sky130_fd_pr__res_generic_po w=5 l=2
XRP36 tp35 tp36 sky130_fd_pr__res_generic_po w=5 l=2
XRP37 tp36 tp37 sky130_fd_pr__res_generic_po w=5 l=2
XRP38 tp37 tp38 sky130_fd_pr__res_generic_po w=5 l=2
XRP39 tp38 vrefh sky130_fd_pr__res_generic_po w=5 l=2

* N STRING, vrefh down to vrefl
XRN0 vrefh tn0 sky130_fd_pr__res_generic_po w=5 l=2
XRN1 tn0 tn1 sky130_fd_pr__res_generic_po w=5 l=2
XRN2 tn1 tn2 sky130_fd_pr__res_generic_po w=5 l=2
XRN3 tn2 tn3 sky130_fd_pr__res_generic_po w=5 l=2
XRN4 tn3 tn4 sky130_fd_pr__res_generic_po w=5 l=2
XRN5 tn4 tn5 sky130_fd_pr__res_generic_po w=5 l=2
XRN6 tn5 tn6 sky130_fd_pr__res_generic_po w=5 l=2
XRN7 tn6 tn7 sky130_fd_pr__res_generic_po w=5 l=2
XRN8 tn7 tn8 sky130_fd_pr__res_generic_po w=5 l=2
XRN9 tn8 tn9 sky130_fd_pr__res_generic_po w=5 l=2
XRN10 tn9 tn10 sky130_fd_pr__res_generic_po w=5 l=2
XRN11 tn10 tn11 sky130_fd_pr__res_generic_po w=5 l=2
XRN12 tn11 tn12 sky130_fd_pr__res_generic_po w=5 l=2
XRN13 tn12 tn13 sky130_fd_pr__res_generic_po w=5 l=2
XRN14 tn13 tn14 sky130_fd_pr__res_generic_po w=5 l=2
XRN15 tn14 tn15 sky130_fd_pr__res_generic_po w=5 l=2
XRN16 tn15 tn16 sky130_fd_pr__res_generic_po w=5 l=2
XRN17 tn16 tn17 sky130_fd_pr__res_generic_po w=5 l=2
XRN18 tn17 tn18 sky130_fd_pr__res_generic_po w=5 l=2
XRN19 tn18 tn19 sky130_fd_pr__res_generic_po w=5 l=2
XRN20 tn19 tn20 sky130_fd_pr__res_generic_po w=5 l=2
XRN21 tn20 tn21 sky130_fd_pr__res_generic_po w=5 l=2
XRN22 tn21 tn22 sky130_fd_pr__res_generic_po w=5 l=2
XRN23 tn22 tn23 sky130_fd_pr__res_generic_po w=5 l=2
XRN24 tn23 tn24 sky130_fd_pr__res_generic_po w=5 l=2
XRN25 tn24 tn25 sky130_fd_pr__res_generic_po w=5 l=2
XRN26 tn25 tn26 sky130_fd_pr__res_generic_po w=5 l=2
XRN27 tn26 tn27 sky130_fd_pr__res_generic_po w=5 l=2
XRN28 tn27 tn28 sky130_fd_pr__res_generic_po w=5 l=2
XRN29 tn28 tn29 sky130_fd_pr__res_generic_po w=5 l=2
XRN30 tn29 tn30 sky130_fd_pr__res_generic_po w=5 l=2
XRN31 tn30 tn31 sky130_fd_pr__res_generic_po w=5 l=2
XRN32 tn31 tn32 sky130_fd_pr__res_generic_po w=5 l=2
XRN33 tn32 tn33 sky130_fd_pr__res_generic_po w=5 l=2
XRN34 tn33 tn34 sky130_fd_pr__res_generic_po w=5 l=2
XRN35 tn34 tn35 sky130_fd_pr__res_generic_po w=5 l=2
XRN36 tn35 tn36 sky130_fd_pr__res_generic_po w=5 l=2
XRN37 tn36 tn37 sky130_fd_pr__res_generic_po w=5 l=2
XRN38 tn37 tn38 sky130_fd_pr__res_generic_po w=5 l=2
XRN39 tn38 vrefl sky130_fd_pr__res_generic_po w=5 l=2

* TAP WIRING
CwP0 tp0 0 4f
CwP1 tp1 0 4f
CwP2 tp2 0 4f
CwP3 tp3 0 4f
CwP4 tp4 0 4f
CwP5 tp5 0 4f
CwP6 tp6 0 4f
CwP7 tp7 0 4f
CwP8 tp8 0 4f
CwP9 tp9 0 4f
CwP10 tp10 0 4f
CwP11 tp11 0 4f
CwP12 tp12 0 4f
CwP13 tp13 0 4f
CwP14 tp14 0 4f
CwP15 tp15 0 4f
CwP16 tp16 0 4f
CwP17 tp17 0 4f
CwP18 tp18 0 4f
CwP19 tp19 0 4f
CwP20 tp20 0 4f
CwP21 tp21 0 4f
CwP22 tp22 0 4f
CwP23 tp23 0 4f
CwP24 tp24 0 4f
CwP25 tp25 0 4f
CwP26 tp26 0 4f
CwP27 tp27 0 4f
CwP28 tp28 0 4f
CwP29 tp29 0 4f
CwP30 tp30 0 4f
CwP31 tp31 0 4f
CwP32 tp32 0 4f
CwP33 tp33 0 4f
CwP34 tp34 0 4f
CwP35 tp35 0 4f
CwP36 tp36 0 4f
CwP37 tp37 0 4f
CwP38 tp38 0 4f
CwN0 tn0 0 4f
CwN1 tn1 0 4f
CwN2 tn2 0 4f
CwN3 tn3 0 4f
CwN4 tn4 0 4f
CwN5 tn5 0 4f
CwN6 tn6 0 4f
CwN7 tn7 0 4f
CwN8 tn8 0 4f
CwN9 tn9 0 4f
CwN10 tn10 0 4f
CwN11 tn11 0 4f
CwN12 tn12 0 4f
CwN13 tn13 0 4f
CwN14 tn14 0 4f
CwN15 tn15 0 4f
CwN16 tn16 0 4f
CwN17 tn17 0 4f
CwN18 tn18 0 4f
CwN19 tn19 0 4f
CwN20 tn20 0 4f
CwN21 tn21 0 4f
CwN22 tn22 0 4f
CwN23 tn23 0 4f
CwN24 tn24 0 4f
CwN25 tn25 0 4f
CwN26 tn26 0 4f
CwN27 tn27 0 4f
CwN28 tn28 0 4f
CwN29 tn29 0 4f
CwN30 tn30 0 4f
CwN31 tn31 0 4f
CwN32 tn32 0 4f
CwN33 tn33 0 4f
CwN34 tn34 0 4f
CwN35 tn35 0 4f
CwN36 tn36 0 4f
CwN37 tn37 0 4f
CwN38 tn38 0 4f
.ends ladder
