* bayneut trim code step 0111 to 1000, and the DAC's steps
.include benches/harness.inc
rsrc rfin  0 50
rld  rfout 0 50
.save i(vsupco)
.control
set num_threads=1

* step 0111 to 1000 at 400 ns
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
set i0111 = "$&m_ibefore"
set i1000 = "$&m_iafter"

* static codes 0000, 0001, 0010, 0100 and 1111, each from its own operating point
alterparam tsw = 1
set codes = ( 0 1 2 4 15 )
foreach code $codes
  let b3 = floor($code / 8)
  let b2 = floor(($code - 8 * b3) / 4)
  let b1 = floor(($code - 8 * b3 - 4 * b2) / 2)
  let b0 = $code - 8 * b3 - 4 * b2 - 2 * b1
  alterparam dlev3 = $&b3
  alterparam dlev2 = $&b2
  alterparam dlev1 = $&b1
  alterparam dlev0 = $&b0
  alterparam dnew3 = $&b3
  alterparam dnew2 = $&b2
  alterparam dnew1 = $&b1
  alterparam dnew0 = $&b0
  reset
  tran 0.2n 100n 50n
  meas tran m_icode avg i(vsupco) from=50n to=100n
  let icode = -m_icode
  set i$code = "$&icode"
  destroy all
end

* bit weights and the carry in end-point LSB
let lsb = ($i15 - $i0) / 15
let bit0_lsb = ($i1 - $i0) / lsb
let bit1_lsb = ($i2 - $i0) / lsb
let bit2_lsb = ($i4 - $i0) / lsb
let bit3_lsb = ($i1000 - $i0) / lsb
let carry_lsb = ($i1000 - $i0111) / lsb
let lsb_pct = 100 * lsb / $i15
let dnl_lsb = abs(carry_lsb - 1)
let errs = vector(4)
let errs[0] = abs(bit0_lsb - 1)
let errs[1] = abs(bit1_lsb - 2)
let errs[2] = abs(bit2_lsb - 4)
let errs[3] = abs(bit3_lsb - 8)
if vecmax(errs) gt dnl_lsb
  let dnl_lsb = vecmax(errs)
end
echo "bit0_lsb = $&bit0_lsb"
echo "bit1_lsb = $&bit1_lsb"
echo "bit2_lsb = $&bit2_lsb"
echo "bit3_lsb = $&bit3_lsb"
echo "carry_lsb = $&carry_lsb"
echo "lsb_pct = $&lsb_pct"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
