* bayneut idle currents
* Read every current from a transient, because a failed operating point silently becomes a
* transient one and leaves the bias wherever it stalled.
.include benches/harness.inc
rsrc rfin  0 50
rld  rfout 0 50
.save i(vsupcc) i(vsupco) v(iref) @r.xamp.xbm.rpa[i] @r.xamp.xbm.rpb[i]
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
.endc
.end
