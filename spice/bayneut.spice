* bayneut top level
* Tuning capacitors are the kit's cap_cmim drawn square, w = l = sqrt(C / 1.5 fF/um2) from
* the area term of the kit's model card. Lg, Ld and Cneu come from `make embed`. The baluns
* and tuning capacitors were set at tt for S21 and S11 across 76 to 81 GHz with K > 1 (the
* sp bench at tt), and have not yet been chosen against the slow and fast corners.
.subckt bayneut rfin rfout vdet vdref iref d3 d2 d1 d0 vcc vcco gnd
+ lpi=31.6p lsi=121p kmi=0.75 cpi=42.3f csi=2.41f
+ lpm=795p lsm=144p kmm=0.75 cpm=28.2f csm=3.31f
+ lpo=99.3p lso=98.7p kmo=0.75 cpo=42.4f cso=3.37f
+ lg=15p ld=40p
* --- input balun: primary rfin-gnd (single-ended 50 ohm), secondary to the driver's bases,
*     centre tap = VBD. Each winding's DC resistance is taken as 1 ohm per nH of its
*     inductance (TopMetal2 at about 11 mohm a square, 8 um wide: 100 pH is about 70 um
*     of a one-turn winding, 9 squares, 0.1 ohm)
xbi   rfin gnd nbi_ct dbp dbn vbdt balun_q15 LP={lpi} LS={lsi} KM={kmi} KH=0 RDCP={lpi*1e9} RDCS={lsi*1e9}
xcpi  rfin gnd cap_cmim w={sqrt(cpi/1.5e-3)} l={sqrt(cpi/1.5e-3)} m=1
xcsi  dbp dbn cap_cmim w={sqrt(csi/1.5e-3)} l={sqrt(csi/1.5e-3)} m=1
* --- common-mode damping at the two base-bias centre taps: 30 ohm of rppd (w = 10 um,
*     l = 0.9 um: 30.4 ohm at tt) between each secondary's centre tap and the bias's
*     decoupled VBD / VBO. Differential current does not flow in a centre tap, so the
*     differential gain is untouched; the common mode sees 30 ohm in its base loop. Without
*     them, both stages (crossed caps act as plain base-collector capacitance in common mode,
*     with inductive base and collector loads) oscillate in common mode near 30 GHz at tt,
*     from the operating point (design-failure log: common-mode oscillation). At tt, 10 to 40
*     ohm at the VBO tap alone damps it, 60 ohm there lets the driver oscillate instead; 20 to
*     30 ohm at both taps damps it at tt, slow, slow_cold and skew_under. The base currents
*     (about 40 uA) drop about 1 mV across them.
xrcmd vbdt vbd gnd rppd w=10u l=0.9u m=1 b=0
xrcmo vbot vbo gnd rppd w=10u l=0.9u m=1 b=0
* --- driver: 5 + 5 units, Cn1 crossed
xdrv  dbp dbn dcp dcn gnd driver
* --- interstage balun: primary = driver collectors, centre tap = VCC; secondary = Lg outer
*     nodes, centre tap = VBO (R1: a centre tap on each winding)
xbm   dcp dcn vcc inp inn vbot balun_q15 LP={lpm} LS={lsm} KM={kmm} KH=0 RDCP={lpm*1e9} RDCS={lsm*1e9}
xcpm  dcp dcn cap_cmim w={sqrt(cpm/1.5e-3)} l={sqrt(cpm/1.5e-3)} m=1
xcsm  inp inn cap_cmim w={sqrt(csm/1.5e-3)} l={sqrt(csm/1.5e-3)} m=1
* --- output stage's series inductances (lumped, outside the drawn core)
xlgp  inp bp ind_q15 L={lg} RDC=0.05
xlgn  inn bn ind_q15 L={lg} RDC=0.05
xldp  cp outp ind_q15 L={ld} RDC=0.05
xldn  cn outn ind_q15 L={ld} RDC=0.05
* --- drawn core: output pair with Cneu, and the bias
xcore inp inn bp bn cp cn outp outn iref itrim vbo vbd vcc gnd core
* --- output balun: primary = Ld outer nodes, centre tap = VCCO; secondary single-ended
xbo   outp outn vcco rfout gnd nbo_ct balun_q15 LP={lpo} LS={lso} KM={kmo} KH=0 RDCP={lpo*1e9} RDCS={lso*1e9}
xcpo  outp outn cap_cmim w={sqrt(cpo/1.5e-3)} l={sqrt(cpo/1.5e-3)} m=1
xcso  rfout gnd cap_cmim w={sqrt(cso/1.5e-3)} l={sqrt(cso/1.5e-3)} m=1
* --- detector on the output, trim DAC beside the bias
xdet  outp outn vdet vdref vcc gnd detector
xdac  d3 d2 d1 d0 iref itrim gnd trimdac
.ends bayneut
