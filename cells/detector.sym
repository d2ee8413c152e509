v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=outp dir=inout sim_pinnumber=1}
L 4 -80 0 -60 0 {}
T {outp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=outn dir=inout sim_pinnumber=2}
L 4 -80 20 -60 20 {}
T {outn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdet dir=out sim_pinnumber=3}
L 4 -80 40 -60 40 {}
T {vdet} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdref dir=out sim_pinnumber=4}
L 4 -80 60 -60 60 {}
T {vdref} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vcc dir=inout sim_pinnumber=5}
L 4 -80 80 -60 80 {}
T {vcc} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=gnd dir=inout sim_pinnumber=6}
L 4 -80 100 -60 100 {}
T {gnd} -55 94 0 0 0.15 0.15 {}
T {@symname} -50 125 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
T {HBT power detector, VDET - VDREF} -50 140 0 0 0.12 0.12 {}
