* bayneut bench harness
* Ramp the supplies and IREF from 0 in 1 ns for idle transients (ramp = 1), because the HBT's
* self-heating stalls when started cold at zero current. RF transients set ramp = 0 and start
* from the operating point. riref doubles as the deck's thermometer (@riref[temp]).
.include spice/passives.spice
.include spice/wiring.spice
.include spice/bayneut.spice
.param dlev3=0 dlev2=0 dlev1=0 dlev0=0 tsw=1 ramp=1
.param dnew3={dlev3} dnew2={dlev2} dnew1={dlev1} dnew0={dlev0}
vsupcc  vccs  0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1n {vdd})
rfeedcc vccs  vcc  0.1
vsupco  vccos 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1n {vdd})
rfeedco vccos vcco 0.1
iiref   vccs iref dc 100u pwl(0 {100u*(1-ramp)} 1n 100u)
riref   iref 0 1meg
vd3 d3s 0 dc {dlev3*vdd} pwl(0 {dlev3*vdd} {tsw} {dlev3*vdd} {tsw+100p} {dnew3*vdd})
vd2 d2s 0 dc {dlev2*vdd} pwl(0 {dlev2*vdd} {tsw} {dlev2*vdd} {tsw+100p} {dnew2*vdd})
vd1 d1s 0 dc {dlev1*vdd} pwl(0 {dlev1*vdd} {tsw} {dlev1*vdd} {tsw+100p} {dnew1*vdd})
vd0 d0s 0 dc {dlev0*vdd} pwl(0 {dlev0*vdd} {tsw} {dlev0*vdd} {tsw+100p} {dnew0*vdd})
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
xamp rfin rfout vdet vdref iref d3 d2 d1 d0 vcc vcco 0 bayneut
