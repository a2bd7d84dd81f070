v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=inout}
L 7 -100 -40 -80 -40 {}
T {@@inp} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=inout}
L 7 -100 -20 -80 -20 {}
T {@@inn} -75 -24 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
L 7 100 -20 80 -20 {}
T {@@outp} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
L 7 100 -40 80 -40 {}
T {@@outn} 75 -44 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=b0 dir=in}
L 7 -100 20 -80 20 {}
T {@@b0} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=b1 dir=in}
L 7 -100 40 -80 40 {}
T {@@b1} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=b2 dir=in}
L 7 -100 60 -80 60 {}
T {@@b2} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=b3 dir=in}
L 7 -100 80 -80 80 {}
T {@@b3} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
L 7 -100 0 -80 0 {}
T {@@ibias} -75 -4 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
T {@@vdd} 4 -76 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 120 0 100 {}
T {@@vss} 4 104 0 0 0.2 0.2 {}
T {@symname} -40 15 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
