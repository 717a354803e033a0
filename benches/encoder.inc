.subckt encoder_dig rst_n clk_dig t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 code0 code1 code2 code3 code4 vddd vss

* BRIDGES AND RTL MODEL
* vlnggen takes each wrapper port from its top bit down, ctl before din, so
* the input vector runs rst_n, clk_dig, t30 ... t0 and the output vector
* code4 ... code0.
Ain [rst_n clk_dig t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [drst dclk dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] encoder_in
Aenc [drst dclk dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0]
+ [dcode4 dcode3 dcode2 dcode1 dcode0] encoder_rtl
Aout [dcode0 dcode1 dcode2 dcode3 dcode4] [code0 code1 code2 code3 code4] encoder_out

* XSPICE defaults every delay to 1 ns, a third of the period
.model encoder_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model encoder_rtl d_cosim(simulation="$ROOT/build/encoder_cosim.so" delay=10p)
.model encoder_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=10p t_fall=10p)

.ends encoder_dig
