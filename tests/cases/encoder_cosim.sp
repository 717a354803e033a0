* encoder co-simulation through d_cosim and the vlnggen library
.param vddd=1.8
.options noinit
.param period=3.333333n

.include ../../build/encoder/encoder_dig.inc

* SUPPLY AND CONTROL
Vddd vddd 0 {vddd}
Vrst srst 0 PWL(0 0 1n 0 1.05n {vddd} 246.667n {vddd} 246.717n 0)
Rrst srst rst_n 200
Vclk sclk 0 PULSE(0 {vddd} {period/2} 30p 30p {period/2-30p} {period})
Rclk sclk clk_dig 200
Cclk clk_dig 0 5f

* THERMOMETER VECTORS
* Each bit switches with its own edge of 10 to 50 ps, half a period ahead
* of the rising clock edge that samples it. The first vector waits two
* periods after the release, while the reset synchroniser holds the registers.
Vt0 st0 0 PWL(0 0 10000p 0 10010p {vddd} 216667p {vddd} 216677p 0 220000p 0 220010p {vddd} 226667p {vddd} 226677p 0 233334p 0 233344p {vddd})
Rt0 st0 t0 200
Ct0 t0 0 2f
Vt1 st1 0 PWL(0 0 13334p 0 13354p {vddd} 213334p {vddd} 213354p 0 220000p 0 220020p {vddd} 226667p {vddd} 226687p 0 230000p 0 230020p {vddd})
Rt1 st1 t1 200
Ct1 t1 0 2f
Vt2 st2 0 PWL(0 0 16667p 0 16697p {vddd} 210000p {vddd} 210030p 0 220000p 0 220030p {vddd} 226667p {vddd} 226697p 0 230000p 0 230030p {vddd})
Rt2 st2 t2 200
Ct2 t2 0 2f
Vt3 st3 0 PWL(0 0 20000p 0 20040p {vddd} 206667p {vddd} 206707p 0 220000p 0 220040p {vddd} 226667p {vddd} 226707p 0 230000p 0 230040p {vddd})
Rt3 st3 t3 200
Ct3 t3 0 2f
Vt4 st4 0 PWL(0 0 23334p 0 23384p {vddd} 203334p {vddd} 203384p 0 220000p 0 220050p {vddd} 226667p {vddd} 226717p 0 230000p 0 230050p {vddd})
Rt4 st4 t4 200
Ct4 t4 0 2f
Vt5 st5 0 PWL(0 0 26667p 0 26677p {vddd} 200000p {vddd} 200010p 0 223334p 0 223344p {vddd} 226667p {vddd} 226677p 0 230000p 0 230010p {vddd})
Rt5 st5 t5 200
Ct5 t5 0 2f
Vt6 st6 0 PWL(0 0 30000p 0 30020p {vddd} 196667p {vddd} 196687p 0 220000p 0 220020p {vddd} 226667p {vddd} 226687p 0 230000p 0 230020p {vddd})
Rt6 st6 t6 200
Ct6 t6 0 2f
Vt7 st7 0 PWL(0 0 33334p 0 33364p {vddd} 193334p {vddd} 193364p 0 220000p 0 220030p {vddd} 226667p {vddd} 226697p 0 230000p 0 230030p {vddd})
Rt7 st7 t7 200
Ct7 t7 0 2f
Vt8 st8 0 PWL(0 0 36667p 0 36707p {vddd} 190000p {vddd} 190040p 0 220000p 0 220040p {vddd} 226667p {vddd} 226707p 0 230000p 0 230040p {vddd})
Rt8 st8 t8 200
Ct8 t8 0 2f
Vt9 st9 0 PWL(0 0 40000p 0 40050p {vddd} 186667p {vddd} 186717p 0 220000p 0 220050p {vddd} 226667p {vddd} 226717p 0 230000p 0 230050p {vddd})
Rt9 st9 t9 200
Ct9 t9 0 2f
Vt10 st10 0 PWL(0 0 43334p 0 43344p {vddd} 183334p {vddd} 183344p 0 223334p 0 223344p {vddd} 226667p {vddd} 226677p 0 230000p 0 230010p {vddd})
Rt10 st10 t10 200
Ct10 t10 0 2f
Vt11 st11 0 PWL(0 0 46667p 0 46687p {vddd} 180000p {vddd} 180020p 0 223334p 0 223354p {vddd} 226667p {vddd} 226687p 0 230000p 0 230020p {vddd})
Rt11 st11 t11 200
Ct11 t11 0 2f
Vt12 st12 0 PWL(0 0 50000p 0 50030p {vddd} 176667p {vddd} 176697p 0 223334p 0 223364p {vddd} 226667p {vddd} 226697p 0 230000p 0 230030p {vddd} 233334p {vddd} 233364p 0)
Rt12 st12 t12 200
Ct12 t12 0 2f
Vt13 st13 0 PWL(0 0 53334p 0 53374p {vddd} 173334p {vddd} 173374p 0 223334p 0 223374p {vddd} 226667p {vddd} 226707p 0 230000p 0 230040p {vddd})
Rt13 st13 t13 200
Ct13 t13 0 2f
Vt14 st14 0 PWL(0 0 56667p 0 56717p {vddd} 170000p {vddd} 170050p 0 223334p 0 223384p {vddd} 226667p {vddd} 226717p 0 230000p 0 230050p {vddd} 233334p {vddd} 233384p 0)
Rt14 st14 t14 200
Ct14 t14 0 2f
Vt15 st15 0 PWL(0 0 60000p 0 60010p {vddd} 166667p {vddd} 166677p 0 223334p 0 223344p {vddd} 226667p {vddd} 226677p 0 230000p 0 230010p {vddd} 233334p {vddd} 233344p 0)
Rt15 st15 t15 200
Ct15 t15 0 2f
Vt16 st16 0 PWL(0 0 63334p 0 63354p {vddd} 163334p {vddd} 163354p 0 223334p 0 223354p {vddd} 226667p {vddd} 226687p 0 230000p 0 230020p {vddd} 233334p {vddd} 233354p 0)
Rt16 st16 t16 200
Ct16 t16 0 2f
Vt17 st17 0 PWL(0 0 66667p 0 66697p {vddd} 160000p {vddd} 160030p 0 223334p 0 223364p {vddd} 226667p {vddd} 226697p 0 230000p 0 230030p {vddd} 233334p {vddd} 233364p 0)
Rt17 st17 t17 200
Ct17 t17 0 2f
Vt18 st18 0 PWL(0 0 70000p 0 70040p {vddd} 156667p {vddd} 156707p 0 223334p 0 223374p {vddd} 226667p {vddd} 226707p 0 230000p 0 230040p {vddd} 233334p {vddd} 233374p 0)
Rt18 st18 t18 200
Ct18 t18 0 2f
Vt19 st19 0 PWL(0 0 73334p 0 73384p {vddd} 153334p {vddd} 153384p 0 223334p 0 223384p {vddd} 226667p {vddd} 226717p 0 230000p 0 230050p {vddd} 233334p {vddd} 233384p 0)
Rt19 st19 t19 200
Ct19 t19 0 2f
Vt20 st20 0 PWL(0 0 76667p 0 76677p {vddd} 150000p {vddd} 150010p 0 230000p 0 230010p {vddd} 233334p {vddd} 233344p 0)
Rt20 st20 t20 200
Ct20 t20 0 2f
Vt21 st21 0 PWL(0 0 80000p 0 80020p {vddd} 146667p {vddd} 146687p 0 230000p 0 230020p {vddd} 233334p {vddd} 233354p 0)
Rt21 st21 t21 200
Ct21 t21 0 2f
Vt22 st22 0 PWL(0 0 83334p 0 83364p {vddd} 143334p {vddd} 143364p 0 230000p 0 230030p {vddd} 233334p {vddd} 233364p 0)
Rt22 st22 t22 200
Ct22 t22 0 2f
Vt23 st23 0 PWL(0 0 86667p 0 86707p {vddd} 140000p {vddd} 140040p 0 230000p 0 230040p {vddd} 233334p {vddd} 233374p 0)
Rt23 st23 t23 200
Ct23 t23 0 2f
Vt24 st24 0 PWL(0 0 90000p 0 90050p {vddd} 136667p {vddd} 136717p 0 230000p 0 230050p {vddd} 233334p {vddd} 233384p 0)
Rt24 st24 t24 200
Ct24 t24 0 2f
Vt25 st25 0 PWL(0 0 93334p 0 93344p {vddd} 133334p {vddd} 133344p 0 223334p 0 223344p {vddd} 226667p {vddd} 226677p 0 230000p 0 230010p {vddd} 233334p {vddd} 233344p 0)
Rt25 st25 t25 200
Ct25 t25 0 2f
Vt26 st26 0 PWL(0 0 96667p 0 96687p {vddd} 130000p {vddd} 130020p 0 230000p 0 230020p {vddd} 233334p {vddd} 233354p 0)
Rt26 st26 t26 200
Ct26 t26 0 2f
Vt27 st27 0 PWL(0 0 100000p 0 100030p {vddd} 126667p {vddd} 126697p 0 230000p 0 230030p {vddd} 233334p {vddd} 233364p 0)
Rt27 st27 t27 200
Ct27 t27 0 2f
Vt28 st28 0 PWL(0 0 103334p 0 103374p {vddd} 123334p {vddd} 123374p 0 230000p 0 230040p {vddd} 233334p {vddd} 233374p 0)
Rt28 st28 t28 200
Ct28 t28 0 2f
Vt29 st29 0 PWL(0 0 106667p 0 106717p {vddd} 120000p {vddd} 120050p 0 230000p 0 230050p {vddd} 233334p {vddd} 233384p 0)
Rt29 st29 t29 200
Ct29 t29 0 2f
Vt30 st30 0 PWL(0 0 110000p 0 110010p {vddd} 116667p {vddd} 116677p 0 226667p 0 226677p {vddd} 233334p {vddd} 233344p 0)
Rt30 st30 t30 200
Ct30 t30 0 2f

* ENCODER AND LOAD
Xenc rst_n clk_dig t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 code0 code1 code2 code3 code4 vddd 0 encoder_dig
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Ccode3 code3 0 5f
Ccode4 code4 0 5f

.control
set num_threads=1
save v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4)
tran 10p 250n
if length(time) < 100
  echo encoder cosim: transient failed
  quit 1
end
linearize v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4)

* CODE THREE CYCLES AFTER EACH VECTOR
compose expect values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0 10 20 0 31 13
let half = v(vddd)[0] / 2
let step = time[1] - time[0]
if time[length(time) - 1] < (length(expect) + 5) * 3.333333e-9
  echo transient ends before the last check
  quit 1
end
let n = 0
let mismatches = 0
while n < length(expect)
  let got = -1
  let index = floor((n + 5) * 3.333333e-9 / step + 0.5)
  let got = (v(code0)[index] gt half) + 2 * (v(code1)[index] gt half) + 4 * (v(code2)[index] gt half) + 8 * (v(code3)[index] gt half) + 16 * (v(code4)[index] gt half)
  let wanted = expect[n]
  if got ne wanted
    echo vector $&n expected $&wanted got $&got
    let mismatches = mismatches + 1
  end
  let n = n + 1
end

* RESET HELD AT THE END
let last = length(time) - 1
let after_reset = (v(code0)[last] gt half) + (v(code1)[last] gt half) + (v(code2)[last] gt half) + (v(code3)[last] gt half) + (v(code4)[last] gt half)
if after_reset > 0
  echo code not cleared by reset
  let mismatches = mismatches + 1
end

echo cosim_vectors = $&n
echo cosim_mismatches = $&mismatches
if mismatches > 0
  quit 1
end
quit 0
.endc
.end
