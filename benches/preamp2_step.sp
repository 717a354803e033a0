preamp2_step: gain and settling of the second preamplifier, loaded by a latch
.param vdd=1.8 lsb=31.25m small=5m
.include $ROOT/cells/latch.spice

* SUPPLY AND BIAS
* The diode copies a tail unit as drawn, two fingers of 4 um, as the array bench does.
Vdda vdda 0 {vdd}
Ibias vdda nbias 80u
XMbias1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT
* The array outputs near VDDA - 0.24 V through its 3 kohm loads, with 100 ps edges. Each
* period holds zero difference while the latch decides (track) and one LSB either way for the
* 1.5 ns of hold. Long holds at the end give the settled outputs for one LSB and for 5 mV.
Vid vid 0 pwl(
+ 0n 0 4.0n 0 4.1n {lsb} 5.5n {lsb} 5.6n 0 7.333n 0 7.433n {-lsb} 8.833n {-lsb} 8.933n 0
+ 10.667n 0 10.767n {lsb} 12.167n {lsb} 12.267n 0 14.0n 0 14.1n {-lsb} 15.5n {-lsb} 15.6n 0
+ 17.333n 0 17.433n {lsb} 27.333n {lsb} 27.433n {-lsb} 37.333n {-lsb}
+ 37.433n {small} 47.333n {small} 47.433n {-small} 57.333n {-small})
Vcm cm 0 {vdd-0.24}
Ep ps cm vid 0 0.5
En ns cm vid 0 -0.5
Rp ps inp 3k
Rn ns inn 3k

* LATCH CLOCK
* low through each hold, rising 1.5 ns after the input edge starts
Vclk clk 0 pwl(
+ 0n 0 5.5n 0 5.55n {vdd} 7.333n {vdd} 7.383n 0 8.833n 0 8.883n {vdd}
+ 10.667n {vdd} 10.717n 0 12.167n 0 12.217n {vdd} 14.0n {vdd} 14.05n 0 15.5n 0 15.55n {vdd}
+ 17.333n {vdd} 17.383n 0)
Vpd pd 0 0

Xdut inp inn outp outn nbias vdda 0 preamp2
Xload outp outn clk pd q vdda 0 latch

.save v(outp) v(outn) v(vid)
.option method=gear

.control
set num_threads=1
tran 2p 57.333n 0 10p
let vout = v(outp) - v(outn)

* SETTLED OUTPUTS
meas tran final_p avg vout from=26.333n to=27.333n
meas tran final_n avg vout from=36.333n to=37.333n
meas tran small_p avg vout from=46.333n to=47.333n
meas tran small_n avg vout from=56.333n to=57.333n
let gain = (small_p - small_n)/(2*5m)
let gain_lsb = (final_p - final_n)/(2*31.25m)
print gain gain_lsb

* SETTLING AT EACH DECISION
* error against the settled output for the same input, as a share of it
meas tran held1 find vout at=5.5n
meas tran held2 find vout at=8.833n
meas tran held3 find vout at=12.167n
meas tran held4 find vout at=15.5n
let error1 = abs(held1 - final_p)/abs(final_p)
let error2 = abs(held2 - final_n)/abs(final_n)
let error3 = abs(held3 - final_p)/abs(final_p)
let error4 = abs(held4 - final_n)/abs(final_n)
let settle_error_pct = 100*max(max(error1, error2), max(error3, error4))
print settle_error_pct
rusage totaltime
.endc
.end
