ramp: whole converter, differential ramp at four samples per code
.param vdd=1.8 vddd=1.8
.param period=3.3333n samples=156 span=2.10 start=10n first=0 count=156
.param low={span*(first/samples-0.5)} high={span*((first+count)/samples-0.5)}
.param stop={start+(count+5)*period}

.include $ROOT/cells/adc.spice
.include $ROOT/benches/encoder.inc

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 1.25
Vrefh vrefh 0 1.5625
Vrefl vrefl 0 0.9375
Vpd pd 0 0
Vrst rst_n 0 PWL(0 0 2n 0 2.05n {vddd})

* CLOCK, 50 OHM SOURCE
Vclk clksrc 0 PULSE(0 {vdd} 0 50p 50p {period/2-50p} {period})
Rclk clksrc clk 50

* CONVERTER
Xadc vinp vinn vcm vrefh vrefl clk pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 clk_dig vdda vddd 0 adc_analog
Xenc rst_n clk_dig t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 code0 code1 code2 code3 code4 vddd 0 encoder_dig

* INPUT, 50 OHM PER SIDE
* samples first to first+count-1 of the whole ramp, after a settling time at the first
Vinp inp 0 PWL(0 {0.9+low/2} {start} {0.9+low/2} {start+count*period} {0.9+high/2})
Vinn inn 0 PWL(0 {0.9-low/2} {start} {0.9-low/2} {start+count*period} {0.9-high/2})
Rinp inp vinp 50
Rinn inn vinn 50

* Device bypass moved the best-fit INL of this ramp at ss_hot from 0.18 to 0.36 LSB, so it is off here.
.options bypass=0
.tran 100p {stop}

* The input is read at the sources, ahead of the 50 ohm resistors. At the pins the
* track start's kickback has not died away by the sampling edge at the slow corners,
* so the pins read up to 3 % below the level that the converter settles to.
.control
set num_threads=1
set wr_singlescale
save clk inp inn vddd code0 code1 code2 code3 code4
run
wrdata codes.txt v(clk) v(inp)-v(inn) v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4)
rusage totaltime
.endc
.end
