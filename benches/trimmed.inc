* The product's trim, run first in every whole-circuit deck that includes this file, so that
* the bench measures the macro at the code its own die would ship with (architecture, Trim
* procedure): at 27 C and 1.1 V, RF idle, a four-step binary search of D[3:0], MSB first from
* 0000; each step sets the next bit, waits 400 ns (start-up and the bias's settling), and
* reads the compare bit I(VCCO) <= 18.24 mA from the mean over the last 100 ns; the bit
* stays set while the compare bit is 1. Then the deck's own corner temperature and supply
* are restored and the code stays on the pins. Prints trim_code (decimal).
* Needs benches/harness.inc (sources vsupco, vd3..vd0, parameters vdd, dlev3..dlev0, riref).
.csparam vdd_corner={vdd}
.save i(vsupco)
.control
set num_threads=1
op
let tcorner = @riref[temp]
set tcorner = "$&tcorner"
set vcorner = "$&vdd_corner"
option temp=27
alterparam vdd=1.1
set tcode = 0
set tbit = 8
repeat 4
  let trial = $tcode + $tbit
  let b3 = floor(trial / 8)
  let b2 = floor((trial - 8 * b3) / 4)
  let b1 = floor((trial - 8 * b3 - 4 * b2) / 2)
  let b0 = trial - 8 * b3 - 4 * b2 - 2 * b1
  alterparam dlev3 = $&b3
  alterparam dlev2 = $&b2
  alterparam dlev1 = $&b1
  alterparam dlev0 = $&b0
  set ttrial = "$&trial"
  reset
  tran 0.2n 400n 300n
  meas tran m_trim_iq avg i(vsupco) from=300n to=400n
  let iq = -m_trim_iq
  if iq le 18.24e-3
    set tcode = $ttrial
  end
  let tb = $tbit / 2
  set tbit = "$&tb"
end
let code = $tcode
let b3 = floor(code / 8)
let b2 = floor((code - 8 * b3) / 4)
let b1 = floor((code - 8 * b3 - 4 * b2) / 2)
let b0 = code - 8 * b3 - 4 * b2 - 2 * b1
alterparam dlev3 = $&b3
alterparam dlev2 = $&b2
alterparam dlev1 = $&b1
alterparam dlev0 = $&b0
alterparam vdd = $vcorner
option temp=$tcorner
reset
echo "trim_code = $tcode"
.endc
