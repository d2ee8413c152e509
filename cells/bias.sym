v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in}
L 7 -100 0 -80 0 {}
T {@@iref} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ng dir=out}
L 7 100 40 80 40 {}
T {@@ng} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=itrim dir=inout}
L 7 -100 20 -80 20 {}
T {@@itrim} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbo dir=out}
L 7 100 0 80 0 {}
T {@@vbo} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vbd dir=out}
L 7 100 20 80 20 {}
T {@@vbd} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcc dir=inout}
L 7 -100 40 -80 40 {}
T {@@vcc} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=gnd dir=inout}
L 7 -100 60 -80 60 {}
T {@@gnd} -75 54 0 0 0.2 0.2 {}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {reference chain, HBT reference, ballast} -60 105 0 0 0.15 0.15 {}
