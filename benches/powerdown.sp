powerdown: whole converter in power-down with the encoder's cell netlist, clock stopped low
.param vdd=1.8 vddd=1.8
.param cm=1.25 refh=1.5625 refl=0.9375
.param start=40n stop=60n

.include $ROOT/cells/adc.spice
.include $ROOT/build/encoder/encoder_cells.spice

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 {cm}
Vrefh vrefh 0 {refh}
Vrefl vrefl 0 {refl}
Vpd pd 0 {vddd}
Vrst rst_n 0 {vddd}

* CLOCK STOPPED LOW, 50 OHM SOURCE
Vclk clksrc 0 0
Rclk clksrc clk 50

* CONVERTER
Xadc vinp vinn vcm vrefh vrefl clk pd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 clk_dig vdda vddd 0 adc_analog
Xenc rst_n clk_dig t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 code0 code1 code2 code3 code4 vddd 0 encoder_net

* INPUT AT MID-SCALE, 50 OHM PER SIDE
Vinp inp 0 0.9
Vinn inn 0 0.9
Rinp inp vinp 50
Rinn inn vinn 50

.tran 100p {stop}

.csparam start={start}
.csparam stop={stop}

.control
set num_threads=1
save i(vdda) i(vddd)
run

* SUPPLY CURRENT IN POWER-DOWN
* The measures sit here rather than on .meas cards, which would run the transient a second time.
meas tran i_vdda avg i(vdda) from=$&start to=$&stop
meas tran i_vddd avg i(vddd) from=$&start to=$&stop

rusage totaltime
.endc
.end
