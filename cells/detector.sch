v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -600 -670 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -600 -640 0 0 {name=p3 lab=vdet}
C {devices/opin.sym} -600 -610 0 0 {name=p4 lab=vdref}
C {devices/iopin.sym} -600 -580 0 0 {name=p5 lab=vcc}
C {devices/iopin.sym} -600 -550 0 0 {name=p6 lab=gnd}
T {detector: HBT output power detector. Two npn13G2 emitter followers biased near turn-on take the output} -600 -860 0 0 0.2 0.2 {}
T {collectors through 9.8 fF taps; their common emitter rectifies (rises with RF power) into an RC filter: VDET.} -600 -835 0 0 0.2 0.2 {}
T {A matched replica with no RF gives VDREF: VDET - VDREF measures power and cancels temperature and process} -600 -810 0 0 0.2 0.2 {}
T {to first order. About 0.1 mA idle at 1.1 V, 27 C; each output drives 100 kohm.} -600 -785 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CT1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bp}
T {tap, 2.5 x 2.5 um = 9.8 fF (at most 10 fF a side; kit minimum 1.14 um): with about 6 fF at the base it passes 0.6 of the collector swing; load on outp about 3.9 fF || 6 kohm at 79 GHz} 40 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CT2 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 0 230 0 0 {name=l4 lab=bn}
T {tap on outn, as CT1} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB1 w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l5 lab=vb}
C {devices/lab_pin.sym} 0 430 0 0 {name=l6 lab=bp}
T {base feed, 19.7 kohm (260 ohm/sq, 0.5 x 38 um): isolates the base from vb at RF (about 2 fF at its ends); the base current (beta at least 250, hbt wcs at 125 C) drops at most 1.6 mV, alike in the replica; RB1 to RB4 alike} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB2 w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l7 lab=vb}
C {devices/lab_pin.sym} 0 630 0 0 {name=l8 lab=bn}
T {base feed of Q2, as RB1} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l9 lab=vcc}
C {devices/lab_pin.sym} -20 800 0 0 {name=l10 lab=bp}
C {devices/lab_pin.sym} 20 830 0 0 {name=l11 lab=ve}
C {devices/lab_pin.sym} 20 800 0 0 {name=l12 lab=gnd}
T {detector follower, unit Nx=1 (smallest, least load on the tap): about 20 uA, near turn-on so its exponential rectifies; own instance} 40 780 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l13 lab=vcc}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l14 lab=bn}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l15 lab=ve}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l16 lab=gnd}
T {detector follower on outn, as Q1; common emitter ve sees only the even harmonics} 40 980 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RE w=0.5e-6 l=9.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l17 lab=ve}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l18 lab=gnd}
T {emitter load, two units of REB in parallel (m=2, 2.5 kohm): the pair runs at the reference's current density} 40 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CE model=cap_cmim w=11.4e-6 l=11.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l19 lab=ve}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l20 lab=gnd}
T {hold capacitor, 11.4 x 11.4 um = 197 fF: 5 ohm at 158 GHz (second harmonic), RE CE = 0.5 ns} 40 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RF w=0.5e-6 l=9.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l21 lab=ve}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l22 lab=vdet}
T {filter, 5.0 kohm: with CF 3 ns; a 100 kohm load takes 5 %, the same on VDREF} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l23 lab=vdet}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l24 lab=gnd}
T {filter capacitor, 20 x 20 um = 603 fF: RF CF = 3.0 ns, settles in 30 ns} 40 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RB3 w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l25 lab=vb}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l26 lab=br1}
T {replica base feed, as RB1 (the replica copies the detector device for device, with no tap)} 1440 380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RB4 w=0.5e-6 l=38e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l27 lab=vb}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l28 lab=br2}
T {replica base feed, as RB1} 1440 580 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l29 lab=vcc}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l30 lab=br1}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l31 lab=ver}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l32 lab=gnd}
T {replica of Q1, unit Nx=1, own instance: same current, no RF} 1440 780 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1400 1000 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l33 lab=vcc}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l34 lab=br2}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l35 lab=ver}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l36 lab=gnd}
T {replica of Q2, as Q3} 1440 980 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=RER w=0.5e-6 l=9.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=2}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l37 lab=ver}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l38 lab=gnd}
T {replica emitter load, as RE (m=2)} 1440 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1400 0 0 {name=CER model=cap_cmim w=11.4e-6 l=11.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1370 0 0 {name=l39 lab=ver}
C {devices/lab_pin.sym} 1400 1430 0 0 {name=l40 lab=gnd}
T {replica hold capacitor, as CE} 1440 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 1600 0 0 {name=RFR w=0.5e-6 l=9.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l41 lab=ver}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l42 lab=vdref}
T {replica filter, as RF: VDREF has VDET's source impedance} 1440 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1800 0 0 {name=CFR model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l43 lab=vdref}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l44 lab=gnd}
T {replica filter capacitor, as CF} 1440 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RT w=0.5e-6 l=24.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l45 lab=vcc}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l46 lab=vb}
T {bias feed, 12.7 kohm: about 20 uA into QB at 1.1 V, 27 C (12 uA at slow_cold): vb = Vbe + 0.1 V} 2840 380 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2800 800 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l47 lab=vb}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l48 lab=vb}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l49 lab=veb}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l50 lab=gnd}
T {bias reference, diode-connected unit Nx=1: the followers copy its Vbe at the same current density} 2840 780 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=REB w=0.5e-6 l=9.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l51 lab=veb}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=l52 lab=gnd}
T {reference emitter resistor, 5.0 kohm: 0.1 V at 20 uA sets the followers' emitters at 0.1 V, away from ground} 2840 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1400 0 0 {name=CB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1370 0 0 {name=l53 lab=vb}
C {devices/lab_pin.sym} 2800 1430 0 0 {name=l54 lab=gnd}
T {vb decoupling, 8 x 8 um = 97 fF: keeps RF that leaks through RB1 and RB2 off the replica's bases} 2840 1380 0 0 0.15 0.15 {}
