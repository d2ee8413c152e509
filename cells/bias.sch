v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: IREF -> HV NMOS input with its gate lifted by a PMOS level shift (ng) -> fixed and DAC sinks at itrim -> 1/38 copy of the PMOS diode on the HBT reference's collectors: the loop drives the base line ref through MB -> VBO, VBD through rppd ballast} -400 -800 0 0 0.50 0.50 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_iref lab=iref}
C {devices/opin.sym} -400 -570 0 0 {name=p_ng lab=ng}
C {devices/iopin.sym} -400 -540 0 0 {name=p_itrim lab=itrim}
C {devices/opin.sym} -400 -510 0 0 {name=p_vbo lab=vbo}
C {devices/opin.sym} -400 -480 0 0 {name=p_vbd lab=vbd}
C {devices/iopin.sym} -400 -450 0 0 {name=p_vcc lab=vcc}
C {devices/iopin.sym} -400 -420 0 0 {name=p_gnd lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=4u l=5u ng=2 m=35}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -220 -300 0 1 {name=l2 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {IREF input: 35 copies of the 4u/5u unit (ng=2), so one unit carries IREF/35 (2.9 uA); 20 um2 a unit,} -130 -330 0 0 0.20 0.20 {}
T {W/L 0.8 for Vdsat under 0.3 V. Its gate ng sits one MLS Vsg above its drain, so the pin is Vgs - Vsg (0.3 to 0.5 V).} -130 -316 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -500 0 0 {name=MLS model=sg13_lv_pmos spiceprefix=X w=20u l=1u ng=2 m=1}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l5 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -220 -500 0 1 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l8 sig_type=std_logic lab=ng}
T {level shift, LV PMOS follower from the pin up to ng: body tied to its source (own n-well) so Vsg has no body effect;} -130 -530 0 0 0.20 0.20 {}
T {Vsg 0.35 to 0.5 V stays under the HV input's Vth, so MN1 keeps at least 59 mV of saturation; L=1u for a steady Vth.} -130 -516 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} -600 -500 0 0 {name=RPU model=rhigh spiceprefix=X w=0.5u l=2.4u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} -600 -530 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -600 -470 0 0 {name=l10 sig_type=std_logic lab=ng}
T {MLS load, 4.8 squares of rhigh (6.5 kohm): 15 to 40 uA from VCC at 1.045 to 1.155 V, no headroom of a MOS source needed.} -560 -560 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=4u l=5u ng=2 m=30}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l11 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} -220 -100 0 1 {name=l12 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {fixed sink, 30 units = 0.8x of the nominal 37.5 units; the DAC adds 0 to 15 units} -130 -130 0 0 0.20 0.20 {}
T {of the same W/L (45/37.5 = 1.2x at code 15).} -130 -116 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=4 m=30}
C {devices/lab_pin.sym} -180 70 0 0 {name=l15 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} -220 100 0 1 {name=l16 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -180 130 0 0 {name=l17 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} -180 100 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {always-on copy of the DAC's unit switch (40u/0.13u a unit), 30 of them: the fixed sink sees the} -130 70 0 0 0.20 0.20 {}
T {same drop as a DAC unit (3 mV at tt, 19 mV at fast), with only 0.4 to 0.5 V of gate drive at itrim.} -130 84 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1100 -400 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l19 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l20 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l21 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {reference unit 1 of 4, Nx=1 like the pair units, own instance (own mismatch draw);} 1170 -430 0 0 0.20 0.20 {}
T {4 units at the pair density: 16/4 = 4x to the output pair, 10/4 to the driver.} 1170 -416 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1100 -240 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l23 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 1080 -240 0 1 {name=l24 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {reference unit 2 of 4, as QR1.} 1170 -270 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1100 -80 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 -110 0 0 {name=l27 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 1080 -80 0 1 {name=l28 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l29 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {reference unit 3 of 4, as QR1.} 1170 -110 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1100 80 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l31 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 1080 80 0 1 {name=l32 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1120 110 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {reference unit 4 of 4, as QR1.} 1170 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MPD model=sg13_lv_pmos spiceprefix=X w=78u l=0.65u ng=6 m=38}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l36 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l37 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l38 sig_type=std_logic lab=vcc}
T {PMOS diode on the reference's collectors, 38 units of 78u/0.65u ng=6 (4.5 mA, about 0.12 mA a unit):} 570 -330 0 0 0.20 0.20 {}
T {rc sits one Vsg (0.45 to 0.6 V) below VCC and follows it as the pair's collectors follow VCCO, so the} 570 -316 0 0 0.20 0.20 {}
T {reference needs no headroom of a source; Vbc is forward, up to 0.52 V at slow_cold at code 1111.} 570 -302 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MPC model=sg13_lv_pmos spiceprefix=X w=78u l=0.65u ng=6 m=1}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l39 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l40 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l41 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l42 sig_type=std_logic lab=vcc}
T {1/38 copy of MPD into itrim, where it meets the fixed and DAC sinks: the loop holds the reference at} 570 -130 0 0 0.20 0.20 {}
T {38 x (30 + code) units. Its Vsd (MB's Vsg) is close to MPD's, so the ratio holds at both supply ends.} 570 -116 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MB model=sg13_lv_pmos spiceprefix=X w=40u l=0.13u ng=4 m=1}
C {devices/lab_pin.sym} 520 70 0 0 {name=l43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 480 100 0 1 {name=l44 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 520 130 0 0 {name=l45 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 520 100 0 0 {name=l46 sig_type=std_logic lab=vcc}
T {pass device of the base line: carries only the base currents (under 0.1 mA), a short wide PMOS at} 570 70 0 0 0.20 0.20 {}
T {Vsd 0.07 to 0.2 V, in triode at slow_cold, where the loop's gain holds the current. Gate at itrim.} 570 84 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RZ model=rppd spiceprefix=X w=2u l=8.8u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 900 270 0 0 {name=l47 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 900 330 0 0 {name=l48 sig_type=std_logic lab=z}
T {loop zero, 4.4 squares of rppd (about 1.1 kohm) in series with CZ: phase margin against the poles at rc and ref.} 970 270 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CZ model=cap_cmim spiceprefix=X w=60u l=60u m=2}
C {devices/lab_pin.sym} 900 470 0 0 {name=l49 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 900 530 0 0 {name=l50 sig_type=std_logic lab=vcc}
T {dominant pole of the loop, 2 x 60u x 60u MIM (10.8 pF) to VCC, so MB's Vsg holds through a supply step;} 970 470 0 0 0.20 0.20 {}
T {the 0000 to 1000 step settles in about 100 ns, well inside the tester's wait.} 970 484 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=RR model=rppd spiceprefix=X w=10u l=6.35u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l51 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l52 sig_type=std_logic lab=rb}
T {reference base resistor, about 4 x (RBO + 3 ohm balun): the 4 units draw a quarter of} 1570 -430 0 0 0.20 0.20 {}
T {the pair base current, so both see the same base drop and beta cancels to first order.} 1570 -416 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=RBO model=rppd spiceprefix=X w=10u l=1.27u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1500 -130 0 0 {name=l53 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l54 sig_type=std_logic lab=vbo}
T {output-pair ballast, about 40 ohm: 16 x 40 = 640 ohm a unit over beta_min 300 = 2.1 ohm,} 1570 -130 0 0 0.20 0.20 {}
T {under a tenth of the unit re (28.5 ohm) + 1/gm (23 ohm) (R10).} 1570 -116 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RBD model=rppd spiceprefix=X w=10u l=2.27u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l55 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l56 sig_type=std_logic lab=vbd}
T {driver ballast, about 66 ohm: (66 + 3) x 10/4 = RR, same base drop as the reference;} 1570 170 0 0 0.20 0.20 {}
T {10 x 66 / 300 = 2.2 ohm a unit, under a tenth of its degeneration.} 1570 184 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 2200 -400 0 0 {name=RDO model=rppd spiceprefix=X w=40u l=0.5u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l57 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=l58 sig_type=std_logic lab=do}
T {damping in series with CDO, about 5 ohm: lowers the Q of the decoupling} 2270 -430 0 0 0.20 0.20 {}
T {with the base-path inductance, so the common-mode loop stays damped.} 2270 -416 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -200 0 0 {name=CDO model=cap_cmim spiceprefix=X w=40u l=40u m=2}
C {devices/lab_pin.sym} 2200 -230 0 0 {name=l59 sig_type=std_logic lab=do}
C {devices/lab_pin.sym} 2200 -170 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {VBO decoupling, 2 x 40u x 40u MIM (about 5 pF): RF ground for the common mode at the} 2270 -230 0 0 0.20 0.20 {}
T {interstage centre tap, far above the bias loop (sub-ns pole with the ballast).} 2270 -216 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 2200 100 0 0 {name=RDD model=rppd spiceprefix=X w=40u l=0.5u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l61 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l62 sig_type=std_logic lab=dd}
T {damping in series with CDD, about 5 ohm, as RDO.} 2270 70 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=CDD model=cap_cmim spiceprefix=X w=40u l=40u m=2}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l63 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l64 sig_type=std_logic lab=gnd}
T {VBD decoupling, same as CDO (input balun centre tap).} 2270 270 0 0 0.20 0.20 {}
