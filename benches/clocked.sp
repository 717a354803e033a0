clocked: whole converter at 300 MS/s, one input level a sample, thermometer lines read at the encoder's register edge
.param vdd=1.8 vddd=1.8
.param period=3.3333n first=0 count=34
.param stop={(count+1)*period+0.5n}

.include $ROOT/cells/adc.spice
.include $ROOT/benches/encoder.inc

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 1.25
Vrefh vrefh 0 1.5625
Vrefl vrefl 0 0.9375
Vpd pd 0 0
Vrst rst_n 0 PWL(0 0 1n 0 1.05n {vddd})

* CLOCK, 50 OHM SOURCE
* clk falls at every multiple of the period, and each falling edge samples
Vclk clksrc 0 PULSE(0 {vdd} {period/2-25p} 50p 50p {period/2-50p} {period})
Rclk clksrc clk 50

* CONVERTER
Xadc vinp vinn vcm vrefh vrefl clk pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 clk_dig vdda vddd 0 adc_analog
Xenc rst_n clk_dig t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 code0 code1 code2 code3 code4 vddd 0 encoder_dig

* INPUT, 50 OHM PER SIDE
* Vinp and Vinn hold one level a sample, written by the model bench
.include levels.spice
Rinp inp vinp 50
Rinn inn vinn 50

* Without device bypass, as in the ramp: at tt the worst channel stays in the 0.10 LSB bin either way, for 14 % more CPU.
.options bypass=0
.tran 100p {stop}

.control
set num_threads=1
set wr_singlescale
save clk clk_dig inp inn vddd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
run
wrdata thermometer.txt v(clk) v(clk_dig) v(inp)-v(inn) v(vddd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)
.endc
.end
