* bayneut trim code step 0111 to 1000
.include benches/harness.inc
rsrc rfin  0 50
rld  rfout 0 50
.save i(vsupco)
.control
set num_threads=1
alterparam dlev3 = 0
alterparam dlev2 = 1
alterparam dlev1 = 1
alterparam dlev0 = 1
alterparam dnew3 = 1
alterparam dnew2 = 0
alterparam dnew1 = 0
alterparam dnew0 = 0
alterparam tsw = 400n
reset
tran 0.1n 800n 300n
let iq = -i(vsupco)
meas tran m_ibefore avg iq from=350n to=400n
meas tran m_iafter avg iq from=750n to=800n
let step = m_iafter - m_ibefore
let sgn = step / abs(step)
let late = time ge 400n
let beyond = (iq - m_iafter) * sgn * late
let overshoot = vecmax(beyond) / abs(step)
if overshoot lt 0
  let overshoot = 0
end
let outside = (abs(iq - m_iafter) gt 0.1 * abs(step)) * late
let settle_ns = (vecmax(time * outside) - 400n) * 1e9
if settle_ns lt 0
  let settle_ns = 0
end
let step_ma = step * 1e3
echo "overshoot = $&overshoot"
echo "settle_ns = $&settle_ns"
echo "step_ma = $&step_ma"
.endc
.end
