* bayneut top level
* Tuning capacitors are the kit's cap_cmim drawn square, w = l = sqrt(C / 1.5 fF/um2) from
* the area term of the kit's model card. Lg and Ld are the lumped parts of the output
* network, whose stability window `make window` shows with the core's wiring. The baluns and
* tuning capacitors come from `python -m bayneut.tune`, which maximises the least S21 from 76
* to 81 GHz over the locked corners and tt at -40 and 125 C, holding K >= 1.5, B1 >= 0.05
* and S11 <= -10 dB there, on the stages' ngspice data; the sp bench judges the result.
.subckt bayneut rfin rfout vdet vdref iref d3 d2 d1 d0 vcc vcco gnd
+ lpi=37.9p lsi=117p kmi=0.75 cpi=52.3f csi=2.5f
+ lpm=147p lsm=21.4p kmm=0.75 cpm=2.63f csm=35.2f
+ lpo=92.6p lso=278p kmo=0.75 cpo=2.4f cso=2.81f
+ lg=2.8p ld=1.6p
* input balun
* Each winding's DC resistance is 1 ohm per nH, from TopMetal2 at about 11 mohm a square and
* 8 um wide (100 pH is about 70 um of a one-turn winding, 9 squares, 0.1 ohm).
xbi   rfin gnd nbi_ct dbp dbn vbdt balun_q15 LP={lpi} LS={lsi} KM={kmi} KH=0 RDCP={lpi*1e9} RDCS={lsi*1e9}
xcpi  rfin gnd cap_cmim w={sqrt(cpi/1.5e-3)} l={sqrt(cpi/1.5e-3)} m=1
xcsi  dbp dbn cap_cmim w={sqrt(csi/1.5e-3)} l={sqrt(csi/1.5e-3)} m=1
* common-mode damping
* Put 30 ohm of rppd (10 um by 0.9 um) in each base-bias centre tap, because without it both
* stages oscillate in common mode near 30 GHz at tt. The crossed capacitors act as plain
* base-collector capacitance in common mode. Differential current does not flow in a centre
* tap, and the base currents drop about 1 mV. 60 ohm at the VBO tap alone let the driver
* oscillate instead.
xrcmd vbdt vbd gnd rppd w=10u l=0.9u m=1 b=0
xrcmo vbot vbo gnd rppd w=10u l=0.9u m=1 b=0
* driver
xdrv  dbp dbn dcp dcn gnd driver
* interstage balun
xbm   dcp dcn vcc inp inn vbot balun_q15 LP={lpm} LS={lsm} KM={kmm} KH=0 RDCP={lpm*1e9} RDCS={lsm*1e9}
xcpm  dcp dcn cap_cmim w={sqrt(cpm/1.5e-3)} l={sqrt(cpm/1.5e-3)} m=1
xcsm  inp inn cap_cmim w={sqrt(csm/1.5e-3)} l={sqrt(csm/1.5e-3)} m=1
* Lg and Ld
* The network is Lg = 15 pH and Ld = 12 pH from the Cneu node to the pair, of which the core's
* wiring (spice/wiring.spice) holds 10 pH a side at wire_scale = 1.
xlgp  inp bp ind_q15 L={lg} RDC=0.05
xlgn  inn bn ind_q15 L={lg} RDC=0.05
xldp  cp outp ind_q15 L={ld} RDC=0.05
xldn  cn outn ind_q15 L={ld} RDC=0.05
* base damping
* Put 450 ohm of rsil (0.5 by 32 um) across the output stage's base ports. It lets the output
* stage hold K > 1 with up to about 35 pH of base wiring at fast, where the inductive base
* otherwise gives the collectors a negative resistance near 58 GHz. rsil's +3100 ppm/K puts
* it near 300 ohm at fast (-40 C, res bcs) and near 650 ohm at slow (125 C, res wcs), so it
* damps most where the chain has the most gain. It carries no DC current.
xrbt  bp bn gnd rsil w=0.5u l=32u m=1 b=0
* drawn core and its wiring
* vbo and vbd reach the core (cvbo, cvbd) through its decoupling loops' inductance; the
* common-mode damping (xrcmo, xrcmd) and the benches' probes stay on the top level's vbo and vbd.
xwire inp inn bp bn cp cn outp outn vbo vbd cinp cinn cbp cbn ccp ccn coutp coutn cvbo cvbd core_wiring
xcore cinp cinn cbp cbn ccp ccn coutp coutn iref ng itrim cvbo cvbd vcc gnd core
* output balun
xbo   outp outn vcco rfout gnd nbo_ct balun_q15 LP={lpo} LS={lso} KM={kmo} KH=0 RDCP={lpo*1e9} RDCS={lso*1e9}
xcpo  outp outn cap_cmim w={sqrt(cpo/1.5e-3)} l={sqrt(cpo/1.5e-3)} m=1
xcso  rfout gnd cap_cmim w={sqrt(cso/1.5e-3)} l={sqrt(cso/1.5e-3)} m=1
* detector and trim DAC
* The DAC's sinks take the input's gate line ng, which the core brings out beside IREF.
xdet  outp outn vdet vdref vcc gnd detector
xdac  d3 d2 d1 d0 ng itrim vcc gnd trimdac
.ends bayneut
