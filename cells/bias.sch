v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: IREF -> HV NMOS mirror (0.8x fixed share) -> itrim -> LV PMOS mirror, input cascoded to V(ref) -> 4-unit HBT reference -> VBO, VBD through rppd ballast} -400 -700 0 0 0.50 0.50 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_iref lab=iref}
C {devices/iopin.sym} -400 -570 0 0 {name=p_itrim lab=itrim}
C {devices/opin.sym} -400 -540 0 0 {name=p_vbo lab=vbo}
C {devices/opin.sym} -400 -510 0 0 {name=p_vbd lab=vbd}
C {devices/iopin.sym} -400 -480 0 0 {name=p_vcc lab=vcc}
C {devices/iopin.sym} -400 -450 0 0 {name=p_gnd lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=4u l=5u ng=2 m=35}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -220 -300 0 1 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {IREF diode: 35 copies of the 4u/5u unit (ng=2), so one unit carries IREF/35 (2.9 uA);} -130 -330 0 0 0.20 0.20 {}
T {20 um2 a unit for matching (DNL 0.1 LSB), W/L 0.8 for Vgs 0.86 V and Vdsat under 0.3 V.} -130 -316 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=4u l=5u ng=2 m=30}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l5 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} -220 -100 0 1 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {fixed sink, 30 units = 0.8x of the nominal 37.5 units; the DAC adds 0 to 15} -130 -130 0 0 0.20 0.20 {}
T {units of the same unit (45/37.5 = 1.2x at code 15).} -130 -116 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=1 m=30}
C {devices/lab_pin.sym} -180 70 0 0 {name=l9 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} -220 100 0 1 {name=l10 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -180 130 0 0 {name=l11 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} -180 100 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {always-on copy of the DAC drain switch, 30 unit switches: the fixed sink} -130 70 0 0 0.20 0.20 {}
T {sees the same few-mV drain drop as the DAC units.} -130 84 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=78u l=0.65u ng=6 m=1}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l14 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l15 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l16 sig_type=std_logic lab=vcc}
T {mirror input, one 78u/0.65u ng=6 unit: LV (HV Vth is too high at 1.045 V), wide for moderate inversion} 570 -330 0 0 0.20 0.20 {}
T {(Vdsat 0.10 V); drain a held at V(ref) by MP3, so MP1 and MP2 see the same Vsd at any VCC;} 570 -316 0 0 0.20 0.20 {}
T {L=0.65u sets the gate-node charge: the code-step kick stays small, tau about 15 ns.} 570 -302 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=78u l=0.65u ng=6 m=42}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l18 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l19 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l20 sig_type=std_logic lab=vcc}
T {mirror output, 42 units of MP1: about 4.5 mA into the reference (18 mA in the pair at code 7.5);} 570 -130 0 0 0.20 0.20 {}
T {Vsd 0.16 V at 1.045 V, 27 C against Vdsat 0.10 V; same Vsd as MP1, so the ratio holds cold too.} 570 -116 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=18}
C {devices/lab_pin.sym} 520 70 0 0 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 480 100 0 1 {name=l22 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 520 130 0 0 {name=l23 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 520 100 0 0 {name=l24 sig_type=std_logic lab=vcc}
T {cascode closing the input loop (itrim = mirror gate), 18 units of 4u/0.5u: its source a} 570 70 0 0 0.20 0.20 {}
T {sits one Vsg above vc, i.e. at V(ref), since MP4 runs at the same density.} 570 84 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MP4 model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1}
C {devices/lab_pin.sym} 520 270 0 0 {name=l25 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 480 300 0 1 {name=l26 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 520 330 0 0 {name=l27 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 520 300 0 0 {name=l28 sig_type=std_logic lab=vcc}
T {level shift for MP3, one unit of MP3 at 1/18 of its current: vc = V(ref) - Vsg;} 570 270 0 0 0.20 0.20 {}
T {same bulk (vcc) and source voltage as MP3, so the Vsg cancel.} 570 284 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP5 model=sg13_lv_pmos spiceprefix=X w=3u l=0.65u ng=1 m=1}
C {devices/lab_pin.sym} 920 270 0 0 {name=l29 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 880 300 0 1 {name=l30 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 920 330 0 0 {name=l31 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 920 300 0 0 {name=l32 sig_type=std_logic lab=vcc}
T {copy of MP1 at 1/18 of its width: MP4 bias that tracks the code, so MP3 and MP4} 970 270 0 0 0.20 0.20 {}
T {keep the same density and a stays at V(ref) at every code (PMOS near triode when cold).} 970 284 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MN5 model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 920 470 0 0 {name=l33 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 880 500 0 1 {name=l34 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 920 530 0 0 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 920 500 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {returns the MP5 current to MN6, 1:1; 1u/1u LV, long enough for 10 % matching (not critical).} 970 470 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MN6 model=sg13_lv_nmos spiceprefix=X w=1u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 920 670 0 0 {name=l37 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 880 700 0 1 {name=l38 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 920 730 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 920 700 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {sinks the MP4 bias from vc (vc near 0.37 V, LV NMOS stays saturated).} 970 670 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1100 -400 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l41 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l42 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {reference unit 1 of 4, Nx=1 like the pair units, own instance (own mismatch draw);} 1170 -430 0 0 0.20 0.20 {}
T {4 units at the pair density: 16/4 = 4x to the output pair, 10/4 to the driver.} 1170 -416 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1100 -240 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l45 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l46 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l47 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {reference unit 2 of 4, Nx=1 like the pair units, own instance (own mismatch draw);} 1170 -270 0 0 0.20 0.20 {}
T {4 units at the pair density: 16/4 = 4x to the output pair, 10/4 to the driver.} 1170 -256 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1100 -80 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l49 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1080 -80 0 1 {name=l50 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {reference unit 3 of 4, Nx=1 like the pair units, own instance (own mismatch draw);} 1170 -110 0 0 0.20 0.20 {}
T {4 units at the pair density: 16/4 = 4x to the output pair, 10/4 to the driver.} 1170 -96 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1100 80 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l53 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1080 80 0 1 {name=l54 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l55 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {reference unit 4 of 4, Nx=1 like the pair units, own instance (own mismatch draw);} 1170 50 0 0 0.20 0.20 {}
T {4 units at the pair density: 16/4 = 4x to the output pair, 10/4 to the driver.} 1170 64 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=RR model=rppd spiceprefix=X w=10u l=6.35u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l57 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l58 sig_type=std_logic lab=rb}
T {reference base resistor, about 4 x (RBO + 3 ohm balun): the 4 units draw a quarter of} 1570 -430 0 0 0.20 0.20 {}
T {the pair base current, so both see the same base drop and beta cancels to first order.} 1570 -416 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=RBO model=rppd spiceprefix=X w=10u l=1.27u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l59 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l60 sig_type=std_logic lab=vbo}
T {output-pair ballast, about 40 ohm: 16 x 40 = 640 ohm a unit over beta_min 300 = 2.1 ohm,} 1570 -130 0 0 0.20 0.20 {}
T {under a tenth of the unit re (28.5 ohm) + 1/gm (23 ohm) (R10).} 1570 -116 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RBD model=rppd spiceprefix=X w=10u l=2.27u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l61 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l62 sig_type=std_logic lab=vbd}
T {driver ballast, about 66 ohm: (66 + 3) x 10/4 = RR, same base drop as the reference;} 1570 170 0 0 0.20 0.20 {}
T {10 x 66 / 300 = 2.2 ohm a unit, under a tenth of its degeneration.} 1570 184 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 2200 -400 0 0 {name=RDO model=rppd spiceprefix=X w=40u l=0.5u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l63 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=l64 sig_type=std_logic lab=do}
T {damping in series with CDO, about 5 ohm: lowers the Q of the decoupling} 2270 -430 0 0 0.20 0.20 {}
T {with the base-path inductance, so the common-mode loop stays damped.} 2270 -416 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -200 0 0 {name=CDO model=cap_cmim spiceprefix=X w=40u l=40u m=2}
C {devices/lab_pin.sym} 2200 -230 0 0 {name=l65 sig_type=std_logic lab=do}
C {devices/lab_pin.sym} 2200 -170 0 0 {name=l66 sig_type=std_logic lab=gnd}
T {VBO decoupling, 2 x 40u x 40u MIM (about 5 pF): RF ground for the common mode at the} 2270 -230 0 0 0.20 0.20 {}
T {interstage centre tap, far above the bias loop (sub-ns pole with the ballast).} 2270 -216 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 2200 100 0 0 {name=RDD model=rppd spiceprefix=X w=40u l=0.5u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l67 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l68 sig_type=std_logic lab=dd}
T {damping in series with CDD, about 5 ohm, as RDO.} 2270 70 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=CDD model=cap_cmim spiceprefix=X w=40u l=40u m=2}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l69 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l70 sig_type=std_logic lab=gnd}
T {VBD decoupling, same as CDO (input balun centre tap).} 2270 270 0 0 0.20 0.20 {}
