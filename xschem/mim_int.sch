v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Device sizes are written by make sizes (python3 -m mesta.schematic sizes) from mesta/sizing.py} -20 -680 0 0 0.4 0.4 {}
T {Integrating capacitors of X and W} -20 -260 0 0 0.6 0.6 {}
N 0 -30 0 -60 {lab=xp}
N 0 30 0 60 {lab=xn}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=XCX1
model=cap_cmim
w=4.35u
l=4.35u
m=4
spiceprefix=""
}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l1 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 0 60 0 1 {name=l2 sig_type=std_logic lab=xn}
N 200 -30 200 -60 {lab=xn}
N 200 30 200 60 {lab=xp}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=XCX2
model=cap_cmim
w=4.35u
l=4.35u
m=4
spiceprefix=""
}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l3 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 200 60 0 1 {name=l4 sig_type=std_logic lab=xp}
N 400 -30 400 -60 {lab=wp}
N 400 30 400 60 {lab=wn}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=XCW1
model=cap_cmim
w=4.35u
l=4.35u
m=4
spiceprefix=""
}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l5 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 400 60 0 1 {name=l6 sig_type=std_logic lab=wn}
N 600 -30 600 -60 {lab=wn}
N 600 30 600 60 {lab=wp}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=XCW2
model=cap_cmim
w=4.35u
l=4.35u
m=4
spiceprefix=""
}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l7 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 600 60 0 1 {name=l8 sig_type=std_logic lab=wp}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=wp}
C {devices/iopin.sym} -300 -50 0 0 {name=p4 lab=wn}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vss}
