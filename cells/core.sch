v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: the drawn output stage and bias; Lg, Ld and the baluns stay lumped outside} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=cp}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=cn}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=iref}
C {devices/opin.sym} -400 -345 0 0 {name=p15 lab=ng}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=itrim}
C {devices/opin.sym} -400 -300 0 0 {name=p11 lab=vbo}
C {devices/opin.sym} -400 -270 0 0 {name=p12 lab=vbd}
C {devices/iopin.sym} -400 -240 0 0 {name=p13 lab=vcc}
C {devices/iopin.sym} -400 -210 0 0 {name=p14 lab=gnd}
C {outstage.sym} 0 0 0 0 {name=xout}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -80 20 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} -80 40 0 0 {name=l3 lab=bp}
C {devices/lab_pin.sym} -80 60 0 0 {name=l4 lab=bn}
C {devices/lab_pin.sym} -80 80 0 0 {name=l5 lab=cp}
C {devices/lab_pin.sym} -80 100 0 0 {name=l6 lab=cn}
C {devices/lab_pin.sym} -80 120 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} -80 140 0 0 {name=l8 lab=outn}
C {devices/lab_pin.sym} -80 160 0 0 {name=l9 lab=gnd}
C {bias.sym} 400 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 300 20 0 0 {name=l11 lab=itrim}
C {devices/lab_pin.sym} 500 40 0 1 {name=l16 lab=ng}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 lab=vbo}
C {devices/lab_pin.sym} 500 20 0 1 {name=l13 lab=vbd}
C {devices/lab_pin.sym} 300 40 0 0 {name=l14 lab=vcc}
C {devices/lab_pin.sym} 300 60 0 0 {name=l15 lab=gnd}
