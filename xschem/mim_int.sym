v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=xp dir=inout}
L 4 -120 -40 -80 -40 {}
T {xp} -75 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=xn dir=inout}
L 4 -120 0 -80 0 {}
T {xn} -75 -6 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=wp dir=inout}
L 4 80 -40 120 -40 {}
T {wp} 75 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=wn dir=inout}
L 4 80 0 120 0 {}
T {wn} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 60 {}
T {vss} 5 42 0 0 0.2 0.2 {}
T {@symname} -80 64 0 0 0.25 0.25 {}
T {@name} -80 -82 0 0 0.25 0.25 {}
