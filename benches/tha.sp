tha bench: held common mode, gain, HD3 and full-scale error behind clockgen and an array stand-in

.param tclk={1/300e6}
.param tedge=50p
.param fullscale=0.7
.param vicm=0.9
.param tstep=1.2n
.param nsine=64
.param sinebin=29
.param jsine=21
.param warmup=3
.param tsine={(warmup+15)*tclk+tstep}
.param fin={sinebin/nsine/tclk}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcm vcm 0 1.25
vrefh vrefh 0 {1.25+0.3125}
vrefl vrefl 0 {1.25-0.3125}
ibias vdda nbias 40u

* CLOCK
* clk falls at every multiple of tclk, and each falling edge samples
vclk clksrc 0 pulse(0 {vdd} {tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clksrc clk 50
xclk clk phi1 phi1e phi2 clk_latch clk_dig vdda 0 clockgen
cw1 phi1 0 20f
cw1e phi1e 0 20f
cw2 phi2 0 20f

* CLOCK LOADS
* 31 StrongARM clock inputs (tail nfet and two reset pfets each) and one
* level shifter input
xtail 0 clk_latch 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=31
xreset vdda clk_latch vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=62
cwl clk_latch 0 150f
xlsn 0 clk_dig 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsp vdda clk_dig vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwd clk_dig 0 5f

* INPUT
* After three warm-up cycles come five DC levels of three samples each (-FS,
* -FS/4, 0, +FS/4, +FS), stepped 1.2 ns after a sampling edge once the input
* switches are open, then a coherent sine of full-scale amplitude, 29 cycles
* in 64 samples (135.9 MHz).
vdcp sdp 0 pwl(0 {vicm-fullscale/2}
+ {(warmup+3)*tclk+tstep} {vicm-fullscale/2} {(warmup+3)*tclk+tstep+50p} {vicm-fullscale/8}
+ {(warmup+6)*tclk+tstep} {vicm-fullscale/8} {(warmup+6)*tclk+tstep+50p} {vicm}
+ {(warmup+9)*tclk+tstep} {vicm} {(warmup+9)*tclk+tstep+50p} {vicm+fullscale/8}
+ {(warmup+12)*tclk+tstep} {vicm+fullscale/8} {(warmup+12)*tclk+tstep+50p} {vicm+fullscale/2}
+ {(warmup+15)*tclk+tstep} {vicm+fullscale/2} {(warmup+15)*tclk+tstep+50p} {vicm})
vdcn sdn 0 pwl(0 {vicm+fullscale/2}
+ {(warmup+3)*tclk+tstep} {vicm+fullscale/2} {(warmup+3)*tclk+tstep+50p} {vicm+fullscale/8}
+ {(warmup+6)*tclk+tstep} {vicm+fullscale/8} {(warmup+6)*tclk+tstep+50p} {vicm}
+ {(warmup+9)*tclk+tstep} {vicm} {(warmup+9)*tclk+tstep+50p} {vicm-fullscale/8}
+ {(warmup+12)*tclk+tstep} {vicm-fullscale/8} {(warmup+12)*tclk+tstep+50p} {vicm-fullscale/2}
+ {(warmup+15)*tclk+tstep} {vicm-fullscale/2} {(warmup+15)*tclk+tstep+50p} {vicm})
vsinp sp sdp sin(0 {fullscale/2} {fin} {tsine})
vsinn sn sdn sin(0 {-fullscale/2} {fin} {tsine})
rsp sp vinp 50
rsn sn vinn 50

xtha vinp vinn vcm phi1 phi1e phi2 vhp vhn vdda 0 tha

* ARRAY STAND-IN
* 39 four-input units with W/L 11/0.75 pairs, 40 uA tails and 2.5 kohm loads,
* without the averaging resistors, in groups of three on every third tap of
* a string from vrefl to vrefh (tap k at vcm + (k - 19) 15.625 mV)
xs0 vrefl tap1 sky130_fd_pr__res_generic_po w=2 l=4
xs1 tap1 tap4 sky130_fd_pr__res_generic_po w=2 l=6
xs2 tap4 tap7 sky130_fd_pr__res_generic_po w=2 l=6
xs3 tap7 tap10 sky130_fd_pr__res_generic_po w=2 l=6
xs4 tap10 tap13 sky130_fd_pr__res_generic_po w=2 l=6
xs5 tap13 tap16 sky130_fd_pr__res_generic_po w=2 l=6
xs6 tap16 tap19 sky130_fd_pr__res_generic_po w=2 l=6
xs7 tap19 tap22 sky130_fd_pr__res_generic_po w=2 l=6
xs8 tap22 tap25 sky130_fd_pr__res_generic_po w=2 l=6
xs9 tap25 tap28 sky130_fd_pr__res_generic_po w=2 l=6
xs10 tap28 tap31 sky130_fd_pr__res_generic_po w=2 l=6
xs11 tap31 tap34 sky130_fd_pr__res_generic_po w=2 l=6
xs12 tap34 tap37 sky130_fd_pr__res_generic_po w=2 l=6
xs13 tap37 vrefh sky130_fd_pr__res_generic_po w=2 l=4
xu1 vhp vhn tap1 tap37 nbias vdda 0 standin_unit m=3
xu4 vhp vhn tap4 tap34 nbias vdda 0 standin_unit m=3
xu7 vhp vhn tap7 tap31 nbias vdda 0 standin_unit m=3
xu10 vhp vhn tap10 tap28 nbias vdda 0 standin_unit m=3
xu13 vhp vhn tap13 tap25 nbias vdda 0 standin_unit m=3
xu16 vhp vhn tap16 tap22 nbias vdda 0 standin_unit m=3
xu19 vhp vhn tap19 tap19 nbias vdda 0 standin_unit m=3
xu22 vhp vhn tap22 tap16 nbias vdda 0 standin_unit m=3
xu25 vhp vhn tap25 tap13 nbias vdda 0 standin_unit m=3
xu28 vhp vhn tap28 tap10 nbias vdda 0 standin_unit m=3
xu31 vhp vhn tap31 tap7 nbias vdda 0 standin_unit m=3
xu34 vhp vhn tap34 tap4 nbias vdda 0 standin_unit m=3
xu37 vhp vhn tap37 tap1 nbias vdda 0 standin_unit m=3
xmirror nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.subckt standin_unit vhp vhn tapp tapn nbias vdda vss
xa outn vhp tailp vss sky130_fd_pr__nfet_01v8 w=11 l=0.75 ad=3.19 as=3.19 pd=22.58 ps=22.58
xb outp tapp tailp vss sky130_fd_pr__nfet_01v8 w=11 l=0.75 ad=3.19 as=3.19 pd=22.58 ps=22.58
xc outp vhn tailn vss sky130_fd_pr__nfet_01v8 w=11 l=0.75 ad=3.19 as=3.19 pd=22.58 ps=22.58
xd outn tapn tailn vss sky130_fd_pr__nfet_01v8 w=11 l=0.75 ad=3.19 as=3.19 pd=22.58 ps=22.58
xtp tailp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn tailn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp vdda outp vss sky130_fd_pr__res_high_po w=0.35 l=1.7
xrn vdda outn vss sky130_fd_pr__res_high_po w=0.35 l=1.7
.ends standin_unit

.csparam tclk={tclk}
.csparam fullscale={fullscale}
.csparam nsine={nsine}
.csparam sinebin={sinebin}
.csparam jsine={jsine}
.csparam warmup={warmup}
.csparam levels=5
.csparam cycles=3
.csparam tstop={(jsine+nsine-1)*tclk+2.2n}

.control
set num_threads=1
save clk clk_latch vhp vhn sp sn vcm
tran 20p $&tstop 0 50p

* WAVEFORMS AND PLAN FOR murflash.tha
set wr_vecnames
set wr_singlescale
wrdata tha_wave.txt v(clk) v(clk_latch) v(vhp) v(vhn) v(sp) v(sn) v(vcm)
wrdata tha_plan.txt tclk fullscale warmup levels cycles jsine nsine sinebin
rusage totaltime
.endc
.end
