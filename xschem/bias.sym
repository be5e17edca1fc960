v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 117.5 -122.5 122.5 -117.5 {name=ib1 dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=ib2 dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=ib3 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=ib4 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ib5 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=ib6 dir=out}
B 5 117.5 117.5 122.5 122.5 {name=vcm dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 80 -120 120 -120 {}
T {ib1} 75 -126 0 1 0.2 0.2 {}
L 4 80 -80 120 -80 {}
T {ib2} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 120 -40 {}
T {ib3} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 120 0 {}
T {ib4} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 120 40 {}
T {ib5} 75 34 0 1 0.2 0.2 {}
L 4 80 80 120 80 {}
T {ib6} 75 74 0 1 0.2 0.2 {}
L 4 80 120 120 120 {}
T {vcm} 75 114 0 1 0.2 0.2 {}
L 4 0 -200 0 -160 {}
T {vdd} 5 -156 0 0 0.2 0.2 {}
L 4 0 200 0 160 {}
T {vss} 5 142 0 0 0.2 0.2 {}
T {@symname} -80 164 0 0 0.25 0.25 {}
T {@name} -80 -182 0 0 0.25 0.25 {}
