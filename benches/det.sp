* bayneut power detector at 79 GHz
* One transient steps the drive through six 10 ns levels (the filter's time constant is 3 ns)
* with the step held to 0.1 ps, as in the compression bench.
.include benches/harness.inc
.param frf=79e9 rfon=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0
* a bench signal source: amplitude (V, open circuit) a1..a6 in 10 ns steps from 1 ns on
bsig rfs 0 v = {rfon} * pwl(time, 0, 0, 1n, {a1}, 11n, {a1}, 11.02n, {a2}, 21n, {a2}, 21.02n, {a3},
+ 31n, {a3}, 31.02n, {a4}, 41n, {a4}, 41.02n, {a5}, 51n, {a5}, 51.02n, {a6}, 70n, {a6})
+ * sin(2 * 3.14159265358979 * frf * time)
rsrc rfs rfin 50
rld  rfout 0 50
.save i(vsupco) v(rfout) v(vdet) v(vdref)
.include benches/trimmed.inc
.control
set wrf = 4.96371639e11
* --- small-signal gain, one 3 ns run at -40 dBm in
let asmall = 2 * sqrt(2 * 50 * 1e-7)
alterparam rfon = 1
alterparam ramp = 0
alterparam a1 = $&asmall
alterparam a2 = $&asmall
alterparam a3 = $&asmall
alterparam a4 = $&asmall
alterparam a5 = $&asmall
alterparam a6 = $&asmall
reset
tran 0.5p 4n 3n 0.1p
let vc = v(rfout) * cos($wrf * time)
let vs = v(rfout) * sin($wrf * time)
meas tran m_ac integ vc from=3n to=4n
meas tran m_as integ vs from=3n to=4n
let gss = 10 * log10(((2 * m_ac / 1n)^2 + (2 * m_as / 1n)^2) / 100 / 1e-7)
set gss = "$&gss"
* --- six steps. The sixth reaches 2 dBm out where the stage compresses by more than 1 dB
* there (slow with the passives at Q = 13.5).
let tg1 = -12 - $gss
let tg2 = -8 - $gss
let tg3 = -4 - $gss
let tg4 = 0 - $gss
let tg5 = 3 - $gss
let tg6 = 6 - $gss
let a1 = 2 * sqrt(2 * 50 * 1e-3 * 10^(tg1 / 10))
let a2 = 2 * sqrt(2 * 50 * 1e-3 * 10^(tg2 / 10))
let a3 = 2 * sqrt(2 * 50 * 1e-3 * 10^(tg3 / 10))
let a4 = 2 * sqrt(2 * 50 * 1e-3 * 10^(tg4 / 10))
let a5 = 2 * sqrt(2 * 50 * 1e-3 * 10^(tg5 / 10))
let a6 = 2 * sqrt(2 * 50 * 1e-3 * 10^(tg6 / 10))
alterparam a1 = $&a1
alterparam a2 = $&a2
alterparam a3 = $&a3
alterparam a4 = $&a4
alterparam a5 = $&a5
alterparam a6 = $&a6
reset
tran 0.8p 61n 0.5n 0.1p
let vc = v(rfout) * cos($wrf * time)
let vs = v(rfout) * sin($wrf * time)
let vd = (v(vdet) - v(vdref)) * 1e3
meas tran m_vref avg v(vdref) from=0.5n to=1n
let vdref_mv = m_vref * 1e3
* step k ends at 11n + 10n (k - 1)
let pk = vector(6)
let dk = vector(6)
let k = 0
foreach tend 11n 21n 31n 41n 51n 61n
  let te = $tend
  let ts = te - 1n
  let tm = te - 2n
  meas tran m_ac integ vc from=$&ts to=$&te
  meas tran m_as integ vs from=$&ts to=$&te
  meas tran m_vd avg vd from=$&tm to=$&te
  let pk[k] = 10 * log10(((2 * m_ac / 1n)^2 + (2 * m_as / 1n)^2) / 100 / 1e-3)
  let dk[k] = m_vd
  let pnow = pk[k]
  let dnow = dk[k]
  echo "step: pout $&pnow dBm, vdet - vdref $&dnow mV"
  let k = k + 1
end
* interpolate VDET - VDREF at -10, 0 and 2 dBm out between the steps around each
let want = vector(3)
let want[0] = -10
let want[1] = 0
let want[2] = 2
let got = vector(3)
let j = 0
repeat 3
  let w = want[j]
  let ii = 0
  let found = 0
  repeat 5
    if ((pk[ii] le w) and (pk[ii + 1] ge w))
      let got[j] = dk[ii] + (dk[ii + 1] - dk[ii]) * (w - pk[ii]) / (pk[ii + 1] - pk[ii])
      let found = 1
    end
    let ii = ii + 1
  end
  if (found eq 0)
    echo "det: output power $&w dBm not bracketed by the steps"
    quit 1
  end
  let j = j + 1
end
let vdet_m10dbm_mv = got[0]
let vdet_0dbm_mv = got[1]
let vdet_2dbm_mv = got[2]
echo "vdet_m10dbm_mv = $&vdet_m10dbm_mv"
echo "vdet_0dbm_mv = $&vdet_0dbm_mv"
echo "vdet_2dbm_mv = $&vdet_2dbm_mv"
echo "vdref_mv = $&vdref_mv"
.endc
.end
