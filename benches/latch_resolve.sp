latch_resolve: decision time and decisions of the drawn latch for small inputs at 300 MHz

* SUPPLIES
Vla vdda 0 {vdd}
Vls vddls 0 {vdd}
Vdd vddd 0 {vddd}

* CLOCK
* clk_latch rises at 2 ns and then every 3.333 ns, with 100 ps ramps through the
* driver's 100 ohm and this latch's share of the line
.param tclk={1/300e6}
Vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p {tclk/2-100p} {tclk})
Rclk clksrc clk 100
Cwclk clk 0 15f

* INPUT
* preamp2 outputs: common mode VDDA - 0.2 V through 6 kohm and the output node's
* 15 fF, the difference changed 0.4 ns after each falling clock edge and held
* through the next decision. Decisions in mV: +5 -5 +400 +5 -5 -400 -5 +5 +400 -5 +5.
* 5 mV at the latch is about 0.02 LSB at the array input. It stands clear of the
* drawn latch's systematic offset (under 1 mV at every corner) and of what a
* 400 mV decision leaves for the next one (2.2 mV at most, at ff_hot), so every
* small decision has a known answer.
.param t0={2n+tclk/2+0.4n}
.param step=50p
Vcm cm 0 {vdd-0.2}
Vd dhalf 0 pwl(
+ 0 2.5m {t0} 2.5m
+ {t0+step} -2.5m {t0+1*tclk} -2.5m
+ {t0+1*tclk+step} 200.0m {t0+2*tclk} 200.0m
+ {t0+2*tclk+step} 2.5m {t0+3*tclk} 2.5m
+ {t0+3*tclk+step} -2.5m {t0+4*tclk} -2.5m
+ {t0+4*tclk+step} -200.0m {t0+5*tclk} -200.0m
+ {t0+5*tclk+step} -2.5m {t0+6*tclk} -2.5m
+ {t0+6*tclk+step} 2.5m {t0+7*tclk} 2.5m
+ {t0+7*tclk+step} 200.0m {t0+8*tclk} 200.0m
+ {t0+8*tclk+step} -2.5m {t0+9*tclk} -2.5m
+ {t0+9*tclk+step} 2.5m {t0+10*tclk} 2.5m)
Ep inps cm dhalf 0 1
En inns cm dhalf 0 -1
Rinp inps inp 6k
Rinn inns inn 6k
Cinp inp 0 15f
Cinn inn 0 15f

* POWER-DOWN
* held for the first nanosecond, so q starts low
Vpd pdsrc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Rpd pdsrc pd 1k

* LATCH AND ITS LEVEL SHIFTER
* the encoder's flop input and its wire load the shifter
Xdut inp inn clk pd q vdda 0 latch
Xload q t vddls vddd 0 lshift
Ct t 0 20f

.save v(q) v(clk) v(inp) v(inn) v(vdda)
.option method=gear

.control
set num_threads=1
tran 2p 40n 0 10p

let half = 0.5*v(vdda)[0]

* DECISION TIME
* from clk crossing half of VDDA to q crossing it, for every 5 mV decision that moves q
meas tran tc1 when v(clk)=half rise=1
meas tran tq1 when v(q)=half rise=1 from=tc1
meas tran tc2 when v(clk)=half rise=2
meas tran tq2 when v(q)=half fall=1 from=tc2
meas tran tc5 when v(clk)=half rise=5
meas tran tq5 when v(q)=half fall=1 from=tc5
meas tran tc8 when v(clk)=half rise=8
meas tran tq8 when v(q)=half rise=1 from=tc8
meas tran tc10 when v(clk)=half rise=10
meas tran tq10 when v(q)=half fall=1 from=tc10
meas tran tc11 when v(clk)=half rise=11
meas tran tq11 when v(q)=half rise=1 from=tc11
let worst = max(tq1-tc1, tq2-tc2)
let worst = max(worst, tq5-tc5)
let worst = max(worst, tq8-tc8)
let worst = max(worst, tq10-tc10)
let worst = max(worst, tq11-tc11)
let resolve_ps = worst*1e12
print resolve_ps

* the 400 mV decision that moves q, for the converter's timing budget
meas tran tc3 when v(clk)=half rise=3
meas tran tq3 when v(q)=half rise=1 from=tc3
let large_ps = (tq3-tc3)*1e12
print large_ps

* WRONG DECISIONS
* q is read 1.3 ns after each rising edge and again just before the next one
linearize v(q) v(vdda)
let qv = v(q)
let qhalf = 0.5*v(vdda)[0]
compose want values 1 0 1 1 0 0 0 1 1 0 1
let errors = 0
let k = 0
while k < 11
  let i1 = floor((2.05e-9 + k*10e-9/3 + 1.3e-9)/2e-12)
  let i2 = floor((2.05e-9 + (k+1)*10e-9/3 - 0.05e-9)/2e-12)
  let q1 = qv[$&i1] gt qhalf
  let q2 = qv[$&i2] gt qhalf
  if q1 ne want[$&k]
    let errors = errors + 1
  end
  if q2 ne want[$&k]
    let errors = errors + 1
  end
  let k = k + 1
end
print errors
rusage totaltime
.endc
.end
