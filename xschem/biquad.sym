v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 360 {}
L 4 100 360 -100 360 {}
L 4 -100 360 -100 -20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=up dir=in}
L 4 -140 20 -100 20 {}
T {up} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=un dir=in}
L 4 -140 60 -100 60 {}
T {un} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=xp dir=inout}
L 4 -140 100 -100 100 {}
T {xp} -95 94 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=xn dir=inout}
L 4 -140 140 -100 140 {}
T {xn} -95 134 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=wp dir=inout}
L 4 -140 180 -100 180 {}
T {wp} -95 174 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=wn dir=inout}
L 4 -140 220 -100 220 {}
T {wn} -95 214 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=trim0 dir=in}
L 4 -140 260 -100 260 {}
T {trim0} -95 254 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=trim1 dir=in}
L 4 -140 300 -100 300 {}
T {trim1} -95 294 0 0 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=trim2 dir=in}
L 4 140 20 100 20 {}
T {trim2} 95 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=trim3 dir=in}
L 4 140 60 100 60 {}
T {trim3} 95 54 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=qtrim0 dir=in}
L 4 140 100 100 100 {}
T {qtrim0} 95 94 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=qtrim1 dir=in}
L 4 140 140 100 140 {}
T {qtrim1} 95 134 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=qtrim2 dir=in}
L 4 140 180 100 180 {}
T {qtrim2} 95 174 0 1 0.2 0.2 {}
B 5 137.5 217.5 142.5 222.5 {name=ibdac dir=out}
L 4 140 220 100 220 {}
T {ibdac} 95 214 0 1 0.2 0.2 {}
B 5 137.5 257.5 142.5 262.5 {name=vdd dir=inout}
L 4 140 260 100 260 {}
T {vdd} 95 254 0 1 0.2 0.2 {}
B 5 137.5 297.5 142.5 302.5 {name=vss dir=inout}
L 4 140 300 100 300 {}
T {vss} 95 294 0 1 0.2 0.2 {}
T {@symname} -95 364 0 0 0.25 0.25 {}
T {@name} -95 -42 0 0 0.25 0.25 {}
