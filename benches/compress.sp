* bayneut compression at 79 GHz
* Hold the time step to 0.1 ps, because gear's own step choice damps
* the 79 GHz carrier and reads 1.7 dB low against .sp (0.2 ps: 0.17 dB, 0.1 ps: 0.03 dB).
.include benches/harness.inc
.param pin_dbm=-40 frf=79e9 rfon=0 sweep=0
* sweep = 0 stops once 2 dBm out is bracketed; sweep = 1 (make compress) goes on to P1dB
.csparam full_sweep={sweep}
* rfon = 0 keeps the RF idle during the trim (benches/trimmed.inc); the deck then sets it
.param vsrc={rfon * 2 * sqrt(2 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}
vsrc rfs 0 dc 0 sin(0 {vsrc} {frf} 0.1n)
rsrc rfs rfin 50
rld  rfout 0 50
.save i(vsupco) v(rfout) v(xamp.cp) v(xamp.cn)
.include benches/trimmed.inc
.control
set wrf = 4.96371639e11
* small-signal gain
alterparam rfon = 1
alterparam ramp = 0
alterparam pin_dbm = -40
reset
tran 0.5p 1.21n 0.7n 0.1p
let vc = v(rfout) * cos($wrf * time)
let vs = v(rfout) * sin($wrf * time)
meas tran m_ac integ vc from=0.7n to=1.2063291n
meas tran m_as integ vs from=0.7n to=1.2063291n
let pout = ((2 * m_ac / 0.5063291n)^2 + (2 * m_as / 0.5063291n)^2) / 100
let gss_db = 10 * log10(pout / 1e-7)
set gss = "$&gss_db"
echo "gss_db = $&gss_db"
* step the drive up from just below 2 dBm out, on to 1 dB compression when sweep = 1
let p0 = 2 - gss_db - 0.5
set pin = "$&p0"
set pprev = 0
set cprev = 0
set pinprev = 0
set have2 = 0
set have1 = 0
set nstep = 0
repeat 10
  alterparam pin_dbm = $pin
  reset
  tran 0.5p 1.21n 0.7n 0.1p
  let vc = v(rfout) * cos($wrf * time)
  let vs = v(rfout) * sin($wrf * time)
  meas tran m_ac integ vc from=0.7n to=1.2063291n
  meas tran m_as integ vs from=0.7n to=1.2063291n
  let pout = 10 * log10(((2 * m_ac / 0.5063291n)^2 + (2 * m_as / 0.5063291n)^2) / 100 / 1e-3)
  let comp = $gss - (pout - $pin)
  let vce = max(vecmax(v(xamp.cp)), vecmax(v(xamp.cn)))
  echo "step: pin $pin dBm, pout $&pout dBm, compression $&comp dB, vce peak $&vce V"
  if ($nstep > 0)
    if ($have2 eq 0)
      if (pout ge 2)
        let c2 = $cprev + (comp - $cprev) * (2 - $pprev) / (pout - $pprev)
        set comp2 = "$&c2"
        set vpk2 = "$&vce"
        set have2 = 1
      end
    end
    if ($have1 eq 0)
      if (comp ge 1)
        let o1 = $pprev + (pout - $pprev) * (1 - $cprev) / (comp - $cprev)
        set op1 = "$&o1"
        set vpk = "$&vce"
        set have1 = 1
      end
    end
    if ($have1 + $have2 eq 2)
      break
    end
    if ($have2 eq 1)
      if (full_sweep eq 0)
        break
      end
    end
  end
  set pprev = "$&pout"
  set cprev = "$&comp"
  let pn = $pin + 1 + $have2
  set pin = "$&pn"
  set nstep = 1
end
if ($have2 eq 0)
  echo "compress: 2 dBm out not reached in 10 levels"
  quit 1
end
echo "comp_db = $comp2"
echo "vce_2dbm_v = $vpk2"
if (full_sweep eq 1)
  if ($have1 eq 0)
    echo "compress: 1 dB compression not reached in 10 levels"
    quit 1
  end
  echo "op1db_dbm = $op1"
  echo "vce_peak_v = $vpk"
end
.endc
.end
