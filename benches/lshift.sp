level shifter delays and static current, both directions

* SUPPLIES
* one pair of sources for each shifter, so its own current can be read; the two last
* shifters run with the supplies 0.36 V apart, both ways, at any corner
Vai ai 0 {vdd}
Vao ao 0 {vddd}
Vbi bi 0 {vddd}
Vbo bo 0 {vdd}
Vci ci 0 1.62
Vco co 0 1.98
Vdi di 0 1.98
Vdo do 0 1.62
Vei ei 0 {vddd}
Veo eo 0 {vdd}

* INPUTS
* a 2 kohm source with 100 ps edges stands in for the latch output or the pd pad buffer
Vina ina_s 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
Vinb inb_s 0 pwl(0 0 2n 0 2.1n {vddd} 6n {vddd} 6.1n 0)
Vinc inc_s 0 pwl(0 0 2n 0 2.1n 1.62 6n 1.62 6.1n 0)
Vind ind_s 0 pwl(0 0 2n 0 2.1n 1.98 6n 1.98 6.1n 0)
Rina ina_s ina 2k
Rinb inb_s inb 2k
Rinc inc_s inc 2k
Rind ind_s ind 2k
Rine inb_s ine 2k

* SHIFTERS
* a: latch to encoder, b: pd to the converter, c and d: supplies apart, e: pd with its full load
Xa ina outa ai ao 0 lshift
Xb inb outb bi bo 0 lshift
Xc inc outc ci co 0 lshift
Xd ind outd di do 0 lshift
Xe ine oute ei eo 0 lshift
Cwa outa 0 20f
Cwb outb 0 20f
Cwc outc 0 20f
Cwd outd 0 20f
Cwe oute 0 150f

.save v(ina) v(inb) v(inc) v(ind) v(ine) v(outa) v(outb) v(outc) v(outd) v(oute)
+ v(ai) v(ao) v(bi) v(bo) v(ei) v(eo)
+ i(vai) i(vao) i(vbi) i(vbo) i(vci) i(vco) i(vdi) i(vdo) i(vei) i(veo)
.option method=gear

.control
set num_threads=1
tran 1p 10n 0 5p

let hai = 0.5*v(ai)[0]
let hao = 0.5*v(ao)[0]
let hbi = 0.5*v(bi)[0]
let hbo = 0.5*v(bo)[0]
let hc = 0.81
let hd = 0.99
let hei = 0.5*v(ei)[0]
let heo = 0.5*v(eo)[0]

* DELAYS
meas tran ta_r1 when v(ina)=hai rise=1
meas tran ta_r2 when v(outa)=hao rise=1
meas tran ta_f1 when v(ina)=hai fall=1
meas tran ta_f2 when v(outa)=hao fall=1
meas tran tb_r1 when v(inb)=hbi rise=1
meas tran tb_r2 when v(outb)=hbo rise=1
meas tran tb_f1 when v(inb)=hbi fall=1
meas tran tb_f2 when v(outb)=hbo fall=1
meas tran tc_r1 when v(inc)=hc rise=1
meas tran tc_r2 when v(outc)=hd rise=1
meas tran tc_f1 when v(inc)=hc fall=1
meas tran tc_f2 when v(outc)=hd fall=1
meas tran td_r1 when v(ind)=hd rise=1
meas tran td_r2 when v(outd)=hc rise=1
meas tran td_f1 when v(ind)=hd fall=1
meas tran td_f2 when v(outd)=hc fall=1
let up_rise_ps = (ta_r2 - ta_r1)*1e12
let up_fall_ps = (ta_f2 - ta_f1)*1e12
let down_rise_ps = (tb_r2 - tb_r1)*1e12
let down_fall_ps = (tb_f2 - tb_f1)*1e12
let apart_ps = max((tc_r2 - tc_r1), (tc_f2 - tc_f1))
let apart_ps = max(apart_ps, (td_r2 - td_r1))
let apart_ps = max(apart_ps, (td_f2 - td_f1))*1e12
print up_rise_ps up_fall_ps down_rise_ps down_fall_ps apart_ps

* POWER-DOWN LINE
* 150 fF settled to 90 % or 10 % of its swing
let e90 = 0.9*v(eo)[0]
let e10 = 0.1*v(eo)[0]
meas tran te_r1 when v(ine)=hei rise=1
meas tran te_r2 when v(oute)=e90 rise=1
meas tran te_f1 when v(ine)=hei fall=1
meas tran te_f2 when v(oute)=e10 fall=1
let pd_load_ps = max((te_r2 - te_r1), (te_f2 - te_f1))*1e12
print pd_load_ps

* STATIC CURRENT
* both supplies of each shifter, input high (5.5 to 6 ns) and low (9.5 to 10 ns)
let ia = abs(i(vai)) + abs(i(vao))
let ib = abs(i(vbi)) + abs(i(vbo))
let ic = abs(i(vci)) + abs(i(vco))
let id = abs(i(vdi)) + abs(i(vdo))
meas tran ia_h avg ia from=5.5n to=6n
meas tran ia_l avg ia from=9.5n to=10n
meas tran ib_h avg ib from=5.5n to=6n
meas tran ib_l avg ib from=9.5n to=10n
meas tran ic_h avg ic from=5.5n to=6n
meas tran ic_l avg ic from=9.5n to=10n
meas tran id_h avg id from=5.5n to=6n
meas tran id_l avg id from=9.5n to=10n
let static_na = max(ia_h, ia_l)
let static_na = max(static_na, ib_h)
let static_na = max(static_na, ib_l)
let static_na = max(static_na, ic_h)
let static_na = max(static_na, ic_l)
let static_na = max(static_na, id_h)
let static_na = max(static_na, id_l)*1e9
print static_na
.endc
.end
