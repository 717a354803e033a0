clockgen edge times from the falling edge of clk, with the track-and-hold and latch clock loads

.param tclk={1/300e6}
.param tedge=50p
.param tfall={4*tclk}

* SUPPLIES
vdda vdda 0 {vdd}
vcm vcm 0 1.25

* CLOCK SOURCE
* clk rises at tclk/2 and falls at tclk through 50 ohm
vclk clksrc 0 pulse(0 {vdd} {tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc clk 50

xclk clk phi1 phi1e clk_latch clk_dig vdda 0 clockgen

* PHASE LOADS
* track-and-hold with its own drivers, inputs at the common mode
vinp vinp 0 0.9
vinn vinn 0 0.9
xtha vinp vinn vcm phi1 phi1e vhp vhn vdda 0 tha
xcap_p vhp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcap_n vhn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw1 phi1 0 20f
cw1e phi1e 0 20f

* LATCH CLOCK LOAD
* the 31 latches as the converter has them, inputs held 10 mV apart near the
* preamp2 output level, each driving its level shifter
vddd vddd 0 {vdd}
vlip lip_s 0 {vdd-0.195}
vlin lin_s 0 {vdd-0.205}
rlip lip_s lip 200
rlin lin_s lin 200
vreset reset 0 0
xlat1 lip lin clk_latch reset q1 vdda 0 latch
xls1 q1 t1 vdda vdda 0 lshift
xlat2 lip lin clk_latch reset q2 vdda 0 latch
xls2 q2 t2 vdda vdda 0 lshift
xlat3 lip lin clk_latch reset q3 vdda 0 latch
xls3 q3 t3 vdda vdda 0 lshift
xlat4 lip lin clk_latch reset q4 vdda 0 latch
xls4 q4 t4 vdda vdda 0 lshift
xlat5 lip lin clk_latch reset q5 vdda 0 latch
xls5 q5 t5 vdda vdda 0 lshift
xlat6 lip lin clk_latch reset q6 vdda 0 latch
xls6 q6 t6 vdda vdda 0 lshift
xlat7 lip lin clk_latch reset q7 vdda 0 latch
xls7 q7 t7 vdda vdda 0 lshift
xlat8 lip lin clk_latch reset q8 vdda 0 latch
xls8 q8 t8 vdda vdda 0 lshift
xlat9 lip lin clk_latch reset q9 vdda 0 latch
xls9 q9 t9 vdda vdda 0 lshift
xlat10 lip lin clk_latch reset q10 vdda 0 latch
xls10 q10 t10 vdda vdda 0 lshift
xlat11 lip lin clk_latch reset q11 vdda 0 latch
xls11 q11 t11 vdda vdda 0 lshift
xlat12 lip lin clk_latch reset q12 vdda 0 latch
xls12 q12 t12 vdda vdda 0 lshift
xlat13 lip lin clk_latch reset q13 vdda 0 latch
xls13 q13 t13 vdda vdda 0 lshift
xlat14 lip lin clk_latch reset q14 vdda 0 latch
xls14 q14 t14 vdda vdda 0 lshift
xlat15 lip lin clk_latch reset q15 vdda 0 latch
xls15 q15 t15 vdda vdda 0 lshift
xlat16 lip lin clk_latch reset q16 vdda 0 latch
xls16 q16 t16 vdda vdda 0 lshift
xlat17 lip lin clk_latch reset q17 vdda 0 latch
xls17 q17 t17 vdda vdda 0 lshift
xlat18 lip lin clk_latch reset q18 vdda 0 latch
xls18 q18 t18 vdda vdda 0 lshift
xlat19 lip lin clk_latch reset q19 vdda 0 latch
xls19 q19 t19 vdda vdda 0 lshift
xlat20 lip lin clk_latch reset q20 vdda 0 latch
xls20 q20 t20 vdda vdda 0 lshift
xlat21 lip lin clk_latch reset q21 vdda 0 latch
xls21 q21 t21 vdda vdda 0 lshift
xlat22 lip lin clk_latch reset q22 vdda 0 latch
xls22 q22 t22 vdda vdda 0 lshift
xlat23 lip lin clk_latch reset q23 vdda 0 latch
xls23 q23 t23 vdda vdda 0 lshift
xlat24 lip lin clk_latch reset q24 vdda 0 latch
xls24 q24 t24 vdda vdda 0 lshift
xlat25 lip lin clk_latch reset q25 vdda 0 latch
xls25 q25 t25 vdda vdda 0 lshift
xlat26 lip lin clk_latch reset q26 vdda 0 latch
xls26 q26 t26 vdda vdda 0 lshift
xlat27 lip lin clk_latch reset q27 vdda 0 latch
xls27 q27 t27 vdda vdda 0 lshift
xlat28 lip lin clk_latch reset q28 vdda 0 latch
xls28 q28 t28 vdda vdda 0 lshift
xlat29 lip lin clk_latch reset q29 vdda 0 latch
xls29 q29 t29 vdda vdda 0 lshift
xlat30 lip lin clk_latch reset q30 vdda 0 latch
xls30 q30 t30 vdda vdda 0 lshift
xlat31 lip lin clk_latch reset q31 vdda 0 latch
xls31 q31 t31 vdda vdda 0 lshift
cwl clk_latch 0 200f

* ENCODER CLOCK LOAD
xlsn 0 clk_dig 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsp vdda clk_dig vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwd clk_dig 0 5f

* SWITCHING LEVELS
* Diode-connected copies of the T/H switches at 0.1 uA x W/L give the gate
* level where each switch turns: the bottom-plate pfets with their source and
* well at vcm, the hold switch's lvt pair with its source at the top plates'
* level (the input common mode) and its wells on the rails.
ibottom bottom_off 0 {0.1u*40/0.15}
xbottom vcm bottom_off bottom_off vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
ihold_n vdda hold_n_on {0.1u*45/0.15}
xhold_n hold_n_on hold_n_on vinp 0 sky130_fd_pr__nfet_01v8_lvt w=45 l=0.15 ad=13.05 as=13.05 pd=90.58 ps=90.58
ihold_p hold_p_on 0 {0.1u*20/0.35}
xhold_p vinp hold_p_on hold_p_on vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

.csparam tclk={tclk}
.csparam tstop={5*tclk+0.1n}
.csparam half={vdd/2}
.csparam before={tfall-0.5n}
.csparam at={tfall}
.csparam after={tfall+0.5n}
.csparam track={tfall+tclk/2}

.control
set num_threads=1
save clk phi1 phi1e clk_latch clk_dig xtha.gb xtha.ck xtha.ckb xtha.g2n xtha.g2p bottom_off hold_n_on hold_p_on
tran 5p $&tstop

* EDGES
* tfall is the fourth falling edge of clk, after three cycles of settling.
* Each measure has its own name, so a failed one leaves its figure undefined
* and the run stops with an error.
meas tran t0 when v(clk)=$&half fall=1 from=$&before > /dev/null
meas tran t_phi1e_fall when v(phi1e)=$&half fall=1 from=$&before > /dev/null
meas tran t_phi1_fall when v(phi1)=$&half fall=1 from=$&before > /dev/null
meas tran t_clk_latch_fall when v(clk_latch)=$&half fall=1 from=$&before > /dev/null
meas tran t_clk_dig_rise when v(clk_dig)=$&half rise=1 from=$&before > /dev/null
meas tran t1 when v(clk)=$&half rise=1 from=$&at > /dev/null
meas tran t_clk_latch_rise when v(clk_latch)=$&half rise=1 from=$&at > /dev/null
meas tran t_clk_dig_fall when v(clk_dig)=$&half fall=1 from=$&at > /dev/null
meas tran t_phi1e_rise when v(phi1e)=$&half rise=1 from=$&after > /dev/null
meas tran t_phi1_rise when v(phi1)=$&half rise=1 from=$&after > /dev/null

* SWITCH GATES OF THE TRACK-AND-HOLD
* gb high opens the bottom-plate switches, ck low and ckb high open the input
* switches, g2n high closes the hold switch. The hold switch against the
* bottom-plate switches is timed at their own switching levels by murflash.clocks.
meas tran t_gb_rise when v(xtha.gb)=$&half rise=1 from=$&before > /dev/null
meas tran t_ck_fall when v(xtha.ck)=$&half fall=1 from=$&before > /dev/null
meas tran t_ckb_rise when v(xtha.ckb)=$&half rise=1 from=$&before > /dev/null
meas tran t_gb_fall when v(xtha.gb)=$&half fall=1 from=$&track > /dev/null
meas tran t_ck_rise when v(xtha.ck)=$&half rise=1 from=$&track > /dev/null
meas tran t_g2n_fall when v(xtha.g2n)=$&half fall=1 from=$&track > /dev/null

* FIGURES
let phi1e_fall_ns = (t_phi1e_fall - t0)*1e9
let phi1_fall_ns = (t_phi1_fall - t0)*1e9
let clk_latch_rise_ns = (t_clk_latch_rise - t0)*1e9
let phi1e_rise_ns = (t_phi1e_rise - t0)*1e9
let phi1_rise_ns = (t_phi1_rise - t0)*1e9
let clk_latch_fall_ns = (t_clk_latch_fall - t0 + tclk)*1e9
let clk_dig_rise_ns = (t_clk_dig_rise - t0 + tclk)*1e9
let clk_dig_fall_ns = (t_clk_dig_fall - t0)*1e9
let clk_rise_ns = (t1 - t0)*1e9
let sample_lead_ps = (t_phi1_fall - t_phi1e_fall)*1e12
let latch_lead_ps = (t_phi1e_rise - t_clk_latch_rise)*1e12
let sampling_order_ps = (min(t_ck_fall, t_ckb_rise) - t_gb_rise)*1e12
let hold_release_ps = (t_g2n_fall - max(t_gb_fall, t_ck_rise))*1e12
* the next sampling edge is taken one period after this one
let track_ps = (t_gb_rise + tclk - t_g2n_fall)*1e12
echo "phi1e_fall_ns = $&phi1e_fall_ns"
echo "phi1_fall_ns = $&phi1_fall_ns"
echo "clk_rise_ns = $&clk_rise_ns"
echo "clk_latch_rise_ns = $&clk_latch_rise_ns"
echo "phi1e_rise_ns = $&phi1e_rise_ns"
echo "phi1_rise_ns = $&phi1_rise_ns"
echo "clk_latch_fall_ns = $&clk_latch_fall_ns"
echo "clk_dig_rise_ns = $&clk_dig_rise_ns"
echo "clk_dig_fall_ns = $&clk_dig_fall_ns"
echo "sample_lead_ps = $&sample_lead_ps"
echo "latch_lead_ps = $&latch_lead_ps"
echo "sampling_order_ps = $&sampling_order_ps"
echo "hold_release_ps = $&hold_release_ps"
echo "track_ps = $&track_ps"
set wr_singlescale
wrdata clock_switches.txt v(clk) v(xtha.gb) v(xtha.g2n) v(xtha.g2p) v(bottom_off) v(hold_n_on) v(hold_p_on)
rusage totaltime
.endc
.end
