* bayneut bench harness
* Every source sits at its full level from time 0 (ramp = 0), so that each transient starts
* from a converged operating point at full supply; ramp = 1 brings them up from 0 in 1 ns.
* IREF comes from a PMOS mirror of kit devices on the macro's VCC (spice/iref_source.spice),
* with 100 uA times iref_scale pushed into its diode. vcc_drop lowers VCC alone below VCCO
* (an IR drop on the VCC feed). rdrive is each D pin's drive resistance; a very large one
* leaves the pins open. riref, on a node of its own, is the deck's thermometer (@riref[temp]).
.include spice/passives.spice
.include spice/wiring.spice
.include spice/iref_source.spice
.include spice/bayneut.spice
.param dlev3=0 dlev2=0 dlev1=0 dlev0=0 tsw=1 ramp=0 iref_scale=1 vcc_drop=0 rdrive=1k
.param dnew3={dlev3} dnew2={dlev2} dnew1={dlev1} dnew0={dlev0}
vsupcc  vccs  0 dc {vdd-vcc_drop} pwl(0 {(vdd-vcc_drop)*(1-ramp)} 1n {vdd-vcc_drop})
rfeedcc vccs  vcc  0.1
vsupco  vccos 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1n {vdd})
rfeedco vccos vcco 0.1
iiref   irefd 0 dc {100u*iref_scale} pwl(0 {100u*iref_scale*(1-ramp)} 1n {100u*iref_scale})
xsrc    iref irefd vcc iref_source
riref   rtherm 0 1meg
vd3 d3s 0 dc {dlev3*vdd} pwl(0 {dlev3*vdd} {tsw} {dlev3*vdd} {tsw+100p} {dnew3*vdd})
vd2 d2s 0 dc {dlev2*vdd} pwl(0 {dlev2*vdd} {tsw} {dlev2*vdd} {tsw+100p} {dnew2*vdd})
vd1 d1s 0 dc {dlev1*vdd} pwl(0 {dlev1*vdd} {tsw} {dlev1*vdd} {tsw+100p} {dnew1*vdd})
vd0 d0s 0 dc {dlev0*vdd} pwl(0 {dlev0*vdd} {tsw} {dlev0*vdd} {tsw+100p} {dnew0*vdd})
rd3 d3s d3 {rdrive}
rd2 d2s d2 {rdrive}
rd1 d1s d1 {rdrive}
rd0 d0s d0 {rdrive}
xamp rfin rfout vdet vdref iref d3 d2 d1 d0 vcc vcco 0 bayneut
