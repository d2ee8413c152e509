v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: binary-weighted HV NMOS sinks (1, 2, 4, 8 units) on the IREF gate line, each switched by its D bit, sinking from itrim} -400 -700 0 0 0.50 0.50 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_d3 lab=d3}
C {devices/ipin.sym} -400 -570 0 0 {name=p_d2 lab=d2}
C {devices/ipin.sym} -400 -540 0 0 {name=p_d1 lab=d1}
C {devices/ipin.sym} -400 -510 0 0 {name=p_d0 lab=d0}
C {devices/ipin.sym} -400 -480 0 0 {name=p_iref lab=iref}
C {devices/iopin.sym} -400 -450 0 0 {name=p_itrim lab=itrim}
C {devices/iopin.sym} -400 -420 0 0 {name=p_gnd lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MS0 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=1 m=1}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l2 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {bit 0 drain switch: 1 unit switch 8u/0.13u LV (low Vth): each unit drops the same 8 mV} 70 -130 0 0 0.20 0.20 {}
T {(matched to the always-on copies in the bias cell); wide enough that its charge and the} 70 -116 0 0 0.20 0.20 {}
T {sink drain charge leave the 0111->1000 overshoot under 15 %.} 70 -102 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN0 model=sg13_hv_nmos spiceprefix=X w=4u l=5u ng=2 m=1}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} -20 100 0 1 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {bit 0 sink: 1 copy of the bias cell unit 4u/5u ng=2 (same L, same density);} 70 70 0 0 0.20 0.20 {}
T {one unit = IREF/35 = 1/37.5 of the nominal sum (2.67 %); 20 um2 a unit for DNL under 0.1 LSB.} 70 84 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MS1 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=1 m=2}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l9 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l11 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {bit 1 drain switch: 2 unit switches 8u/0.13u LV (low Vth): each unit drops the same 8 mV} 670 -130 0 0 0.20 0.20 {}
T {(matched to the always-on copies in the bias cell); wide enough that its charge and the} 670 -116 0 0 0.20 0.20 {}
T {sink drain charge leave the 0111->1000 overshoot under 15 %.} 670 -102 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN1 model=sg13_hv_nmos spiceprefix=X w=4u l=5u ng=2 m=2}
C {devices/lab_pin.sym} 620 70 0 0 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 580 100 0 1 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 130 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 620 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {bit 1 sink: 2 copies of the bias cell unit 4u/5u ng=2 (same L, same density);} 670 70 0 0 0.20 0.20 {}
T {one unit = IREF/35 = 1/37.5 of the nominal sum (2.67 %); 20 um2 a unit for DNL under 0.1 LSB.} 670 84 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=1 m=4}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l17 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l18 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l19 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {bit 2 drain switch: 4 unit switches 8u/0.13u LV (low Vth): each unit drops the same 8 mV} 1270 -130 0 0 0.20 0.20 {}
T {(matched to the always-on copies in the bias cell); wide enough that its charge and the} 1270 -116 0 0 0.20 0.20 {}
T {sink drain charge leave the 0111->1000 overshoot under 15 %.} 1270 -102 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=4u l=5u ng=2 m=4}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l21 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l23 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {bit 2 sink: 4 copies of the bias cell unit 4u/5u ng=2 (same L, same density);} 1270 70 0 0 0.20 0.20 {}
T {one unit = IREF/35 = 1/37.5 of the nominal sum (2.67 %); 20 um2 a unit for DNL under 0.1 LSB.} 1270 84 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MS3 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=1 m=8}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l25 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1780 -100 0 1 {name=l26 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l27 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l28 sig_type=std_logic lab=gnd}
T {bit 3 drain switch: 8 unit switches 8u/0.13u LV (low Vth): each unit drops the same 8 mV} 1870 -130 0 0 0.20 0.20 {}
T {(matched to the always-on copies in the bias cell); wide enough that its charge and the} 1870 -116 0 0 0.20 0.20 {}
T {sink drain charge leave the 0111->1000 overshoot under 15 %.} 1870 -102 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=4u l=5u ng=2 m=8}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l29 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l30 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {bit 3 sink: 8 copies of the bias cell unit 4u/5u ng=2 (same L, same density);} 1870 70 0 0 0.20 0.20 {}
T {one unit = IREF/35 = 1/37.5 of the nominal sum (2.67 %); 20 um2 a unit for DNL under 0.1 LSB.} 1870 84 0 0 0.20 0.20 {}
