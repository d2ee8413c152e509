* bayneut kick response
* Hold the time step to 0.1 ps, because gear's own step choice damps the late ringing and
* flatters the decay. A decay of exactly 0 means that the late window no longer moves at
* the solver's tolerance.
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
.save i(vsupco) v(xamp.dcp) v(xamp.dcn) v(xamp.cp) v(xamp.cn)
.include benches/trimmed.inc
.control
* kicks 1..4: drv_cm, out_cm, drv_dm, out_dm (numbers: the control language compares numbers)
set worst = 0
foreach k 1 2 3 4
  if ($k eq 1)
    alterparam kd = 1
    alterparam ko = 0
    alterparam kdm = 0
    set kick = drv_cm
  end
  if ($k eq 2)
    alterparam kd = 0
    alterparam ko = 1
    alterparam kdm = 0
    set kick = out_cm
  end
  if ($k eq 3)
    alterparam kd = 1
    alterparam ko = 0
    alterparam kdm = 1
    set kick = drv_dm
  end
  if ($k eq 4)
    alterparam kd = 0
    alterparam ko = 1
    alterparam kdm = 1
    set kick = out_dm
  end
  alterparam ramp = 0
  reset
  tran 0.5p 3n 0 0.1p
  if ($k eq 1)
    let w = (v(xamp.dcp) + v(xamp.dcn)) / 2
  end
  if ($k eq 2)
    let w = (v(xamp.cp) + v(xamp.cn)) / 2
  end
  if ($k eq 3)
    let w = v(xamp.dcp) - v(xamp.dcn)
  end
  if ($k eq 4)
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
