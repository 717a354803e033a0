ladder_dc: tap voltages of the ladder against the ideal division

* REFERENCES
* Each reference is driven through 2 ohm, as from an off-chip buffer and its bond wire.
* The ideal division is taken from the voltages at the ladder's own pins.
Vh vh 0 1.5625
Vl vl 0 0.9375
Rh vh vrefh 2
Rl vl vrefl 2

* LADDER
Xladder vrefh vrefl tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17
+ tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tp32 tp33 tp34 tp35 tp36
+ tp37 tp38 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18
+ tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 tn34 tn35 tn36 tn37
+ tn38 ladder

.control
set num_threads=1
op
let span = v(vrefh) - v(vrefl)
let reference_current_ma = (v(vh) - v(vrefh))/2*1e3
let tap_error_mv = 0
* p taps rise from vrefl and n taps fall from vrefh, one fortieth of the span a step
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38
  let p_error = abs(v(tp$k) - v(vrefl) - ($k + 1)/40*span)*1e3
  let n_error = abs(v(vrefh) - v(tn$k) - ($k + 1)/40*span)*1e3
  if p_error > tap_error_mv
    let tap_error_mv = p_error
  end
  if n_error > tap_error_mv
    let tap_error_mv = n_error
  end
end
print reference_current_ma
print tap_error_mv
.endc
.end
