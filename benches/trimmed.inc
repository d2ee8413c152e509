* trim at 27 C and 1.1 V before measuring
* Keep .save lines out of this file, because one drops the S-parameters of every deck that
* includes it. A deck with its own .save lists i(vsupco) there.
.csparam vdd_corner={vdd}
.control
set num_threads=1
op
let tcorner = @riref[temp]
set tcorner = "$&tcorner"
set vcorner = "$&vdd_corner"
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
  * reset brings the deck's .temp back, so set 27 C after it
  reset
  option temp=27
  * Take steps of up to 1 ns. The averaged currents agree with 0.2 ns steps to seven digits
  * at tt, fast and slow_cold, in under half the time.
  tran 1n 400n 300n
  meas tran m_trim_iq avg i(vsupco) from=300n to=400n
  let tnow = @riref[temp]
  if abs(tnow - 27) gt 0.01
    echo "trimmed: the trim step ran at $&tnow C, not 27 C"
    quit 1
  end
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
reset
option temp=$tcorner
echo "trim_code = $tcode"
.endc
