* compress: gain compression at 79 GHz, the macro at its trimmed code. A 79 GHz sine from a
* 50 ohm source into rfin, rfout into 50 ohm. Each drive level is its own transient of 6 ns
* (the bias network and the devices' self-heating settle), and the fundamental is taken
* from the last 1 ns (79 periods) by a discrete Fourier sum. Each transient starts from the
* operating point at full supply (ramp = 0), the sine from 0.5 ns on:
*   a = (2/T) int v cos(wt) dt, b = (2/T) int v sin(wt) dt, P = (a^2 + b^2) / (2 x 50 ohm).
* Drive steps up in 1 dB from 10 dB below the level that would give 2 dBm out at the small-
* signal gain, until both 2 dBm out and 1 dB of compression are passed (at most 20 steps;
* a run that reaches neither stops with an error and prints no figure). Figures:
*   gss_db      small-signal gain (drive -40 dBm)
*   comp_db     gain compression at 2 dBm out (interpolated between the two levels around it)
*   op1db_dbm   output power at 1 dB compression (interpolated)
*   vce_peak_v  largest collector-emitter voltage of the output pair at the first level past
*               1 dB compression (emitters are at ground: the collectors' peak voltage)
.include benches/harness.inc
.param pin_dbm=-40 frf=79e9 rfon=0
* rfon = 0 keeps the RF idle during the trim (benches/trimmed.inc); the deck then sets it
.param vsrc={rfon * 2 * sqrt(2 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}
vsrc rfs 0 dc 0 sin(0 {vsrc} {frf} 0.5n)
rsrc rfs rfin 50
rld  rfout 0 50
.save v(rfout) v(xamp.cp) v(xamp.cn)
.include benches/trimmed.inc
.control
set wrf = 4.96371639e11
* --- small signal
alterparam rfon = 1
alterparam ramp = 0
alterparam pin_dbm = -40
reset
tran 0.5p 6n 5n
let vc = v(rfout) * cos($wrf * time)
let vs = v(rfout) * sin($wrf * time)
meas tran m_ac integ vc from=5n to=6n
meas tran m_as integ vs from=5n to=6n
let pout = ((2 * m_ac / 1n)^2 + (2 * m_as / 1n)^2) / 100
let gss_db = 10 * log10(pout / 1e-7)
set gss = "$&gss_db"
echo "gss_db = $&gss_db"
* --- large signal: 1 dB steps
let p0 = 2 - gss_db - 10
set pin = "$&p0"
set pprev = 0
set cprev = 0
set pinprev = 0
set have2 = 0
set have1 = 0
set nstep = 0
repeat 20
  alterparam pin_dbm = $pin
  reset
  tran 0.5p 6n 5n
  let vc = v(rfout) * cos($wrf * time)
  let vs = v(rfout) * sin($wrf * time)
  meas tran m_ac integ vc from=5n to=6n
  meas tran m_as integ vs from=5n to=6n
  let pout = 10 * log10(((2 * m_ac / 1n)^2 + (2 * m_as / 1n)^2) / 100 / 1e-3)
  let comp = $gss - (pout - $pin)
  let vce = max(vecmax(v(xamp.cp)), vecmax(v(xamp.cn)))
  echo "step: pin $pin dBm, pout $&pout dBm, compression $&comp dB, vce peak $&vce V"
  if ($nstep > 0)
    if ($have2 eq 0)
      if (pout ge 2)
        let c2 = $cprev + (comp - $cprev) * (2 - $pprev) / (pout - $pprev)
        set comp2 = "$&c2"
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
  end
  set pprev = "$&pout"
  set cprev = "$&comp"
  let pn = $pin + 1
  set pin = "$&pn"
  set nstep = 1
end
if ($have1 eq 0)
  echo "compress: 1 dB compression not reached within 20 dB of drive"
  quit 1
end
if ($have2 eq 0)
  echo "compress: 2 dBm out not reached within 20 dB of drive"
  quit 1
end
echo "comp_db = $comp2"
echo "op1db_dbm = $op1"
echo "vce_peak_v = $vpk"
.endc
.end
