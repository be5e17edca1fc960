v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Device sizes are written by make sizes (python3 -m mesta.schematic sizes) from mesta/sizing.py} -20 -680 0 0 0.4 0.4 {}
T {Bias and sinks} -20 -560 0 0 0.6 0.6 {}
T {Input pair and degeneration} -20 -160 0 0 0.6 0.6 {}
T {PMOS mirrors and slices} -20 240 0 0 0.6 0.6 {}
T {Slice gate switches} -20 640 0 0 0.6 0.6 {}
T {Trim inverters} -20 1040 0 0 0.6 0.6 {}
T {Ports} -760 -560 0 0 0.6 0.6 {}
N 0 -430 0 -460 {lab=ibias}
N 0 -370 0 -340 {lab=nb}
N 280 -400 240 -400 {lab=nb}
N 320 -430 320 -460 {lab=nb}
N 320 -370 320 -340 {lab=vss}
N 320 -400 400 -400 {lab=vss}
N 580 -400 540 -400 {lab=nb}
N 620 -430 620 -460 {lab=s1}
N 620 -370 620 -340 {lab=vss}
N 620 -400 700 -400 {lab=vss}
N 880 -400 840 -400 {lab=nb}
N 920 -430 920 -460 {lab=s2}
N 920 -370 920 -340 {lab=vss}
N 920 -400 1000 -400 {lab=vss}
N 1180 -400 1140 -400 {lab=nb}
N 1220 -430 1220 -460 {lab=k1}
N 1220 -370 1220 -340 {lab=vss}
N 1220 -400 1300 -400 {lab=vss}
N 1480 -400 1440 -400 {lab=nb}
N 1520 -430 1520 -460 {lab=k2}
N 1520 -370 1520 -340 {lab=vss}
N 1520 -400 1600 -400 {lab=vss}
N 1780 -400 1740 -400 {lab=nb}
N 1820 -430 1820 -460 {lab=kz}
N 1820 -370 1820 -340 {lab=vss}
N 1820 -400 1900 -400 {lab=vss}
N 2080 -400 2040 -400 {lab=ibias}
N 2120 -430 2120 -460 {lab=outp}
N 2120 -370 2120 -340 {lab=k1}
N 2120 -400 2200 -400 {lab=vss}
N 2380 -400 2340 -400 {lab=ibias}
N 2420 -430 2420 -460 {lab=outn}
N 2420 -370 2420 -340 {lab=k2}
N 2420 -400 2500 -400 {lab=vss}
N 2680 -400 2640 -400 {lab=ibias}
N 2720 -430 2720 -460 {lab=dz}
N 2720 -370 2720 -340 {lab=kz}
N 2720 -400 2800 -400 {lab=vss}
N -20 0 -60 0 {lab=inp}
N 20 -30 20 -60 {lab=d1}
N 20 30 20 60 {lab=s1}
N 20 0 100 0 {lab=vss}
N 280 0 240 0 {lab=inn}
N 320 -30 320 -60 {lab=d2}
N 320 30 320 60 {lab=s2}
N 320 0 400 0 {lab=vss}
N 600 -30 600 -60 {lab=s1}
N 600 30 600 60 {lab=s2}
N -20 400 -60 400 {lab=d1}
N 20 370 20 340 {lab=vdd}
N 20 430 20 460 {lab=d1}
N 20 400 100 400 {lab=vdd}
N 280 400 240 400 {lab=d2}
N 320 370 320 340 {lab=vdd}
N 320 430 320 460 {lab=d2}
N 320 400 400 400 {lab=vdd}
N 580 400 540 400 {lab=d1}
N 620 370 620 340 {lab=vdd}
N 620 430 620 460 {lab=outp}
N 620 400 700 400 {lab=vdd}
N 880 400 840 400 {lab=d2}
N 920 370 920 340 {lab=vdd}
N 920 430 920 460 {lab=outn}
N 920 400 1000 400 {lab=vdd}
N 1180 400 1140 400 {lab=dz}
N 1220 370 1220 340 {lab=vdd}
N 1220 430 1220 460 {lab=dz}
N 1220 400 1300 400 {lab=vdd}
N 1480 400 1440 400 {lab=g01}
N 1520 370 1520 340 {lab=vdd}
N 1520 430 1520 460 {lab=outp}
N 1520 400 1600 400 {lab=vdd}
N 1780 400 1740 400 {lab=g02}
N 1820 370 1820 340 {lab=vdd}
N 1820 430 1820 460 {lab=outn}
N 1820 400 1900 400 {lab=vdd}
N 2080 400 2040 400 {lab=g11}
N 2120 370 2120 340 {lab=vdd}
N 2120 430 2120 460 {lab=outp}
N 2120 400 2200 400 {lab=vdd}
N 2380 400 2340 400 {lab=g12}
N 2420 370 2420 340 {lab=vdd}
N 2420 430 2420 460 {lab=outn}
N 2420 400 2500 400 {lab=vdd}
N 2680 400 2640 400 {lab=g21}
N 2720 370 2720 340 {lab=vdd}
N 2720 430 2720 460 {lab=outp}
N 2720 400 2800 400 {lab=vdd}
N 2980 400 2940 400 {lab=g22}
N 3020 370 3020 340 {lab=vdd}
N 3020 430 3020 460 {lab=outn}
N 3020 400 3100 400 {lab=vdd}
N -20 800 -60 800 {lab=qb0}
N 20 770 20 740 {lab=d1}
N 20 830 20 860 {lab=g01}
N 20 800 100 800 {lab=vdd}
N 280 800 240 800 {lab=qtrim0}
N 320 770 320 740 {lab=dz}
N 320 830 320 860 {lab=g01}
N 320 800 400 800 {lab=vdd}
N 580 800 540 800 {lab=qb0}
N 620 770 620 740 {lab=d2}
N 620 830 620 860 {lab=g02}
N 620 800 700 800 {lab=vdd}
N 880 800 840 800 {lab=qtrim0}
N 920 770 920 740 {lab=dz}
N 920 830 920 860 {lab=g02}
N 920 800 1000 800 {lab=vdd}
N 1180 800 1140 800 {lab=qb1}
N 1220 770 1220 740 {lab=d1}
N 1220 830 1220 860 {lab=g11}
N 1220 800 1300 800 {lab=vdd}
N 1480 800 1440 800 {lab=qtrim1}
N 1520 770 1520 740 {lab=dz}
N 1520 830 1520 860 {lab=g11}
N 1520 800 1600 800 {lab=vdd}
N 1780 800 1740 800 {lab=qb1}
N 1820 770 1820 740 {lab=d2}
N 1820 830 1820 860 {lab=g12}
N 1820 800 1900 800 {lab=vdd}
N 2080 800 2040 800 {lab=qtrim1}
N 2120 770 2120 740 {lab=dz}
N 2120 830 2120 860 {lab=g12}
N 2120 800 2200 800 {lab=vdd}
N 2380 800 2340 800 {lab=qb2}
N 2420 770 2420 740 {lab=d1}
N 2420 830 2420 860 {lab=g21}
N 2420 800 2500 800 {lab=vdd}
N 2680 800 2640 800 {lab=qtrim2}
N 2720 770 2720 740 {lab=dz}
N 2720 830 2720 860 {lab=g21}
N 2720 800 2800 800 {lab=vdd}
N 2980 800 2940 800 {lab=qb2}
N 3020 770 3020 740 {lab=d2}
N 3020 830 3020 860 {lab=g22}
N 3020 800 3100 800 {lab=vdd}
N 3280 800 3240 800 {lab=qtrim2}
N 3320 770 3320 740 {lab=dz}
N 3320 830 3320 860 {lab=g22}
N 3320 800 3400 800 {lab=vdd}
N -20 1200 -60 1200 {lab=qtrim0}
N 20 1170 20 1140 {lab=qb0}
N 20 1230 20 1260 {lab=vss}
N 20 1200 100 1200 {lab=vss}
N 280 1200 240 1200 {lab=qtrim0}
N 320 1170 320 1140 {lab=vdd}
N 320 1230 320 1260 {lab=qb0}
N 320 1200 400 1200 {lab=vdd}
N 580 1200 540 1200 {lab=qtrim1}
N 620 1170 620 1140 {lab=qb1}
N 620 1230 620 1260 {lab=vss}
N 620 1200 700 1200 {lab=vss}
N 880 1200 840 1200 {lab=qtrim1}
N 920 1170 920 1140 {lab=vdd}
N 920 1230 920 1260 {lab=qb1}
N 920 1200 1000 1200 {lab=vdd}
N 1180 1200 1140 1200 {lab=qtrim2}
N 1220 1170 1220 1140 {lab=qb2}
N 1220 1230 1220 1260 {lab=vss}
N 1220 1200 1300 1200 {lab=vss}
N 1480 1200 1440 1200 {lab=qtrim2}
N 1520 1170 1520 1140 {lab=vdd}
N 1520 1230 1520 1260 {lab=qb2}
N 1520 1200 1600 1200 {lab=vdd}
C {devices/lab_pin.sym} 0 -460 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 -340 0 1 {name=l2 sig_type=std_logic lab=nb}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=XRN
w=0.5u
l=46.8u
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l3 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l4 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=XMB
w=3.75u
l=0.75u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l8 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=XMT1
w=3.75u
l=0.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 840 -400 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l12 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 920 -340 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=XMT2
w=3.75u
l=0.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l16 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1220 -340 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=XMN1
w=3.75u
l=0.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1440 -400 0 0 {name=l19 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1520 -460 0 1 {name=l20 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1520 -340 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -400 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=XMN2
w=3.75u
l=0.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l23 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=l24 sig_type=std_logic lab=kz}
C {devices/lab_pin.sym} 1820 -340 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -400 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=XMZ
w=1.25u
l=0.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2040 -400 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2120 -460 0 1 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2120 -340 0 1 {name=l29 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 2200 -400 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=XMK1
w=5u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2340 -400 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2420 -460 0 1 {name=l32 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2420 -340 0 1 {name=l33 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 2500 -400 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=XMK2
w=5u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2640 -400 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2720 -460 0 1 {name=l36 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 2720 -340 0 1 {name=l37 sig_type=std_logic lab=kz}
C {devices/lab_pin.sym} 2800 -400 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -400 0 0 {name=XMKZ
w=1.65u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} -60 0 0 0 {name=l39 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l40 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 60 0 1 {name=l41 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 100 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=XM1
w=56u
l=0.5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 240 0 0 0 {name=l43 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l44 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 320 60 0 1 {name=l45 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 400 0 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=XM2
w=56u
l=0.5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l47 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 600 60 0 1 {name=l48 sig_type=std_logic lab=s2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=XRD
w=0.5u
l=253.24u
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {devices/lab_pin.sym} -60 400 0 0 {name=l49 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 340 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 460 0 1 {name=l51 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 100 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=XMPD1
w=0.6u
l=0.5u
ng=2
m=27
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 240 400 0 0 {name=l53 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 320 340 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 460 0 1 {name=l55 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 400 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=XMPD2
w=0.6u
l=0.5u
ng=2
m=27
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 540 400 0 0 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 340 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 460 0 1 {name=l59 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=XMO1
w=0.6u
l=0.5u
ng=2
m=13
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 840 400 0 0 {name=l61 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 340 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 460 0 1 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=XMO2
w=0.6u
l=0.5u
ng=2
m=13
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l65 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 460 0 1 {name=l67 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=XMPZ
w=0.6u
l=0.5u
ng=2
m=9
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l69 sig_type=std_logic lab=g01}
C {devices/lab_pin.sym} 1520 340 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 460 0 1 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1600 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=XMS01
w=0.6u
l=0.5u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l73 sig_type=std_logic lab=g02}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 460 0 1 {name=l75 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1900 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=XMS02
w=0.6u
l=0.5u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l77 sig_type=std_logic lab=g11}
C {devices/lab_pin.sym} 2120 340 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 460 0 1 {name=l79 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2200 400 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=XMS11
w=0.6u
l=0.5u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2340 400 0 0 {name=l81 sig_type=std_logic lab=g12}
C {devices/lab_pin.sym} 2420 340 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 460 0 1 {name=l83 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2500 400 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=XMS12
w=0.6u
l=0.5u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2640 400 0 0 {name=l85 sig_type=std_logic lab=g21}
C {devices/lab_pin.sym} 2720 340 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 460 0 1 {name=l87 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2800 400 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=XMS21
w=0.6u
l=0.5u
ng=2
m=8
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2940 400 0 0 {name=l89 sig_type=std_logic lab=g22}
C {devices/lab_pin.sym} 3020 340 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 460 0 1 {name=l91 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3100 400 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=XMS22
w=0.6u
l=0.5u
ng=2
m=8
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} -60 800 0 0 {name=l93 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 20 740 0 1 {name=l94 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 860 0 1 {name=l95 sig_type=std_logic lab=g01}
C {devices/lab_pin.sym} 100 800 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=XMW0a
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 240 800 0 0 {name=l97 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 320 740 0 1 {name=l98 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 320 860 0 1 {name=l99 sig_type=std_logic lab=g01}
C {devices/lab_pin.sym} 400 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=XMW0b
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 540 800 0 0 {name=l101 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 620 740 0 1 {name=l102 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 860 0 1 {name=l103 sig_type=std_logic lab=g02}
C {devices/lab_pin.sym} 700 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=XMW0c
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 840 800 0 0 {name=l105 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 920 740 0 1 {name=l106 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 920 860 0 1 {name=l107 sig_type=std_logic lab=g02}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=XMW0d
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l109 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1220 740 0 1 {name=l110 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 860 0 1 {name=l111 sig_type=std_logic lab=g11}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=XMW1a
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l113 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 1520 740 0 1 {name=l114 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 1520 860 0 1 {name=l115 sig_type=std_logic lab=g11}
C {devices/lab_pin.sym} 1600 800 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=XMW1b
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l117 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1820 740 0 1 {name=l118 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1820 860 0 1 {name=l119 sig_type=std_logic lab=g12}
C {devices/lab_pin.sym} 1900 800 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=XMW1c
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l121 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 2120 740 0 1 {name=l122 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 2120 860 0 1 {name=l123 sig_type=std_logic lab=g12}
C {devices/lab_pin.sym} 2200 800 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=XMW1d
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l125 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 2420 740 0 1 {name=l126 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2420 860 0 1 {name=l127 sig_type=std_logic lab=g21}
C {devices/lab_pin.sym} 2500 800 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=XMW2a
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2640 800 0 0 {name=l129 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 2720 740 0 1 {name=l130 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 2720 860 0 1 {name=l131 sig_type=std_logic lab=g21}
C {devices/lab_pin.sym} 2800 800 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 800 0 0 {name=XMW2b
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2940 800 0 0 {name=l133 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 3020 740 0 1 {name=l134 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3020 860 0 1 {name=l135 sig_type=std_logic lab=g22}
C {devices/lab_pin.sym} 3100 800 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=XMW2c
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 3240 800 0 0 {name=l137 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 3320 740 0 1 {name=l138 sig_type=std_logic lab=dz}
C {devices/lab_pin.sym} 3320 860 0 1 {name=l139 sig_type=std_logic lab=g22}
C {devices/lab_pin.sym} 3400 800 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 800 0 0 {name=XMW2d
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l141 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l142 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=XMI0N
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l145 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 320 1140 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l147 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 400 1200 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=XMI0P
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l149 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l150 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 620 1260 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=XMI1N
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l153 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 920 1140 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1260 0 1 {name=l155 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=XMI1P
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l157 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 1220 1140 0 1 {name=l158 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1220 1260 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=XMI2N
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l161 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 1520 1140 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1260 0 1 {name=l163 sig_type=std_logic lab=qb2}
C {devices/lab_pin.sym} 1600 1200 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=XMI2P
w=1u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/ipin.sym} -600 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -480 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -480 -270 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -220 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -600 -170 0 0 {name=p6 lab=qtrim0}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=qtrim1}
C {devices/ipin.sym} -600 -70 0 0 {name=p8 lab=qtrim2}
C {devices/iopin.sym} -600 -20 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 30 0 0 {name=p10 lab=vss}
