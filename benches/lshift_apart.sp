lshift_apart: delays of the drawn level shifter with its supplies 0.36 V apart, both ways

* SUPPLIES
* The testbench sets both supplies, so the corner brings process and temperature.
Vui ui 0 1.62
Vuo uo 0 1.98
Vdi di 0 1.98
Vdo do 0 1.62

* INPUTS
* The latch output: 100 ps edges through 2 kohm, high from 2 to 6 ns
Vinu inu_s 0 pwl(0 0 2n 0 2.1n 1.62 6n 1.62 6.1n 0)
Vind ind_s 0 pwl(0 0 2n 0 2.1n 1.98 6n 1.98 6.1n 0)
Rinu inu_s inu 2k
Rind ind_s ind 2k

* SHIFTERS
* up: 1.62 V to 1.98 V, down: 1.98 V to 1.62 V, each loaded by an encoder flop input
* and its wire
Xup inu outu ui uo 0 lshift
Xdown ind outd di do 0 lshift
Cu outu 0 20f
Cd outd 0 20f

.save v(inu) v(ind) v(outu) v(outd)
.option method=gear

.control
set num_threads=1
tran 1p 10n 0 5p

* DELAYS
* from the input crossing half its supply to the output crossing half its own
meas tran tu_r1 when v(inu)=0.81 rise=1
meas tran tu_r2 when v(outu)=0.99 rise=1
meas tran tu_f1 when v(inu)=0.81 fall=1
meas tran tu_f2 when v(outu)=0.99 fall=1
meas tran td_r1 when v(ind)=0.99 rise=1
meas tran td_r2 when v(outd)=0.81 rise=1
meas tran td_f1 when v(ind)=0.99 fall=1
meas tran td_f2 when v(outd)=0.81 fall=1
let up_rise_ps = (tu_r2 - tu_r1)*1e12
let up_fall_ps = (tu_f2 - tu_f1)*1e12
let down_rise_ps = (td_r2 - td_r1)*1e12
let down_fall_ps = (td_f2 - td_f1)*1e12
let apart_ps = max(up_rise_ps, up_fall_ps)
let apart_ps = max(apart_ps, down_rise_ps)
let apart_ps = max(apart_ps, down_fall_ps)
print up_rise_ps up_fall_ps down_rise_ps down_fall_ps apart_ps
rusage totaltime
.endc
.end
