v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=cp}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=cn}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=outn}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=gnd}
T {outstage: complex-neutralized differential common-emitter pair. Cneu runs from each Lg outer node (inp, inn) to the far side's Ld outer node (outn, outp); Lg (inp-bp) and Ld (cp-outp) are lumped outside the cell} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2a1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=cp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=qbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {8 unit npn13G2 Nx=1 a side, each its own instance (own mismatch draw); emitters to gnd} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q2a2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 lab=cp}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=qbp}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2a3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=cp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=qbp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2a4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=cp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=qbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=gnd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2a5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=cp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=qbp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=gnd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q2a6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l21 lab=cp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 lab=qbp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l23 lab=gnd}
C {devices/lab_pin.sym} 520 0 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2a7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=cp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=qbp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 lab=gnd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q2a8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l29 lab=cp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 lab=qbp}
C {devices/lab_pin.sym} 720 30 0 0 {name=l31 lab=gnd}
C {devices/lab_pin.sym} 720 0 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q2b1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=cn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=qbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=gnd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=gnd}
T {8 unit npn13G2 Nx=1 a side, each its own instance (own mismatch draw); emitters to gnd} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q2b2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l37 lab=cn}
C {devices/lab_pin.sym} 80 200 0 0 {name=l38 lab=qbn}
C {devices/lab_pin.sym} 120 230 0 0 {name=l39 lab=gnd}
C {devices/lab_pin.sym} 120 200 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q2b3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l41 lab=cn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l42 lab=qbn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l43 lab=gnd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q2b4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l45 lab=cn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l46 lab=qbn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l47 lab=gnd}
C {devices/lab_pin.sym} 320 200 0 0 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q2b5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l49 lab=cn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l50 lab=qbn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l51 lab=gnd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q2b6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l53 lab=cn}
C {devices/lab_pin.sym} 480 200 0 0 {name=l54 lab=qbn}
C {devices/lab_pin.sym} 520 230 0 0 {name=l55 lab=gnd}
C {devices/lab_pin.sym} 520 200 0 0 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q2b7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l57 lab=cn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l58 lab=qbn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l59 lab=gnd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=Q2b8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l61 lab=cn}
C {devices/lab_pin.sym} 680 200 0 0 {name=l62 lab=qbn}
C {devices/lab_pin.sym} 720 230 0 0 {name=l63 lab=gnd}
C {devices/lab_pin.sym} 720 200 0 0 {name=l64 lab=gnd}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=RB2a model=rsil spiceprefix=X w=2e-06 l=9.3e-07 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l65 lab=bp}
C {devices/lab_pin.sym} 800 30 0 0 {name=l66 lab=qbp}
T {base resistor: raises K across the corners (make embed)} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 200 0 0 {name=RB2b model=rsil spiceprefix=X w=2e-06 l=9.3e-07 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 800 170 0 0 {name=l67 lab=bn}
C {devices/lab_pin.sym} 800 230 0 0 {name=l68 lab=qbn}
T {base resistor: raises K across the corners (make embed)} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2a model=cap_cmim w=3.09e-06 l=3.09e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l69 lab=inp}
C {devices/lab_pin.sym} 900 30 0 0 {name=l70 lab=neutp}
T {Cneu 14.8 fF: with Lg, Ld and its series rsil, from make embed and make window} 920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C2b model=cap_cmim w=3.09e-06 l=3.09e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=l71 lab=inn}
C {devices/lab_pin.sym} 900 230 0 0 {name=l72 lab=neutn}
T {Cneu 14.8 fF: with Lg, Ld and its series rsil, from make embed and make window} 920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1050 0 0 0 {name=RN2a model=rsil spiceprefix=X w=1e-06 l=3.75e-06 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=l73 lab=neutp}
C {devices/lab_pin.sym} 1050 30 0 0 {name=l74 lab=outn}
T {in series with the crossed capacitor: damps the neutralizing branch (make embed)} 1070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1050 200 0 0 {name=RN2b model=rsil spiceprefix=X w=1e-06 l=3.75e-06 m=1 b=0 body=gnd}
C {devices/lab_pin.sym} 1050 170 0 0 {name=l75 lab=neutn}
C {devices/lab_pin.sym} 1050 230 0 0 {name=l76 lab=outp}
T {in series with the crossed capacitor: damps the neutralizing branch (make embed)} 1070 190 0 0 0.2 0.2 {}
T {written by scripts/pairs_sch.py} -400 -750 0 0 0.2 0.2 {}
