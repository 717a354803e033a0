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
* 31 StrongARM clock inputs, each a tail nfet and two reset pfets
xtail 0 clk_latch 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=31
xreset vdda clk_latch vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=62
cwl clk_latch 0 150f

* ENCODER CLOCK LOAD
xlsn 0 clk_dig 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsp vdda clk_dig vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwd clk_dig 0 5f

.csparam tclk={tclk}
.csparam tstop={5*tclk+0.1n}
.csparam half={vdd/2}
.csparam before={tfall-0.5n}
.csparam at={tfall}
.csparam after={tfall+0.5n}
.csparam track={tfall+tclk/2}

.control
set num_threads=1
save clk phi1 phi1e clk_latch clk_dig xtha.gb xtha.ck xtha.ckb xtha.g2n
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
* switches, g2n high closes the hold switch.
meas tran t_gb_rise when v(xtha.gb)=$&half rise=1 from=$&before > /dev/null
meas tran t_ck_fall when v(xtha.ck)=$&half fall=1 from=$&before > /dev/null
meas tran t_ckb_rise when v(xtha.ckb)=$&half rise=1 from=$&before > /dev/null
meas tran t_g2n_rise when v(xtha.g2n)=$&half rise=1 from=$&before > /dev/null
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
let hold_close_ps = (t_g2n_rise - t_gb_rise)*1e12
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
echo "hold_close_ps = $&hold_close_ps"
echo "hold_release_ps = $&hold_release_ps"
echo "track_ps = $&track_ps"
rusage totaltime
.endc
.end
