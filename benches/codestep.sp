* codestep: bias stability after the trim code's major carry, D[3:0] 0111 -> 1000 (each pin
* through 1 kohm with a 100 ps edge, all at once at 400 ns, after start-up has settled).
* RF idle (50 ohm on rfin and rfout). Figures:
*   overshoot  largest excursion of I(VCCO) beyond its final value, in the step's direction,
*              as a share of the step (0 when it never passes the final value)
*   settle_ns  time from the code edge until I(VCCO) stays within 10 % of the step of its
*              final value (the mean of the last 50 ns, 750 to 800 ns)
*   step_ma    the step itself, I(1000) - I(0111)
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
