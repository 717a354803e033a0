wakeup: whole converter, DC input, power-down released and entered again with the clock running
.param vdd=1.8 vddd=1.8
.param period=3.3333n release=10n vid=0.2
* pd rises again 0.6 ns before a rising clock edge, so the tails start to fall
* as clk_latch rises, the phase where a late reset lets the latches decide
.param entry={24*period-0.6n} stop={entry+20n}

.include $ROOT/cells/adc.spice
.include $ROOT/benches/encoder.inc

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 1.25
Vrefh vrefh 0 1.5625
Vrefl vrefl 0 0.9375
Vpd pd 0 PWL(0 {vddd} {release} {vddd} {release+50p} 0 {entry} 0 {entry+50p} {vddd})
Vrst rst_n 0 PWL(0 0 2n 0 2.05n {vddd})

* CLOCK, 50 OHM SOURCE
Vclk clksrc 0 PULSE(0 {vdd} 0 50p 50p {period/2-50p} {period})
Rclk clksrc clk 50

* CONVERTER
Xadc vinp vinn vcm vrefh vrefl clk pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 clk_dig vdda vddd 0 adc_analog
Xenc rst_n clk_dig t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 code0 code1 code2 code3 code4 vddd 0 encoder_dig

* DC INPUT NEAR CODE 20, 50 OHM PER SIDE
Vinp inp 0 {0.9+vid/2}
Vinn inn 0 {0.9-vid/2}
Rinp inp vinp 50
Rinn inn vinn 50

.tran 100p {stop}

* The input is read at the sources, ahead of the 50 ohm resistors. At the pins the
* track start's kickback has not died away by the sampling edge at the slow corners,
* so the pins read up to 3 % below the level that the converter settles to.
.control
set num_threads=1
set wr_singlescale
save clk inp inn vddd pd code0 code1 code2 code3 code4 xadc.latch_reset xadc.nbias
run
wrdata codes.txt v(clk) v(inp)-v(inn) v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4) v(pd)
wrdata bias.txt v(xadc.latch_reset) v(xadc.nbias)
rusage totaltime
.endc
.end
