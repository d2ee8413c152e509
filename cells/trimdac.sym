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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d3 dir=in}
L 7 -100 0 -80 0 {}
T {@@d3} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=d2 dir=in}
L 7 -100 20 -80 20 {}
T {@@d2} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=d1 dir=in}
L 7 -100 40 -80 40 {}
T {@@d1} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=d0 dir=in}
L 7 -100 60 -80 60 {}
T {@@d0} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ng dir=in}
L 7 -100 80 -80 80 {}
T {@@ng} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=itrim dir=inout}
L 7 100 0 80 0 {}
T {@@itrim} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vcc dir=inout}
L 7 100 20 80 20 {}
T {@@vcc} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=gnd dir=inout}
L 7 100 40 80 40 {}
T {@@gnd} 75 34 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} -60 -45 0 0 0.2 0.2 {}
T {binary-weighted trim sinks} -60 125 0 0 0.15 0.15 {}
