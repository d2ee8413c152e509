v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: binary-weighted HV NMOS sinks (1, 2, 4, 8 units) on the input's gate line ng; each bit steers its sink to itrim or, through a dump switch, to VCC} -400 -800 0 0 0.50 0.50 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_d3 lab=d3}
C {devices/ipin.sym} -400 -570 0 0 {name=p_d2 lab=d2}
C {devices/ipin.sym} -400 -540 0 0 {name=p_d1 lab=d1}
C {devices/ipin.sym} -400 -510 0 0 {name=p_d0 lab=d0}
C {devices/ipin.sym} -400 -480 0 0 {name=p_ng lab=ng}
C {devices/iopin.sym} -400 -450 0 0 {name=p_itrim lab=itrim}
C {devices/iopin.sym} -400 -420 0 0 {name=p_vcc lab=vcc}
C {devices/iopin.sym} -400 -390 0 0 {name=p_gnd lab=gnd}
T {Each bit k below is 2^k copies of one unit: sink MN, steering switch MS, dump switch MD, charge dummy MC.} -400 -340 0 0 0.25 0.25 {}
T {sink: HV NMOS 9u/11.25u ng=2, W/L 0.8 as the input's 4u/5u unit (IREF/35 a unit), five times its area, so that} -400 -320 0 0 0.20 0.20 {}
T {the bits and the 0111 to 1000 step hold 1 LSB +-0.03 LSB sigma; its drain always sees itrim or VCC, never collapses.} -400 -306 0 0 0.20 0.20 {}
T {switches: LV NMOS 40u/0.13u a unit, as the fixed sink's copy in the bias cell: drop under 10 mV with 0.4 V of drive.} -400 -292 0 0 0.20 0.20 {}
T {charge dummy: half a switch's width, source and drain on itrim, gate on the inverse bit: cancels the switch's channel charge.} -400 -278 0 0 0.20 0.20 {}
T {pull-down: 147 squares of rhigh (200 kohm), 5.5 uA at 1.1 V: an open pin reads 0 (code 0000, 0.8x, a safe state).} -400 -264 0 0 0.20 0.20 {}
T {inverter: LV 4u/0.13u over 2u/0.13u, the inverse bit for MD and MC.} -400 -250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=9u l=11.25u ng=2 m=1}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} -20 100 0 1 {name=l2 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MS0 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=4 m=1}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l6 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MD0 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=4 m=1}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l10 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l11 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MC0 model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=2 m=1}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 180 100 0 1 {name=l14 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} -20 300 0 1 {name=l18 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 420 0 0 {name=l21 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} -20 450 0 1 {name=l22 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 20 480 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 450 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} -200 300 0 0 {name=RP0 model=rhigh spiceprefix=X w=0.5u l=73.5u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} -200 270 0 0 {name=l25 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} -200 330 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {bit 0: 1 unit} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=9u l=11.25u ng=2 m=2}
C {devices/lab_pin.sym} 620 70 0 0 {name=l27 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 580 100 0 1 {name=l28 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 130 0 0 {name=l29 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 620 100 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MS1 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=4 m=2}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l31 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l32 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l33 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=4 m=2}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l36 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l37 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MC1 model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=2 m=2}
C {devices/lab_pin.sym} 820 70 0 0 {name=l39 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 780 100 0 1 {name=l40 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 820 130 0 0 {name=l41 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 820 100 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 580 300 0 1 {name=l44 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l45 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l46 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 620 420 0 0 {name=l47 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 580 450 0 1 {name=l48 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 480 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 620 450 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RP1 model=rhigh spiceprefix=X w=0.5u l=73.5u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 400 270 0 0 {name=l51 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 400 330 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {bit 1: 2 units} 600 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=9u l=11.25u ng=2 m=4}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l53 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l54 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l55 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=4 m=4}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l57 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l58 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l59 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MD2 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=4 m=4}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1380 -100 0 1 {name=l62 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l63 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MC2 model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=2 m=4}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l65 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l66 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l67 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l70 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l71 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l72 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l73 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1180 450 0 1 {name=l74 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l75 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=RP2 model=rhigh spiceprefix=X w=0.5u l=73.5u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l77 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l78 sig_type=std_logic lab=gnd}
T {bit 2: 4 units} 1200 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=9u l=11.25u ng=2 m=8}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l79 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l80 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l81 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MS3 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=4 m=8}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l83 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1780 -100 0 1 {name=l84 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l85 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MD3 model=sg13_lv_nmos spiceprefix=X w=40u l=0.13u ng=4 m=8}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l87 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1980 -100 0 1 {name=l88 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l89 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MC3 model=sg13_lv_nmos spiceprefix=X w=20u l=0.13u ng=2 m=8}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l91 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1980 100 0 1 {name=l92 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l93 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MIP3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l95 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1780 300 0 1 {name=l96 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l97 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l98 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 450 0 0 {name=MIN3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l99 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l100 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l101 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=RP3 model=rhigh spiceprefix=X w=0.5u l=73.5u m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l103 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {bit 3: 8 units} 1800 -200 0 0 0.25 0.25 {}
