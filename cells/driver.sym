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
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=bp dir=inout sim_pinnumber=1}
L 4 -80 0 -60 0 {}
T {bp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bn dir=inout sim_pinnumber=2}
L 4 -80 20 -60 20 {}
T {bn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cp dir=inout sim_pinnumber=3}
L 4 -80 40 -60 40 {}
T {cp} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cn dir=inout sim_pinnumber=4}
L 4 -80 60 -60 60 {}
T {cn} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=gnd dir=inout sim_pinnumber=5}
L 4 -80 80 -60 80 {}
T {gnd} -55 74 0 0 0.15 0.15 {}
T {@symname} -50 105 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
T {driver pair, Cn1 crossed} -50 120 0 0 0.12 0.12 {}
