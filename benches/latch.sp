latch decisions, hold and power-down at 300 MHz

* SUPPLIES
Vla vdda 0 {vdd}
Vls vddls 0 {vdd}
Vdd vddd 0 {vddd}

* CLOCK
* 300 MHz with 300 ps edges through the clock driver's resistance; it stops low after 14 cycles
Vclk clksrc 0 pwl(
+ 0.0000n 0 2.0000n 0 2.3000n {vdd} 3.6667n {vdd} 3.9667n 0 5.3333n 0
+ 5.6333n {vdd} 7.0000n {vdd} 7.3000n 0 8.6667n 0 8.9667n {vdd} 10.3333n {vdd}
+ 10.6333n 0 12.0000n 0 12.3000n {vdd} 13.6667n {vdd} 13.9667n 0 15.3333n 0
+ 15.6333n {vdd} 17.0000n {vdd} 17.3000n 0 18.6667n 0 18.9667n {vdd} 20.3333n {vdd}
+ 20.6333n 0 22.0000n 0 22.3000n {vdd} 23.6667n {vdd} 23.9667n 0 25.3333n 0
+ 25.6333n {vdd} 27.0000n {vdd} 27.3000n 0 28.6667n 0 28.9667n {vdd} 30.3333n {vdd}
+ 30.6333n 0 32.0000n 0 32.3000n {vdd} 33.6667n {vdd} 33.9667n 0 35.3333n 0
+ 35.6333n {vdd} 37.0000n {vdd} 37.3000n 0 38.6667n 0 38.9667n {vdd} 40.3333n {vdd}
+ 40.6333n 0 42.0000n 0 42.3000n {vdd} 43.6667n {vdd} 43.9667n 0 45.3333n 0
+ 45.6333n {vdd} 47.0000n {vdd} 47.3000n 0)
Rclk clksrc clk 200

* INPUT
* preamp2 outputs: common mode near VDDA - 0.2 V, 10 kohm per side, the difference held from
* the falling clock edge until 300 ps after the rising one and zero in between
Vcm cm 0 {vdd-0.2}
Vdp inps cm pwl(
+ 0.0000n 0 0.4833n 0 0.5333n 0.015 2.3000n 0.015 2.3500n 0 3.8167n 0
+ 3.8667n -0.015 5.6333n -0.015 5.6833n 0 7.1500n 0 7.2000n 0.015 8.9667n 0.015
+ 9.0167n 0 10.4833n 0 10.5333n 0.015 12.3000n 0.015 12.3500n 0 13.8167n 0
+ 13.8667n -0.015 15.6333n -0.015 15.6833n 0 17.1500n 0 17.2000n -0.015 18.9667n -0.015
+ 19.0167n 0 20.4833n 0 20.5333n 0.2 22.3000n 0.2 22.3500n 0 23.8167n 0
+ 23.8667n -0.015 25.6333n -0.015 25.6833n 0 27.1500n 0 27.2000n -0.2 28.9667n -0.2
+ 29.0167n 0 30.4833n 0 30.5333n 0.015 32.3000n 0.015 32.3500n 0 33.8167n 0
+ 33.8667n -0.015 35.6333n -0.015 35.6833n 0 37.1500n 0 37.2000n 0.015 38.9667n 0.015
+ 39.0167n 0 40.4833n 0 40.5333n 0.015 42.3000n 0.015 42.3500n 0 43.8167n 0
+ 43.8667n 0.015 45.6333n 0.015 45.6833n 0)
Vdn cm inns pwl(
+ 0.0000n 0 0.4833n 0 0.5333n 0.015 2.3000n 0.015 2.3500n 0 3.8167n 0
+ 3.8667n -0.015 5.6333n -0.015 5.6833n 0 7.1500n 0 7.2000n 0.015 8.9667n 0.015
+ 9.0167n 0 10.4833n 0 10.5333n 0.015 12.3000n 0.015 12.3500n 0 13.8167n 0
+ 13.8667n -0.015 15.6333n -0.015 15.6833n 0 17.1500n 0 17.2000n -0.015 18.9667n -0.015
+ 19.0167n 0 20.4833n 0 20.5333n 0.2 22.3000n 0.2 22.3500n 0 23.8167n 0
+ 23.8667n -0.015 25.6333n -0.015 25.6833n 0 27.1500n 0 27.2000n -0.2 28.9667n -0.2
+ 29.0167n 0 30.4833n 0 30.5333n 0.015 32.3000n 0.015 32.3500n 0 33.8167n 0
+ 33.8667n -0.015 35.6333n -0.015 35.6833n 0 37.1500n 0 37.2000n 0.015 38.9667n 0.015
+ 39.0167n 0 40.4833n 0 40.5333n 0.015 42.3000n 0.015 42.3500n 0 43.8167n 0
+ 43.8667n 0.015 45.6333n 0.015 45.6833n 0)
Rinp inps inp 10k
Rinn inns inn 10k
Cwinp inp 0 10f
Cwinn inn 0 10f

* POWER-DOWN
* high for the first ns, then again from 42.5 ns, after a positive decision and with the clock running
Vpd pdsrc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 42.5n 0 42.55n {vdd})
Rpd pdsrc pd 1k

Xdut inp inn clk pd q vdda 0 latch
Xload q t vddls vddd 0 lshift
Cwq q 0 2f
Cwt t 0 20f

.save v(q) v(clk) v(vdda) i(vla) i(vclk)
.option method=gear

.control
set num_threads=1
tran 2p 300n 0 10p

let half = 0.5*v(vdda)[0]
let hi = 0.9*v(vdda)[0]
let lo = 0.1*v(vdda)[0]

* DECISION TIME
* clock and q crossing half of VDDA; cycles 1 and 7 fall, 2 and 9 rise, and 7 and 9 follow a
* 400 mV decision the other way
meas tran tc1 when v(clk)=half rise=2
meas tran tq1 when v(q)=half fall=1 from=tc1
meas tran tc2 when v(clk)=half rise=3
meas tran tq2 when v(q)=half rise=1 from=tc2
meas tran tc7 when v(clk)=half rise=8
meas tran tq7 when v(q)=half fall=1 from=tc7
meas tran tc9 when v(clk)=half rise=10
meas tran tq9 when v(q)=half rise=1 from=tc9
let worst = max(tq1-tc1, tq2-tc2)
let worst = max(worst, tq7-tc7)
let worst = max(worst, tq9-tc9)
let decide_ps = worst*1e12
print decide_ps

* SETTLING
* the same edges to 10 % or 90 % of VDDA
meas tran ts1 when v(q)=lo fall=1 from=tc1
meas tran ts2 when v(q)=hi rise=1 from=tc2
meas tran ts7 when v(q)=lo fall=1 from=tc7
meas tran ts9 when v(q)=hi rise=1 from=tc9
let worst = max(ts1-tc1, ts2-tc2)
let worst = max(worst, ts7-tc7)
let worst = max(worst, ts9-tc9)
let settle_ps = worst*1e12
print settle_ps

* CLOCK LOAD
* charge drawn by the clock pin over the first rising edge
meas tran qclk integ i(vclk) from=1.9n to=2.6n
let clk_load_ff = -qclk/v(vdda)[0]*1e15
print clk_load_ff

* WRONG DECISIONS
* q is read 1.3 ns after each rising edge and again just before the next one
linearize v(q) v(vdda)
let qv = v(q)
let qhalf = 0.5*v(vdda)[0]
compose want values 1 0 1 1 0 0 1 0 0 1 0 1
let errors = 0
let k = 0
while k < 12
  let i1 = floor((2.1e-9 + k*10e-9/3 + 1.3e-9)/2e-12)
  let i2 = floor((2.0e-9 + (k+1)*10e-9/3 - 0.02e-9)/2e-12)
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
setplot tran1

* POWER-DOWN
meas tran pd_q max v(q) from=43.5n to=300n
meas tran ipd avg i(vla) from=250n to=300n
let idd_pd_ua = -ipd*1e6
print idd_pd_ua
rusage totaltime
.endc
.end
