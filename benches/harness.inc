* Bench harness shared by the whole-circuit decks (sp, compress, dc, cmkick, det, codestep):
* the macro between its supplies, bias reference and trim pins, as the architecture's Ports
* section drives them. Each deck adds its own RF ports on rfin and rfout.
*  - VCC and VCCO each from {vdd} through 0.1 ohm of feed (a supply's real source impedance),
*    ramped from 0 in 1 ns (the kit's HBT self-heating stalls when started cold at zero current);
*    the DC value serves the .sp operating point.
*  - IREF: 100 uA from a bench source with 1 Mohm in parallel (riref), from the VCC rail.
*    riref also serves as the deck's thermometer (@riref[temp]).
*  - D[3:0]: static CMOS levels through 1 kohm; benches/trimmed.inc sets them to the trimmed code.
.include spice/passives.spice
.include spice/core.spice
.include spice/bayneut.spice
.param dlev3=0 dlev2=0 dlev1=0 dlev0=0
vsupcc  vccs  0 dc {vdd} pwl(0 0 1n {vdd})
rfeedcc vccs  vcc  0.1
vsupco  vccos 0 dc {vdd} pwl(0 0 1n {vdd})
rfeedco vccos vcco 0.1
iiref   vccs iref dc 100u pwl(0 0 1n 100u)
riref   iref 0 1meg
vd3 d3s 0 dc {dlev3*vdd}
vd2 d2s 0 dc {dlev2*vdd}
vd1 d1s 0 dc {dlev1*vdd}
vd0 d0s 0 dc {dlev0*vdd}
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
xamp rfin rfout vdet vdref iref d3 d2 d1 d0 vcc vcco 0 bayneut
