array_dc: slow input ramp of the averaging array alone, thresholds and mid-scale gain
.param vdd=1.8 vddd=1.8

* SUPPLY AND BIAS
* The diode copies a tail as drawn, two fingers of 4 um, so every drawn tail carries
* 80 uA. A single 8 um diode would give them about 7 % less.
Vdda vdda 0 {vdd}
Ibias vdda nbias 80u
XMbias1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HELD INPUT
* A slow ramp in place of a DC sweep, which needed gmin stepping at every point.
* At 0.55 V/us the outputs lag the input by about 0.1 mV.
.param ramp_start=-0.55 ramp_stop=0.55 ramp_time=2u
Vid vid 0 PWL(0 {ramp_start} {ramp_time} {ramp_stop})
Vcm cm 0 1.25
Ehp vhp cm vid 0 0.5
Ehn vhn cm vid 0 -0.5

* LADDER TAPS
* Ideal taps 15.625 mV apart, p taps rising and n taps falling, as the ladder gives them
Vtp0 tp0 0 {1.25+(0-19)*15.625m}
Vtp1 tp1 0 {1.25+(1-19)*15.625m}
Vtp2 tp2 0 {1.25+(2-19)*15.625m}
Vtp3 tp3 0 {1.25+(3-19)*15.625m}
Vtp4 tp4 0 {1.25+(4-19)*15.625m}
Vtp5 tp5 0 {1.25+(5-19)*15.625m}
Vtp6 tp6 0 {1.25+(6-19)*15.625m}
Vtp7 tp7 0 {1.25+(7-19)*15.625m}
Vtp8 tp8 0 {1.25+(8-19)*15.625m}
Vtp9 tp9 0 {1.25+(9-19)*15.625m}
Vtp10 tp10 0 {1.25+(10-19)*15.625m}
Vtp11 tp11 0 {1.25+(11-19)*15.625m}
Vtp12 tp12 0 {1.25+(12-19)*15.625m}
Vtp13 tp13 0 {1.25+(13-19)*15.625m}
Vtp14 tp14 0 {1.25+(14-19)*15.625m}
Vtp15 tp15 0 {1.25+(15-19)*15.625m}
Vtp16 tp16 0 {1.25+(16-19)*15.625m}
Vtp17 tp17 0 {1.25+(17-19)*15.625m}
Vtp18 tp18 0 {1.25+(18-19)*15.625m}
Vtp19 tp19 0 {1.25+(19-19)*15.625m}
Vtp20 tp20 0 {1.25+(20-19)*15.625m}
Vtp21 tp21 0 {1.25+(21-19)*15.625m}
Vtp22 tp22 0 {1.25+(22-19)*15.625m}
Vtp23 tp23 0 {1.25+(23-19)*15.625m}
Vtp24 tp24 0 {1.25+(24-19)*15.625m}
Vtp25 tp25 0 {1.25+(25-19)*15.625m}
Vtp26 tp26 0 {1.25+(26-19)*15.625m}
Vtp27 tp27 0 {1.25+(27-19)*15.625m}
Vtp28 tp28 0 {1.25+(28-19)*15.625m}
Vtp29 tp29 0 {1.25+(29-19)*15.625m}
Vtp30 tp30 0 {1.25+(30-19)*15.625m}
Vtp31 tp31 0 {1.25+(31-19)*15.625m}
Vtp32 tp32 0 {1.25+(32-19)*15.625m}
Vtp33 tp33 0 {1.25+(33-19)*15.625m}
Vtp34 tp34 0 {1.25+(34-19)*15.625m}
Vtp35 tp35 0 {1.25+(35-19)*15.625m}
Vtp36 tp36 0 {1.25+(36-19)*15.625m}
Vtp37 tp37 0 {1.25+(37-19)*15.625m}
Vtp38 tp38 0 {1.25+(38-19)*15.625m}
Vtn0 tn0 0 {1.25-(0-19)*15.625m}
Vtn1 tn1 0 {1.25-(1-19)*15.625m}
Vtn2 tn2 0 {1.25-(2-19)*15.625m}
Vtn3 tn3 0 {1.25-(3-19)*15.625m}
Vtn4 tn4 0 {1.25-(4-19)*15.625m}
Vtn5 tn5 0 {1.25-(5-19)*15.625m}
Vtn6 tn6 0 {1.25-(6-19)*15.625m}
Vtn7 tn7 0 {1.25-(7-19)*15.625m}
Vtn8 tn8 0 {1.25-(8-19)*15.625m}
Vtn9 tn9 0 {1.25-(9-19)*15.625m}
Vtn10 tn10 0 {1.25-(10-19)*15.625m}
Vtn11 tn11 0 {1.25-(11-19)*15.625m}
Vtn12 tn12 0 {1.25-(12-19)*15.625m}
Vtn13 tn13 0 {1.25-(13-19)*15.625m}
Vtn14 tn14 0 {1.25-(14-19)*15.625m}
Vtn15 tn15 0 {1.25-(15-19)*15.625m}
Vtn16 tn16 0 {1.25-(16-19)*15.625m}
Vtn17 tn17 0 {1.25-(17-19)*15.625m}
Vtn18 tn18 0 {1.25-(18-19)*15.625m}
Vtn19 tn19 0 {1.25-(19-19)*15.625m}
Vtn20 tn20 0 {1.25-(20-19)*15.625m}
Vtn21 tn21 0 {1.25-(21-19)*15.625m}
Vtn22 tn22 0 {1.25-(22-19)*15.625m}
Vtn23 tn23 0 {1.25-(23-19)*15.625m}
Vtn24 tn24 0 {1.25-(24-19)*15.625m}
Vtn25 tn25 0 {1.25-(25-19)*15.625m}
Vtn26 tn26 0 {1.25-(26-19)*15.625m}
Vtn27 tn27 0 {1.25-(27-19)*15.625m}
Vtn28 tn28 0 {1.25-(28-19)*15.625m}
Vtn29 tn29 0 {1.25-(29-19)*15.625m}
Vtn30 tn30 0 {1.25-(30-19)*15.625m}
Vtn31 tn31 0 {1.25-(31-19)*15.625m}
Vtn32 tn32 0 {1.25-(32-19)*15.625m}
Vtn33 tn33 0 {1.25-(33-19)*15.625m}
Vtn34 tn34 0 {1.25-(34-19)*15.625m}
Vtn35 tn35 0 {1.25-(35-19)*15.625m}
Vtn36 tn36 0 {1.25-(36-19)*15.625m}
Vtn37 tn37 0 {1.25-(37-19)*15.625m}
Vtn38 tn38 0 {1.25-(38-19)*15.625m}

* ARRAY
Xarray vhp vhn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18
+ tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36 tp37
+ tp38 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19
+ tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37 tn38 op1
+ op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 op16 op17 op18 op19 op20 op21 op22
+ op23 op24 op25 op26 op27 op28 op29 op30 op31 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12
+ on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31
+ nbias vdda 0 array

.control
set num_threads=1
save v(vid) all
tran 1n 2u 0 2n
let last = length(time) - 1
let ramp_rate = (v(vid)[last] - v(vid)[0])/time[last]

* THRESHOLDS
* Channel k crosses at (k-16) LSB of 31.25 mV. Each crossing has its own name,
* so a failed measure leaves no stale value behind.
let edge_error_lsb = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran t$k when v(op$k)=v(on$k)
  let crossing = t$k
  meas tran zc$k find v(vid) at=$&crossing
  let deviation = abs(zc$k - ($k - 16)*31.25m)/31.25m
  if deviation > edge_error_lsb
    let edge_error_lsb = deviation
  end
end
let threshold16_mv = zc16*1e3
print threshold16_mv
print edge_error_lsb

* GAIN AT THE MIDDLE AND AT BOTH ENDS
* Output difference 10 ns either side of each crossing, 5.5 mV of input apart
foreach k 1 16 31
  let before = t$k - 10n
  let after = t$k + 10n
  meas tran p_before$k find v(op$k) at=$&before
  meas tran n_before$k find v(on$k) at=$&before
  meas tran p_after$k find v(op$k) at=$&after
  meas tran n_after$k find v(on$k) at=$&after
  let gain$k = (p_after$k - n_after$k - p_before$k + n_before$k)/(20n*ramp_rate)
end
let a1 = gain16
let a1_first = gain1
let a1_last = gain31
print a1 a1_first a1_last
rusage totaltime
.endc
.end
