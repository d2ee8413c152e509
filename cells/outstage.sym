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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=inout sim_pinnumber=1}
L 4 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=inout sim_pinnumber=2}
L 4 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bp dir=inout sim_pinnumber=3}
L 4 -80 40 -60 40 {}
T {bp} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bn dir=inout sim_pinnumber=4}
L 4 -80 60 -60 60 {}
T {bn} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=cp dir=inout sim_pinnumber=5}
L 4 -80 80 -60 80 {}
T {cp} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=cn dir=inout sim_pinnumber=6}
L 4 -80 100 -60 100 {}
T {cn} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=outp dir=inout sim_pinnumber=7}
L 4 -80 120 -60 120 {}
T {outp} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=outn dir=inout sim_pinnumber=8}
L 4 -80 140 -60 140 {}
T {outn} -55 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=gnd dir=inout sim_pinnumber=9}
L 4 -80 160 -60 160 {}
T {gnd} -55 154 0 0 0.15 0.15 {}
T {@symname} -50 185 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
T {output pair, Cneu crossed} -50 200 0 0 0.12 0.12 {}
