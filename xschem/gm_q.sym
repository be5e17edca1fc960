v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ibias dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=qtrim0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=qtrim1 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=qtrim2 dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 -120 -100 -80 -100 {}
T {inp} -75 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -80 -60 {}
T {inn} -75 -66 0 0 0.2 0.2 {}
L 4 80 -20 120 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 120 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
L 4 -120 -20 -80 -20 {}
T {ibias} -75 -26 0 0 0.2 0.2 {}
L 4 -120 20 -80 20 {}
T {qtrim0} -75 14 0 0 0.2 0.2 {}
L 4 -120 60 -80 60 {}
T {qtrim1} -75 54 0 0 0.2 0.2 {}
L 4 -120 100 -80 100 {}
T {qtrim2} -75 94 0 0 0.2 0.2 {}
L 4 0 -180 0 -140 {}
T {vdd} 5 -136 0 0 0.2 0.2 {}
L 4 0 180 0 140 {}
T {vss} 5 122 0 0 0.2 0.2 {}
T {@symname} -80 144 0 0 0.25 0.25 {}
T {@name} -80 -162 0 0 0.25 0.25 {}
