* bayneut compression at 79 GHz
* Hold the time step to 0.1 ps, because gear's own step choice damps
* the 79 GHz carrier and reads 1.7 dB low against .sp (0.2 ps: 0.17 dB, 0.1 ps: 0.03 dB).
.include benches/harness.inc
.param frf=79e9 rfon=0 sweep=0 tfirst=45n thold={30n * (1 + sweep)}
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0
* sweep = 0 stops once 2 dBm out is bracketed; sweep = 1 (make compress) goes on to P1dB
.csparam full_sweep={sweep}
.csparam hold_first={tfirst}
.csparam hold_next={thold}
* One transient holds the drive at amplitudes a0..a7 (V, open circuit). The drive shifts
* the pair's DC current, and the bias loop takes it back with time constants of 2 to about
* 20 ns, so the first level is held 45 ns from rest and each step after it 30 ns. The
* deeper levels and 2 dB steps of sweep = 1 are held 60 ns, because at fast a 2 dB step
* past 2 dBm out still moved 0.004 dB in the last ns of 30. The first level starts 0.1 ns
* in, and the steps between levels take 20 ps.
* A B source's pwl takes one parameter a point, not an expression.
.param te0={0.1n + tfirst} te1={te0 + thold} te2={te1 + thold} te3={te2 + thold}
.param te4={te3 + thold} te5={te4 + thold} te6={te5 + thold} te7={te6 + thold + 1n}
.param ts1={te0 + 20p} ts2={te1 + 20p} ts3={te2 + 20p} ts4={te3 + 20p}
.param ts5={te4 + 20p} ts6={te5 + 20p} ts7={te6 + 20p}
bsig rfs 0 v = {rfon} * pwl(time, 0, 0, 0.1n, {a0}, {te0}, {a0}, {ts1}, {a1}, {te1}, {a1},
+ {ts2}, {a2}, {te2}, {a2}, {ts3}, {a3}, {te3}, {a3}, {ts4}, {a4}, {te4}, {a4}, {ts5}, {a5},
+ {te5}, {a5}, {ts6}, {a6}, {te6}, {a6}, {ts7}, {a7}, {te7}, {a7})
+ * sin(2 * 3.14159265358979 * frf * time)
rsrc rfs rfin 50
rld  rfout 0 50
.save i(vsupco) v(rfout) v(xamp.cp) v(xamp.cn)
.include benches/trimmed.inc
.control
set wrf = 4.96371639e11
* Keep the figures that outlive a transient in the const plot, which every plot sees
setplot const
* 40 cycles of 79 GHz
let tw = 0.5063291n
* A level counts as settled when its output moved by at most 0.002 dB over its last ns.
* With the bias loop's slowest time constant of about 20 ns, under 0.05 dB is still to come.
let settle_db = 0.002
let pins = vector(40)
let pouts = vector(40)
let comps = vector(40)
let vces = vector(40)
let moves = vector(40)
let nall = 0
let have2 = 0
let have1 = 0
let comp2 = 0
let vce2 = 0
let op1 = 0
let vce1 = 0
let used = -1
let tries = 0
let gss_db = 0
let p2 = 0

* Levels in dB over the input that gives 2 dBm out in small signal: two 1 dB apart for
* the row, and for P1dB seven from 2 dB below, 2 dB apart above 2 dB over
let lv = vector(8)
let nlev = 2
if full_sweep eq 1
  let lv[0] = -2
  let lv[1] = -1
  let lv[2] = 0
  let lv[3] = 1
  let lv[4] = 2
  let lv[5] = 4
  let lv[6] = 6
  let nlev = 7
end

* --- small-signal gain, -40 dBm in
let asmall = 2 * sqrt(2 * 50 * 1e-7)
alterparam rfon = 1
alterparam ramp = 0
alterparam a0 = $&asmall
alterparam a1 = $&asmall
reset
tran 0.5p 2.2n 0.5n 0.1p
let vc = v(rfout) * cos($wrf * time)
let vs = v(rfout) * sin($wrf * time)
meas tran m_ac integ vc from=1.6936709n to=2.2n
meas tran m_as integ vs from=1.6936709n to=2.2n
meas tran m_bc integ vc from=0.6936709n to=1.2n
meas tran m_bs integ vs from=0.6936709n to=1.2n
let const.gss_db = 10 * log10(((2 * m_ac / tw)^2 + (2 * m_as / tw)^2) / 100 / 1e-7)
let gmove = gss_db - 10 * log10(((2 * m_bc / tw)^2 + (2 * m_bs / tw)^2) / 100 / 1e-7)
echo "small signal: gain $&gss_db dB, moved $&gmove dB in the last ns"
if abs(gmove) gt settle_db
  echo "compress: the small-signal gain has not settled"
  quit 1
end
echo "gss_db = $&gss_db"
let const.p2 = 2 - gss_db

* --- one staircase, then two levels at a time above it until the figures are bracketed
while tries lt 6
  let k = 0
  while k lt 8
    let kk = k lt nlev ? k : nlev - 1
    let lk = p2 + lv[kk]
    let ak = 2 * sqrt(2 * 50 * 1e-3 * 10^(lk / 10))
    set ak = "$&ak"
    alterparam a$&k = $ak
    let k = k + 1
  end
  let tstop = 0.1n + hold_first + (nlev - 1) * hold_next
  set tstop = "$&tstop"
  reset
  tran 0.5p $tstop 0.5n 0.1p
  let vc = v(rfout) * cos($wrf * time)
  let vs = v(rfout) * sin($wrf * time)

  * read the last 40 cycles of each level, and the 40 cycles 1 ns before them
  let k = 0
  while k lt nlev
    let te = 0.1n + hold_first + k * hold_next
    let ts = te - tw
    let tb = te - 1n
    let tbs = tb - tw
    meas tran m_ac integ vc from=$&ts to=$&te
    meas tran m_as integ vs from=$&ts to=$&te
    meas tran m_bc integ vc from=$&tbs to=$&tb
    meas tran m_bs integ vs from=$&tbs to=$&tb
    meas tran m_vcp max v(xamp.cp) from=$&ts to=$&te
    meas tran m_vcn max v(xamp.cn) from=$&ts to=$&te
    let vce = (m_vcp + m_vcn + abs(m_vcp - m_vcn)) / 2
    let pin = p2 + lv[k]
    let pout = 10 * log10(((2 * m_ac / tw)^2 + (2 * m_as / tw)^2) / 100 / 1e-3)
    let move = pout - 10 * log10(((2 * m_bc / tw)^2 + (2 * m_bs / tw)^2) / 100 / 1e-3)
    let comp = gss_db - (pout - pin)
    echo "step: pin $&pin dBm, pout $&pout dBm, compression $&comp dB, vce peak $&vce V, moved $&move dB in the last ns"
    let const.pins[nall] = pin
    let const.pouts[nall] = pout
    let const.comps[nall] = comp
    let const.vces[nall] = vce
    let const.moves[nall] = move
    let const.nall = nall + 1
    let k = k + 1
  end

  * find the levels around 2 dBm out and around 1 dB compression
  let j = 0
  while j lt nall - 1
    if (have2 eq 0) and (pouts[j] lt 2) and (pouts[j + 1] ge 2)
      let const.comp2 = comps[j] + (comps[j + 1] - comps[j]) * (2 - pouts[j]) / (pouts[j + 1] - pouts[j])
      let const.vce2 = vces[j + 1]
      let const.have2 = 1
      let const.used = (used gt (j + 1)) ? used : (j + 1)
    end
    if (have1 eq 0) and (comps[j] lt 1) and (comps[j + 1] ge 1)
      let const.op1 = pouts[j] + (pouts[j + 1] - pouts[j]) * (1 - comps[j]) / (comps[j + 1] - comps[j])
      let const.vce1 = vces[j + 1]
      let const.have1 = 1
      let const.used = (used gt (j + 1)) ? used : (j + 1)
    end
    let j = j + 1
  end
  if (have2 eq 1) and ((full_sweep eq 0) or (have1 eq 1))
    break
  end
  if (have2 eq 0) and (pouts[0] ge 2)
    echo "compress: the lowest level is past 2 dBm out, so no level brackets it"
    quit 1
  end
  if (full_sweep eq 1) and (have1 eq 0) and (comps[0] ge 1)
    echo "compress: the lowest level is past 1 dB compression, so no level brackets it"
    quit 1
  end

  * Next, the highest level again and one above it. A level alone from rest settles more
  * slowly than a step from a held level.
  let const.lv[0] = lv[nlev - 1]
  let const.lv[1] = lv[0] + 1 + full_sweep
  let const.nlev = 2
  let const.tries = tries + 1
end

* every level up to the last one read must have settled
let j = 0
while j le used
  if abs(moves[j]) gt settle_db
    let pj = pins[j]
    let mj = moves[j]
    echo "compress: the level at $&pj dBm in moved $&mj dB in its last ns, so it has not settled"
    quit 1
  end
  let j = j + 1
end
if have2 eq 0
  echo "compress: 2 dBm out not bracketed by the levels"
  quit 1
end
echo "comp_db = $&comp2"
echo "vce_2dbm_v = $&vce2"
if full_sweep eq 1
  if have1 eq 0
    echo "compress: 1 dB compression not bracketed by the levels"
    quit 1
  end
  echo "op1db_dbm = $&op1"
  echo "vce_peak_v = $&vce1"
end
.endc
.end
