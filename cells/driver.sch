v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=bp}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=bn}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=cp}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=cn}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=gnd}
T {driver: differential common-emitter pair with plain cross-coupled cap_cmim neutralization (Cn1 from each base to the far collector)} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=cp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=qbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {5 unit npn13G2 Nx=1 a side, each its own instance (own mismatch draw); emitters to gnd} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1a2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 lab=cp}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=qbp}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1a3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=cp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=qbp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1a4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=cp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=qbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1a5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=cp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=qbp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1b1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 lab=cn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=qbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l24 lab=gnd}
T {5 unit npn13G2 Nx=1 a side, each its own instance (own mismatch draw); emitters to gnd} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q1b2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l25 lab=cn}
C {devices/lab_pin.sym} 80 200 0 0 {name=l26 lab=qbn}
C {devices/lab_pin.sym} 120 230 0 0 {name=l27 lab=gnd}
C {devices/lab_pin.sym} 120 200 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q1b3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l29 lab=cn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 lab=qbn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q1b4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l33 lab=cn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l34 lab=qbn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q1b5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l37 lab=cn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 lab=qbn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l39 lab=gnd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=RB1a model=rsil spiceprefix=X w=6e-06 l=5e-07 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l41 lab=bp}
C {devices/lab_pin.sym} 500 30 0 0 {name=l42 lab=qbp}
T {base resistor: raises K across the corners (make embed)} 520 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 200 0 0 {name=RB1b model=rsil spiceprefix=X w=6e-06 l=5e-07 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 500 170 0 0 {name=l43 lab=bn}
C {devices/lab_pin.sym} 500 230 0 0 {name=l44 lab=qbn}
T {base resistor: raises K across the corners (make embed)} 520 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C1a model=cap_cmim w=2.25e-06 l=2.25e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l45 lab=bp}
C {devices/lab_pin.sym} 700 30 0 0 {name=l46 lab=neutp}
T {Cn1 8.0 fF: cancels the side's Cbc; from make embed-drv and make window} 720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=C1b model=cap_cmim w=2.25e-06 l=2.25e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l47 lab=bn}
C {devices/lab_pin.sym} 700 230 0 0 {name=l48 lab=neutn}
T {Cn1 8.0 fF: cancels the side's Cbc; from make embed-drv and make window} 720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 850 0 0 0 {name=RN1a model=rsil spiceprefix=X w=1e-06 l=2.4e-06 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 850 -30 0 0 {name=l49 lab=neutp}
C {devices/lab_pin.sym} 850 30 0 0 {name=l50 lab=cn}
T {in series with the crossed capacitor: damps the neutralizing branch (make embed)} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 850 200 0 0 {name=RN1b model=rsil spiceprefix=X w=1e-06 l=2.4e-06 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 850 170 0 0 {name=l51 lab=neutn}
C {devices/lab_pin.sym} 850 230 0 0 {name=l52 lab=cp}
T {in series with the crossed capacitor: damps the neutralizing branch (make embed)} 870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l53 lab=qbp}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l54 lab=gnd}
T {estimated wire load} 1020 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 0 0 0 {name=Cw2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1150 -30 0 0 {name=l55 lab=qbn}
C {devices/lab_pin.sym} 1150 30 0 0 {name=l56 lab=gnd}
T {estimated wire load} 1170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=Cw3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l57 lab=cp}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l58 lab=gnd}
T {estimated wire load} 1320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 0 0 0 {name=Cw4 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1450 -30 0 0 {name=l59 lab=cn}
C {devices/lab_pin.sym} 1450 30 0 0 {name=l60 lab=gnd}
T {estimated wire load} 1470 -10 0 0 0.2 0.2 {}
T {written by scripts/pairs_sch.py} -400 -750 0 0 0.2 0.2 {}
