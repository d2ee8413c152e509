* bayneut S-parameters, 1 to 200 GHz
.include benches/harness.inc
vp1 rfin  0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
.include benches/trimmed.inc
.control
sp lin 399 1e9 200e9
let fr = frequency
let inb = (fr ge 75.99e9) * (fr le 81.01e9)
let s21db = db(S_2_1)
let s11db = db(S_1_1)
let big = 1e3
let s21_min_db = vecmin(s21db * inb + big * (1 - inb))
let s21_max_db = vecmax(s21db * inb - big * (1 - inb))
let s11_max_db = vecmax(s11db * inb - big * (1 - inb))
let ripple_db = s21_max_db - s21_min_db
let at79 = (fr ge 78.99e9) * (fr le 79.01e9)
let s21_79_db = vecmax(s21db * at79 - big * (1 - at79))
let dd = S_1_1 * S_2_2 - S_1_2 * S_2_1
let kf = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dd)^2) / (2 * mag(S_1_2 * S_2_1))
let b1f = 1 + mag(S_1_1)^2 - mag(S_2_2)^2 - mag(dd)^2
let k_min = vecmin(kf)
let b1_min = vecmin(b1f)
echo "s21_min_db = $&s21_min_db"
echo "s11_max_db = $&s11_max_db"
echo "ripple_db = $&ripple_db"
echo "s21_79_db = $&s21_79_db"
echo "k_min = $&k_min"
echo "b1_min = $&b1_min"
* keep the curves for the datasheet's plots
set wr_singlescale
set wr_vecnames
wrdata sp_curves.txt s21db s11db kf b1f
.endc
.end
