v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=vcm dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=ibias dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=trim0 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=trim1 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=trim2 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=trim3 dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
L 4 -120 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
L 4 80 -20 120 -20 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 120 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
L 4 -120 20 -80 20 {}
T {vcm} -75 14 0 0 0.2 0.2 {}
L 4 -120 60 -80 60 {}
T {ibias} -75 54 0 0 0.2 0.2 {}
L 4 -120 100 -80 100 {}
T {trim0} -75 94 0 0 0.2 0.2 {}
L 4 -120 140 -80 140 {}
T {trim1} -75 134 0 0 0.2 0.2 {}
L 4 -120 180 -80 180 {}
T {trim2} -75 174 0 0 0.2 0.2 {}
L 4 -120 220 -80 220 {}
T {trim3} -75 214 0 0 0.2 0.2 {}
L 4 0 -140 0 -100 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
L 4 0 300 0 260 {}
T {vss} 5 242 0 0 0.2 0.2 {}
T {@symname} -80 264 0 0 0.25 0.25 {}
T {@name} -80 -122 0 0 0.25 0.25 {}
