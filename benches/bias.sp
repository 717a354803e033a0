bias start-up, release and power-down with the converter's nbias load

* SUPPLY RAMP, POWER-DOWN PULSE
Vsup vdda 0 pwl(0 0 10u {vdd})
Vpd pdsrc 0 pwl(0 0 12u 0 12.00005u {vdd} 13u {vdd} 13.00005u 0)
Rpd pdsrc pd 1k
Xdut pd nbias reset vdda 0 bias

* LATCH RESET LOAD
* pd inputs of the 31 latches: an inverter and the q pull-down each
XMrn rdb reset 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=62
XMrp rdb reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=31
Cwreset reset 0 100f

* TAIL LOAD
* 78 array tails near 0.45 V and 31 preamp2 tails near 0.75 V
* XMt is the measured tail: mult scales only the kit's threshold draw, so its draw is that of the mean of the 109 tails
Vda da 0 0.45
Vdp dp 0 0.75
Vdt dt 0 0.45
XMt dt nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=109
XMa da nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=77
XMb dp nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=2 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=31
Cwire nbias 0 200f

.save v(nbias) v(vdda) i(vsup) i(vdt) v(xdut.boost) v(reset) v(xdut.rdet)

.option method=gear

.control
set num_threads=1
tran 0.1n 13.4u 0 2n

* SETTLED TAIL CURRENT AFTER RELEASE
let itail = -i(vdt)
meas tran iset avg itail from=13.3u to=13.4u
let iref_ua = iset*1e6
print iref_ua

* START FROM THE SUPPLY RAMP
meas tran iramp avg itail from=11.5u to=12u
let ramp_iref_ratio = iramp/iset
print ramp_iref_ratio

* POWER-DOWN CURRENT
meas tran ipd avg i(vsup) from=12.5u to=13u
let pd_current_ua = -ipd*1e6
print pd_current_ua

* RELEASE TIME
let err = abs(itail/iset - 1)
meas tran tlast when err=0.01 cross=last from=13.0001u
let release_start_ns = (tlast - 13u)*1e9
print release_start_ns
meas tran itail_peak max itail from=13u to=13.3u
let overshoot_pct = (itail_peak/iset - 1)*100
print overshoot_pct

* LATCH RESET RELEASE
* reset must be high in power-down and fall once the tails are nearly up
let half = 0.5*v(vdda)[length(vdda)-1]
meas tran reset_pd avg v(reset) from=12.5u to=13u
let reset_pd_ratio = reset_pd/half/2
print reset_pd_ratio
meas tran treset when v(reset)=half fall=1 from=13u
let reset_release_ns = (treset - 13u)*1e9
print reset_release_ns
meas tran ireset find itail at=treset
let reset_tail_ratio = ireset/iset
print reset_tail_ratio
meas tran reset_run max v(reset) from=13.3u to=13.4u
let reset_run_ratio = reset_run/half/2
print reset_run_ratio

* POWER-DOWN ENTRY
* reset must be up before the tails have lost a tenth of their current
meas tran tentry_reset when v(reset)=half rise=1 from=12u
let tail_down = itail - 0.9*iset
meas tran tentry_tail when tail_down=0 fall=1 from=12u
let entry_reset_lead_ps = (tentry_tail - tentry_reset)*1e12
print entry_reset_lead_ps

* BOOST WIDTH
meas tran tbon when v(xdut.boost)=0.5 rise=1 from=13u
meas tran tboff when v(xdut.boost)=0.5 fall=1 from=13u
let boost_ns = (tboff - tbon)*1e9
print boost_ns

* RUN POWER
let psup = -i(vsup)*v(vdda)
meas tran prun avg psup from=13.3u to=13.4u
let power_mw = prun*1e3
print power_mw
rusage totaltime
.endc
.end
