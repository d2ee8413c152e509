* Bench harness shared by the whole-circuit decks (sp, compress, dc, cmkick, det, codestep):
* the macro between its supplies, bias reference and trim pins, as the architecture's Ports
* section drives them. Each deck adds its own RF ports on rfin and rfout.
*  - VCC and VCCO each from {vdd} through 0.1 ohm of feed (a supply's real source impedance),
*    ramped from 0 in 1 ns (ramp = 1: a transient that starts the macro from cold and reads its
*    idle currents once start-up has settled); an RF transient sets ramp = 0 and starts from
*    the operating point at full supply. The DC value serves the .sp operating point.
*  - IREF: 100 uA from a bench source with 1 Mohm in parallel (riref), from the VCC rail.
*    riref also serves as the deck's thermometer (@riref[temp]).
*  - D[3:0]: CMOS levels through 1 kohm; benches/trimmed.inc sets them to the trimmed code
*    (dlevN). A deck that steps the code sets dnewN and tsw: each pin moves from dlevN to
*    dnewN at tsw with a 100 ps edge (by default tsw lies past any run: static levels).
.include spice/passives.spice
.include spice/core.spice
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
