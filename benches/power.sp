power: whole converter with the encoder's cell netlist, sine near 140 MHz, 10 cycles
.param vdd=1.8 vddd=1.8
.param cm=1.25 refh=1.5625 refl=0.9375
.param period=3.3333n cycles=59 record=128 amplitude=1.0 start=10n
.param fin={cycles/(record*period)} measured=10 stop={start+measured*period}

.include $ROOT/cells/adc.spice
.include $ROOT/build/encoder/encoder_cells.spice

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 {cm}
Vrefh vrefh 0 {refh}
Vrefl vrefl 0 {refl}
Vpd pd 0 0
Vrst rst_n 0 PWL(0 0 2n 0 2.05n {vddd})

* CLOCK, 50 OHM SOURCE
Vclk clksrc 0 PULSE(0 {vdd} 0 50p 50p {period/2-50p} {period})
Rclk clksrc clk 50

* CONVERTER
Xadc vinp vinn vcm vrefh vrefl clk pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 clk_dig vdda vddd 0 adc_analog
Xenc rst_n clk_dig t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 code0 code1 code2 code3 code4 vddd 0 encoder_net

* INPUT, 59 CYCLES IN 128 SAMPLES, 50 OHM PER SIDE
Vinp inp 0 SIN(0.9 {amplitude/2} {fin})
Vinn inn 0 SIN(0.9 {-amplitude/2} {fin})
Rinp inp vinp 50
Rinn inn vinn 50

.tran 100p {stop}

.csparam start={start}
.csparam stop={stop}

.control
set num_threads=1
save vdda vddd vrefh vrefl vcm i(vdda) i(vddd) i(vrefh) i(vrefl) i(vcm)
run

* POWER FROM EVERY SUPPLY, REFERENCE AND COMMON-MODE PIN
* The sources are DC, so each power is its mean voltage times its mean current (murflash.measure).
* The measures sit here rather than on .meas cards, which would run the transient a second time.
meas tran i_vdda avg i(vdda) from=$&start to=$&stop
meas tran i_vddd avg i(vddd) from=$&start to=$&stop
meas tran i_refh avg i(vrefh) from=$&start to=$&stop
meas tran i_refl avg i(vrefl) from=$&start to=$&stop
meas tran i_vcm avg i(vcm) from=$&start to=$&stop
meas tran v_vdda avg v(vdda) from=$&start to=$&stop
meas tran v_vddd avg v(vddd) from=$&start to=$&stop
meas tran v_refh avg v(vrefh) from=$&start to=$&stop
meas tran v_refl avg v(vrefl) from=$&start to=$&stop
meas tran v_vcm avg v(vcm) from=$&start to=$&stop

rusage totaltime
.endc
.end
