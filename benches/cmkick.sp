* cmkick: ringing of the macro after a kick, at its trimmed code (RF ports in 50 ohm).
* A 20 ps current pulse of 200 uA from a bench current source is injected into both bases of
* one stage at a time, either in common mode (the same current into each base) or
* differentially (into one base and out of the other), 0.5 ns into a transient that starts
* from the operating point at full supply (ramp = 0).
* For each of the four kicks, the response is read on that stage's collectors: their common
* mode (vp + vn)/2 for a common-mode kick, their difference vp - vn for a differential one.
* The decay is the late over the early peak-to-peak: early 0 to 0.5 ns after the kick, late
* 2.0 to 2.5 ns after it (about 160 periods of 79 GHz later). Figures:
*   cm_decay   the worst of the four decays (a differential oscillation between the stages
*              shows up in the differential kicks; a common-mode loop in the others)
*   cm_drv_cm, cm_out_cm, cm_drv_dm, cm_out_dm  each decay
.include benches/harness.inc
rsrc rfin  0 50
rld  rfout 0 50
.param kd=0 ko=0 kdm=0
* kick sources: ikd* into the driver's bases, iko* into the output stage's bases.
* kd, ko select the stage; kdm = 0 common mode, 1 differential (n side reversed)
ikdp 0 xamp.dbp dc 0 pwl(0 0 0.5n 0 0.505n {200u*kd} 0.525n {200u*kd} 0.53n 0)
ikdn 0 xamp.dbn dc 0 pwl(0 0 0.5n 0 0.505n {200u*kd*(1-2*kdm)} 0.525n {200u*kd*(1-2*kdm)} 0.53n 0)
ikop 0 xamp.bp  dc 0 pwl(0 0 0.5n 0 0.505n {200u*ko} 0.525n {200u*ko} 0.53n 0)
ikon 0 xamp.bn  dc 0 pwl(0 0 0.5n 0 0.505n {200u*ko*(1-2*kdm)} 0.525n {200u*ko*(1-2*kdm)} 0.53n 0)
.save v(xamp.dcp) v(xamp.dcn) v(xamp.cp) v(xamp.cn)
.include benches/trimmed.inc
.control
set worst = 0
foreach kick drv_cm out_cm drv_dm out_dm
  if ($kick eq drv_cm)
    alterparam kd = 1
    alterparam ko = 0
    alterparam kdm = 0
  end
  if ($kick eq out_cm)
    alterparam kd = 0
    alterparam ko = 1
    alterparam kdm = 0
  end
  if ($kick eq drv_dm)
    alterparam kd = 1
    alterparam ko = 0
    alterparam kdm = 1
  end
  if ($kick eq out_dm)
    alterparam kd = 0
    alterparam ko = 1
    alterparam kdm = 1
  end
  alterparam ramp = 0
  reset
  tran 0.5p 3n
  if ($kick eq drv_cm)
    let w = (v(xamp.dcp) + v(xamp.dcn)) / 2
  end
  if ($kick eq out_cm)
    let w = (v(xamp.cp) + v(xamp.cn)) / 2
  end
  if ($kick eq drv_dm)
    let w = v(xamp.dcp) - v(xamp.dcn)
  end
  if ($kick eq out_dm)
    let w = v(xamp.cp) - v(xamp.cn)
  end
  meas tran m_e_hi max w from=0.5n to=1n
  meas tran m_e_lo min w from=0.5n to=1n
  meas tran m_l_hi max w from=2.5n to=3n
  meas tran m_l_lo min w from=2.5n to=3n
  let decay = (m_l_hi - m_l_lo) / (m_e_hi - m_e_lo)
  echo "cm_$kick = $&decay"
  if (decay gt $worst)
    set worst = "$&decay"
  end
end
echo "cm_decay = $worst"
.endc
.end
