* bayneut idle currents
* Read every current from a transient, because a failed operating point silently becomes a
* transient one and leaves the bias wherever it stalled.
.include benches/harness.inc
rsrc rfin  0 50
rld  rfout 0 50

* replicas of the devices that carry bias current, for Vds - Vdsat, their terminals at the
* voltages that the circuit's own devices see. MS2 and the DAC's switches work in triode.
* MB, the bias loop's pass device, feeds REF at one Vbe from VCC, which leaves it about
* 70 mV at 1.045 V and -40 C: its margin is printed on its own (pass_margin_mv).
er_vcc    r_vcc    0 vcc 0 1
er_iref   r_iref   0 iref 0 1
er_irefd  r_irefd  0 irefd 0 1
er_ng     r_ng     0 xamp.ng 0 1
er_sf     r_sf     0 xamp.xcore.xbias.sf 0 1
er_itrim  r_itrim  0 xamp.itrim 0 1
er_rc     r_rc     0 xamp.xcore.xbias.rc 0 1
er_ref    r_ref    0 xamp.xcore.xbias.ref 0 1
er_x0     r_x0     0 xamp.xdac.x0 0 1
er_x1     r_x1     0 xamp.xdac.x1 0 1
er_x2     r_x2     0 xamp.xdac.x2 0 1
er_x3     r_x3     0 xamp.xdac.x3 0 1
xrmn1  r_iref  r_ng    0       0       sg13_hv_nmos w=4u l=5u ng=2 mm_ok=0
xrmn2  r_sf    r_ng    0       0       sg13_hv_nmos w=4u l=5u ng=2 mm_ok=0
xrmpc  r_itrim r_rc    r_vcc   r_vcc   sg13_lv_pmos w=78u l=0.65u ng=6 mm_ok=0
xrmb   r_ref   r_itrim r_vcc   r_vcc   sg13_lv_pmos w=40u l=0.13u ng=4 mm_ok=0
xrmls  0       r_iref  r_ng    r_ng    sg13_lv_pmos w=20u l=1u ng=2 mm_ok=0
xrdac0 r_x0    r_ng    0       0       sg13_hv_nmos w=9u l=11.25u ng=2 mm_ok=0
xrdac1 r_x1    r_ng    0       0       sg13_hv_nmos w=9u l=11.25u ng=2 mm_ok=0
xrdac2 r_x2    r_ng    0       0       sg13_hv_nmos w=9u l=11.25u ng=2 mm_ok=0
xrdac3 r_x3    r_ng    0       0       sg13_hv_nmos w=9u l=11.25u ng=2 mm_ok=0
xrsrc  r_iref  r_irefd r_vcc   r_vcc   sg13_lv_pmos w=80u l=2u ng=8 mm_ok=0
.save i(vsupcc) i(vsupco) v(iref) @r.xamp.xbm.rpa[i] @r.xamp.xbm.rpb[i]
+ v(xamp.itrim) v(xamp.xdac.x0) v(xamp.xdac.x1) v(xamp.xdac.x2) v(xamp.xdac.x3)
.include benches/trimmed.inc
.control
tran 0.2n 400n 300n
meas tran m_icc avg i(vsupcc) from=300n to=400n
meas tran m_ico avg i(vsupco) from=300n to=400n
meas tran m_vir avg v(iref) from=300n to=400n
meas tran m_ira avg @r.xamp.xbm.rpa[i] from=300n to=400n
meas tran m_irb avg @r.xamp.xbm.rpb[i] from=300n to=400n
let vddv = $vcorner
let iq_ma = -m_ico * 1e3
let icc_ma = -m_icc * 1e3
let pdc_mw = vddv * (icc_ma + iq_ma)
let idrv_ma = (m_irb - m_ira) * 1e3
let v_iref = m_vir
echo "pdc_mw = $&pdc_mw"
echo "iq_ma = $&iq_ma"
echo "idrv_ma = $&idrv_ma"
echo "icc_ma = $&icc_ma"
echo "v_iref = $&v_iref"
set ico = "$&m_ico"
* the trimmed current at both supply ends (same code, same temperature)
alterparam vdd = 1.045
reset
tran 0.2n 400n 300n
meas tran m_ilo avg i(vsupco) from=300n to=400n
set ilo = "$&m_ilo"
alterparam vdd = 1.155
reset
tran 0.2n 400n 300n
meas tran m_ihi avg i(vsupco) from=300n to=400n
let iq_dvdd_pct = 100 * (m_ihi - $ilo) / $ico
echo "iq_dvdd_pct = $&iq_dvdd_pct"

* trimmed current with VCC alone 30 mV below VCCO
alterparam vdd = $vcorner
alterparam vcc_drop = 0.03
reset
tran 0.2n 400n 300n
meas tran m_idrop avg i(vsupco) from=300n to=400n
let iq_vccdrop_pct = 100 * abs(m_idrop / $ico - 1)
echo "iq_vccdrop_pct = $&iq_vccdrop_pct"
alterparam vcc_drop = 0

* codes 0000 and 1111: Vds - Vdsat of each replica at the transient's end
set least = 1
set pass_least = 1
foreach level 0 1
  alterparam dlev3 = $level
  alterparam dlev2 = $level
  alterparam dlev1 = $level
  alterparam dlev0 = $level
  alterparam dnew3 = $level
  alterparam dnew2 = $level
  alterparam dnew1 = $level
  alterparam dnew0 = $level
  reset
  tran 0.2n 200n 100n
  meas tran m_icode avg i(vsupco) from=100n to=200n
  set icode$level = "$&m_icode"
  let sat = vector(9)
  let sat[0] = @n.xrmn1.nsg13_hv_nmos[vsat]
  let sat[1] = @n.xrmn2.nsg13_hv_nmos[vsat]
  let sat[2] = @n.xrmpc.nsg13_lv_pmos[vsat]
  let sat[3] = @n.xrmls.nsg13_lv_pmos[vsat]
  let sat[4] = @n.xrdac0.nsg13_hv_nmos[vsat]
  let sat[5] = @n.xrdac1.nsg13_hv_nmos[vsat]
  let sat[6] = @n.xrdac2.nsg13_hv_nmos[vsat]
  let sat[7] = @n.xrdac3.nsg13_hv_nmos[vsat]
  let sat[8] = @n.xrsrc.nsg13_lv_pmos[vsat]
  echo "margins at code level $level: $&sat"
  let low = vecmin(sat)
  if low lt $least
    set least = "$&low"
  end
  let pass = @n.xrmb.nsg13_lv_pmos[vsat]
  if pass lt $pass_least
    set pass_least = "$&pass"
  end
end
let sat_margin_mv = $least * 1e3
let pass_margin_mv = $pass_least * 1e3

* the largest drop of an on steering switch, from the last transient (code 1111)
let across0 = v(xamp.itrim) - v(xamp.xdac.x0)
meas tran m_drop0 avg across0 from=100n to=200n
let across1 = v(xamp.itrim) - v(xamp.xdac.x1)
meas tran m_drop1 avg across1 from=100n to=200n
let across2 = v(xamp.itrim) - v(xamp.xdac.x2)
meas tran m_drop2 avg across2 from=100n to=200n
let across3 = v(xamp.itrim) - v(xamp.xdac.x3)
meas tran m_drop3 avg across3 from=100n to=200n
let drops = vector(4)
let drops[0] = m_drop0
let drops[1] = m_drop1
let drops[2] = m_drop2
let drops[3] = m_drop3
let sw_drop_mv = vecmax(drops) * 1e3
echo "sat_margin_mv = $&sat_margin_mv"
echo "pass_margin_mv = $&pass_margin_mv"
echo "sw_drop_mv = $&sw_drop_mv"

* D[3:0] left open, their sources at 1: the pull-downs must give code 0000's current
alterparam rdrive = 1e12
reset
tran 0.2n 200n 100n
meas tran m_iopen avg i(vsupco) from=100n to=200n
let iq_open_err_pct = 100 * abs(m_iopen / $icode0 - 1)
echo "iq_open_err_pct = $&iq_open_err_pct"
.endc
.end
