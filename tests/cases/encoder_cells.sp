* encoder cell netlist against the RTL model, same stimulus
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.options noinit klu
.param vddd=1.8
.param period=3.333333n

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/encoder/encoder_cells.spice
.include ../../build/encoder/encoder_dig.inc

* SUPPLY AND CONTROL
Vddd vddd 0 {vddd}
Vrst srst 0 PWL(0 0 1n 0 1.05n {vddd})
Rrst srst rst_n 200
Vclk sclk 0 PULSE(0 {vddd} {period/2} 30p 30p {period/2-30p} {period})
Rclk sclk clk_dig 200

* THERMOMETER VECTORS
* The first vector waits two periods after the release, while the reset
* synchroniser holds the registers.
Vt0 st0 0 PWL(0 0 10000p 0 10010p {vddd} 33334p {vddd} 33344p 0)
Vt1 st1 0 PWL(0 0 10000p 0 10020p {vddd} 33334p {vddd} 33354p 0 36667p 0 36687p {vddd})
Vt2 st2 0 PWL(0 0 10000p 0 10030p {vddd} 33334p {vddd} 33364p 0 36667p 0 36697p {vddd})
Vt3 st3 0 PWL(0 0 10000p 0 10040p {vddd} 33334p {vddd} 33374p 0 36667p 0 36707p {vddd})
Vt4 st4 0 PWL(0 0 10000p 0 10050p {vddd} 33334p {vddd} 33384p 0 36667p 0 36717p {vddd})
Vt5 st5 0 PWL(0 0 10000p 0 10010p {vddd} 26667p {vddd} 26677p 0 30000p 0 30010p {vddd} 33334p {vddd} 33344p 0 36667p 0 36677p {vddd})
Vt6 st6 0 PWL(0 0 10000p 0 10020p {vddd} 33334p {vddd} 33354p 0 36667p 0 36687p {vddd})
Vt7 st7 0 PWL(0 0 10000p 0 10030p {vddd} 33334p {vddd} 33364p 0 36667p 0 36697p {vddd})
Vt8 st8 0 PWL(0 0 10000p 0 10040p {vddd} 33334p {vddd} 33374p 0 36667p 0 36707p {vddd})
Vt9 st9 0 PWL(0 0 10000p 0 10050p {vddd} 33334p {vddd} 33384p 0 36667p 0 36717p {vddd})
Vt10 st10 0 PWL(0 0 10000p 0 10010p {vddd} 16667p {vddd} 16677p 0 20000p 0 20010p {vddd} 26667p {vddd} 26677p 0 30000p 0 30010p {vddd} 33334p {vddd} 33344p 0 36667p 0 36677p {vddd})
Vt11 st11 0 PWL(0 0 10000p 0 10020p {vddd} 16667p {vddd} 16687p 0 20000p 0 20020p {vddd} 26667p {vddd} 26687p 0 30000p 0 30020p {vddd} 33334p {vddd} 33354p 0 36667p 0 36687p {vddd})
Vt12 st12 0 PWL(0 0 10000p 0 10030p {vddd} 16667p {vddd} 16697p 0 20000p 0 20030p {vddd} 26667p {vddd} 26697p 0 30000p 0 30030p {vddd} 33334p {vddd} 33364p 0 36667p 0 36697p {vddd})
Vt13 st13 0 PWL(0 0 10000p 0 10040p {vddd} 16667p {vddd} 16707p 0 20000p 0 20040p {vddd} 26667p {vddd} 26707p 0 30000p 0 30040p {vddd} 33334p {vddd} 33374p 0 36667p 0 36707p {vddd})
Vt14 st14 0 PWL(0 0 10000p 0 10050p {vddd} 16667p {vddd} 16717p 0 20000p 0 20050p {vddd} 26667p {vddd} 26717p 0 30000p 0 30050p {vddd} 33334p {vddd} 33384p 0 36667p 0 36717p {vddd})
Vt15 st15 0 PWL(0 0 10000p 0 10010p {vddd} 16667p {vddd} 16677p 0 20000p 0 20010p {vddd} 23334p {vddd} 23344p 0 30000p 0 30010p {vddd} 33334p {vddd} 33344p 0 36667p 0 36677p {vddd})
Vt16 st16 0 PWL(0 0 10000p 0 10020p {vddd} 16667p {vddd} 16687p 0 30000p 0 30020p {vddd} 33334p {vddd} 33354p 0 36667p 0 36687p {vddd})
Vt17 st17 0 PWL(0 0 10000p 0 10030p {vddd} 16667p {vddd} 16697p 0 30000p 0 30030p {vddd} 33334p {vddd} 33364p 0 36667p 0 36697p {vddd})
Vt18 st18 0 PWL(0 0 10000p 0 10040p {vddd} 16667p {vddd} 16707p 0 30000p 0 30040p {vddd} 33334p {vddd} 33374p 0 36667p 0 36707p {vddd})
Vt19 st19 0 PWL(0 0 10000p 0 10050p {vddd} 16667p {vddd} 16717p 0 30000p 0 30050p {vddd} 33334p {vddd} 33384p 0 36667p 0 36717p {vddd})
Vt20 st20 0 PWL(0 0 10000p 0 10010p {vddd} 16667p {vddd} 16677p 0 36667p 0 36677p {vddd})
Vt21 st21 0 PWL(0 0 10000p 0 10020p {vddd} 13334p {vddd} 13354p 0 36667p 0 36687p {vddd})
Vt22 st22 0 PWL(0 0 10000p 0 10030p {vddd} 13334p {vddd} 13364p 0 36667p 0 36697p {vddd})
Vt23 st23 0 PWL(0 0 10000p 0 10040p {vddd} 13334p {vddd} 13374p 0 36667p 0 36707p {vddd})
Vt24 st24 0 PWL(0 0 10000p 0 10050p {vddd} 13334p {vddd} 13384p 0 36667p 0 36717p {vddd})
Vt25 st25 0 PWL(0 0 10000p 0 10010p {vddd} 13334p {vddd} 13344p 0 30000p 0 30010p {vddd} 33334p {vddd} 33344p 0 36667p 0 36677p {vddd})
Vt26 st26 0 PWL(0 0 10000p 0 10020p {vddd} 13334p {vddd} 13354p 0 36667p 0 36687p {vddd})
Vt27 st27 0 PWL(0 0 10000p 0 10030p {vddd} 13334p {vddd} 13364p 0 36667p 0 36697p {vddd})
Vt28 st28 0 PWL(0 0 10000p 0 10040p {vddd} 13334p {vddd} 13374p 0 36667p 0 36707p {vddd})
Vt29 st29 0 PWL(0 0 10000p 0 10050p {vddd} 13334p {vddd} 13384p 0 36667p 0 36717p {vddd})
Vt30 st30 0 PWL(0 0 10000p 0 10010p {vddd} 13334p {vddd} 13344p 0 33334p 0 33344p {vddd})
Rt0 st0 t0 200
Rt1 st1 t1 200
Rt2 st2 t2 200
Rt3 st3 t3 200
Rt4 st4 t4 200
Rt5 st5 t5 200
Rt6 st6 t6 200
Rt7 st7 t7 200
Rt8 st8 t8 200
Rt9 st9 t9 200
Rt10 st10 t10 200
Rt11 st11 t11 200
Rt12 st12 t12 200
Rt13 st13 t13 200
Rt14 st14 t14 200
Rt15 st15 t15 200
Rt16 st16 t16 200
Rt17 st17 t17 200
Rt18 st18 t18 200
Rt19 st19 t19 200
Rt20 st20 t20 200
Rt21 st21 t21 200
Rt22 st22 t22 200
Rt23 st23 t23 200
Rt24 st24 t24 200
Rt25 st25 t25 200
Rt26 st26 t26 200
Rt27 st27 t27 200
Rt28 st28 t28 200
Rt29 st29 t29 200
Rt30 st30 t30 200

* ENCODERS AND LOADS
Xgate rst_n clk_dig t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 gate0 gate1 gate2 gate3 gate4 vddd 0 encoder_net
Xrtl rst_n clk_dig t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 rtl0 rtl1 rtl2 rtl3 rtl4 vddd 0 encoder_dig
Cgate0 gate0 0 5f
Crtl0 rtl0 0 5f
Cgate1 gate1 0 5f
Crtl1 rtl1 0 5f
Cgate2 gate2 0 5f
Crtl2 rtl2 0 5f
Cgate3 gate3 0 5f
Crtl3 rtl3 0 5f
Cgate4 gate4 0 5f
Crtl4 rtl4 0 5f

.control
set num_threads=1
save v(vddd) i(vddd) v(gate0) v(rtl0) v(gate1) v(rtl1) v(gate2) v(rtl2) v(gate3) v(rtl3) v(gate4) v(rtl4)
tran 5p 51.667n
if length(time) < 100
  echo encoder cells: transient failed
  quit 1
end
let vddd_current = 1
meas tran vddd_current avg i(vddd) from=11.667n to=51.667n
if vddd_current > 0
  echo supply current not measured
  quit 1
end
let cells_vddd_ua = -1e6 * vddd_current
echo cells_vddd_ua = $&cells_vddd_ua
linearize v(vddd) v(gate0) v(rtl0) v(gate1) v(rtl1) v(gate2) v(rtl2) v(gate3) v(rtl3) v(gate4) v(rtl4)

* BOTH CODES THREE CYCLES AFTER EACH VECTOR
compose expect values 0 31 21 10 16 15 10 20 0 31
let half = v(vddd)[0] / 2
let step = time[1] - time[0]
if time[length(time) - 1] < (length(expect) + 5) * 3.333333e-9
  echo transient ends before the last check
  quit 1
end
let n = 0
let mismatches = 0
while n < length(expect)
  let gate = -1
  let rtl = -1
  let index = floor((n + 5) * 3.333333e-9 / step + 0.5)
  let gate = (v(gate0)[index] gt half) + 2 * (v(gate1)[index] gt half) + 4 * (v(gate2)[index] gt half) + 8 * (v(gate3)[index] gt half) + 16 * (v(gate4)[index] gt half)
  let rtl = (v(rtl0)[index] gt half) + 2 * (v(rtl1)[index] gt half) + 4 * (v(rtl2)[index] gt half) + 8 * (v(rtl3)[index] gt half) + 16 * (v(rtl4)[index] gt half)
  let wanted = expect[n]
  if (gate ne wanted) or (rtl ne wanted)
    echo vector $&n expected $&wanted cells $&gate rtl $&rtl
    let mismatches = mismatches + 1
  end
  let n = n + 1
end
echo cells_vectors = $&n
echo cells_mismatches = $&mismatches
if mismatches > 0
  quit 1
end
quit 0
.endc
.end
