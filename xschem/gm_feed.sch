v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Device sizes are written by make sizes (python3 -m mesta.schematic sizes) from mesta/sizing.py} -20 -680 0 0 0.4 0.4 {}
T {Bias mirrors} -20 -560 0 0 0.6 0.6 {}
T {Input pair and degeneration} 1000 -560 0 0 0.6 0.6 {}
T {Top sources and cascodes} 2100 -560 0 0 0.6 0.6 {}
T {Cascoded sinks} 2100 -50 0 0 0.6 0.6 {}
T {Common-mode feedback} 3500 -560 0 0 0.6 0.6 {}
T {Ports} -560 -560 0 0 0.6 0.6 {}
N -20 -400 -60 -400 {lab=vbp}
N 20 -430 20 -460 {lab=vdd}
N 20 -370 20 -340 {lab=vbp}
N 20 -400 100 -400 {lab=vdd}
N -20 -100 -60 -100 {lab=nb}
N 20 -130 20 -160 {lab=xbp}
N 20 -70 20 -40 {lab=vss}
N 20 -100 100 -100 {lab=vss}
N -20 200 -60 200 {lab=nb}
N 20 170 20 140 {lab=nb}
N 20 230 20 260 {lab=vss}
N 20 200 100 200 {lab=vss}
N 1080 -100 1040 -100 {lab=inp}
N 1120 -130 1120 -160 {lab=f1}
N 1120 -70 1120 -40 {lab=s1}
N 1120 -100 1200 -100 {lab=vss}
N 1680 -100 1640 -100 {lab=inn}
N 1720 -130 1720 -160 {lab=f2}
N 1720 -70 1720 -40 {lab=s2}
N 1720 -100 1800 -100 {lab=vss}
N 1320 50 1320 20 {lab=s1}
N 1320 110 1320 140 {lab=s2}
N 1480 50 1480 20 {lab=s1}
N 1480 110 1480 140 {lab=s2}
N 1080 250 1040 250 {lab=nb}
N 1120 220 1120 190 {lab=s1}
N 1120 280 1120 310 {lab=vss}
N 1120 250 1200 250 {lab=vss}
N 1680 250 1640 250 {lab=nb}
N 1720 220 1720 190 {lab=s2}
N 1720 280 1720 310 {lab=vss}
N 1720 250 1800 250 {lab=vss}
N 2180 -400 2140 -400 {lab=vbp}
N 2220 -430 2220 -460 {lab=vdd}
N 2220 -370 2220 -340 {lab=f1}
N 2220 -400 2300 -400 {lab=vdd}
N 2480 -400 2440 -400 {lab=vcmfb}
N 2520 -430 2520 -460 {lab=vdd}
N 2520 -370 2520 -340 {lab=f1}
N 2520 -400 2600 -400 {lab=vdd}
N 2780 -400 2740 -400 {lab=vcmfb}
N 2820 -430 2820 -460 {lab=vdd}
N 2820 -370 2820 -340 {lab=f2}
N 2820 -400 2900 -400 {lab=vdd}
N 3080 -400 3040 -400 {lab=vbp}
N 3120 -430 3120 -460 {lab=vdd}
N 3120 -370 3120 -340 {lab=f2}
N 3120 -400 3200 -400 {lab=vdd}
N 2180 -180 2140 -180 {lab=vbc}
N 2220 -210 2220 -240 {lab=f1}
N 2220 -150 2220 -120 {lab=outn}
N 2220 -180 2300 -180 {lab=vdd}
N 3080 -180 3040 -180 {lab=vbc}
N 3120 -210 3120 -240 {lab=f2}
N 3120 -150 3120 -120 {lab=outp}
N 3120 -180 3200 -180 {lab=vdd}
N 2180 80 2140 80 {lab=ibias}
N 2220 50 2220 20 {lab=outn}
N 2220 110 2220 140 {lab=g1}
N 2220 80 2300 80 {lab=vss}
N 3080 80 3040 80 {lab=ibias}
N 3120 50 3120 20 {lab=outp}
N 3120 110 3120 140 {lab=g2}
N 3120 80 3200 80 {lab=vss}
N 2180 280 2140 280 {lab=nb}
N 2220 250 2220 220 {lab=g1}
N 2220 310 2220 340 {lab=vss}
N 2220 280 2300 280 {lab=vss}
N 3080 280 3040 280 {lab=nb}
N 3120 250 3120 220 {lab=g2}
N 3120 310 3120 340 {lab=vss}
N 3120 280 3200 280 {lab=vss}
N 3880 -400 3840 -400 {lab=vcmfb}
N 3920 -430 3920 -460 {lab=vdd}
N 3920 -370 3920 -340 {lab=vcmfb}
N 3920 -400 4000 -400 {lab=vdd}
N 3580 -100 3540 -100 {lab=outp}
N 3620 -130 3620 -160 {lab=vcms}
N 3620 -70 3620 -40 {lab=t1}
N 3620 -100 3700 -100 {lab=vss}
N 3880 -100 3840 -100 {lab=vcm}
N 3920 -130 3920 -160 {lab=vcmfb}
N 3920 -70 3920 -40 {lab=t1}
N 3920 -100 4000 -100 {lab=vss}
N 4180 -100 4140 -100 {lab=vcm}
N 4220 -130 4220 -160 {lab=vcmfb}
N 4220 -70 4220 -40 {lab=t2}
N 4220 -100 4300 -100 {lab=vss}
N 4480 -100 4440 -100 {lab=outn}
N 4520 -130 4520 -160 {lab=vcms}
N 4520 -70 4520 -40 {lab=t2}
N 4520 -100 4600 -100 {lab=vss}
N 3730 200 3690 200 {lab=nb}
N 3770 170 3770 140 {lab=t1}
N 3770 230 3770 260 {lab=vss}
N 3770 200 3850 200 {lab=vss}
N 4330 200 4290 200 {lab=nb}
N 4370 170 4370 140 {lab=t2}
N 4370 230 4370 260 {lab=vss}
N 4370 200 4450 200 {lab=vss}
N 280 -400 240 -400 {lab=ibias}
N 320 -430 320 -460 {lab=vbc}
N 320 -370 320 -340 {lab=xbp}
N 320 -400 400 -400 {lab=vss}
N 320 -130 320 -160 {lab=ibias}
N 320 -70 320 -40 {lab=nb}
N 620 -130 620 -160 {lab=vbp}
N 620 -70 620 -40 {lab=vbc}
N 4180 -400 4140 -400 {lab=vcms}
N 4220 -430 4220 -460 {lab=vdd}
N 4220 -370 4220 -340 {lab=vcmfb}
N 4220 -400 4300 -400 {lab=vdd}
N 4480 -400 4440 -400 {lab=vcms}
N 4520 -430 4520 -460 {lab=vdd}
N 4520 -370 4520 -340 {lab=vcms}
N 4520 -400 4600 -400 {lab=vdd}
C {devices/lab_pin.sym} -60 -400 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 100 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=XMPD
w=10u
l=0.35u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l14 sig_type=std_logic lab=xbp}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=XMBP
w=7.5u
l=0.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} -60 200 0 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 140 0 1 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 260 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=XMB
w=7.5u
l=0.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l29 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l30 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l31 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=XM1
w=20u
l=0.35u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l34 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 1720 -40 0 1 {name=l35 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1800 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=XM2
w=20u
l=0.35u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l37 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l38 sig_type=std_logic lab=s2}
C {sg13g2_pr/cap_cmim.sym} 1320 80 0 0 {name=XCD
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=""
}
C {devices/lab_pin.sym} 1480 20 0 1 {name=l39 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1480 140 0 1 {name=l40 sig_type=std_logic lab=s2}
C {sg13g2_pr/rppd.sym} 1480 80 0 0 {name=XRD
w=0.5u
l=41.3u
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l41 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l42 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=XMT1
w=7.5u
l=0.75u
ng=2
m=3
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1640 250 0 0 {name=l45 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1720 190 0 1 {name=l46 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 250 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=XMT2
w=7.5u
l=0.75u
ng=2
m=3
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -340 0 1 {name=l51 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2300 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=XMP1
w=5u
l=0.35u
ng=2
m=7
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2440 -400 0 0 {name=l53 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2520 -460 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -340 0 1 {name=l55 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2600 -400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=XMQ1
w=10u
l=0.35u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2740 -400 0 0 {name=l57 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 2820 -460 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -340 0 1 {name=l59 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 2900 -400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=XMQ2
w=10u
l=0.35u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 3040 -400 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3120 -460 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -340 0 1 {name=l63 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3200 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -400 0 0 {name=XMP2
w=5u
l=0.35u
ng=2
m=7
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2140 -180 0 0 {name=l65 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2220 -240 0 1 {name=l66 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l67 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2300 -180 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -180 0 0 {name=XMC1
w=24u
l=0.25u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 3040 -180 0 0 {name=l69 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 3120 -240 0 1 {name=l70 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 3120 -120 0 1 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3200 -180 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -180 0 0 {name=XMC2
w=24u
l=0.25u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2140 80 0 0 {name=l73 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2220 20 0 1 {name=l74 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 140 0 1 {name=l75 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2300 80 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 80 0 0 {name=XMK1
w=25u
l=0.5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 3040 80 0 0 {name=l77 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3120 20 0 1 {name=l78 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3120 140 0 1 {name=l79 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3200 80 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 80 0 0 {name=XMK2
w=25u
l=0.5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2140 280 0 0 {name=l81 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2220 220 0 1 {name=l82 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2220 340 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 280 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 280 0 0 {name=XMN1
w=7.5u
l=0.75u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 3040 280 0 0 {name=l85 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3120 220 0 1 {name=l86 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3120 340 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 280 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 280 0 0 {name=XMN2
w=7.5u
l=0.75u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 3840 -400 0 0 {name=l89 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 3920 -460 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 -340 0 1 {name=l91 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 4000 -400 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -400 0 0 {name=XMD
w=10u
l=0.35u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 3540 -100 0 0 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3620 -160 0 1 {name=l94 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 3620 -40 0 1 {name=l95 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 3700 -100 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -100 0 0 {name=XMS1
w=7.5u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 3840 -100 0 0 {name=l97 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3920 -160 0 1 {name=l98 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 3920 -40 0 1 {name=l99 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 4000 -100 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -100 0 0 {name=XMR1
w=6u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 4140 -100 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4220 -160 0 1 {name=l102 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 4220 -40 0 1 {name=l103 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 4300 -100 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -100 0 0 {name=XMR2
w=6u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 4440 -100 0 0 {name=l105 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4520 -160 0 1 {name=l106 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 4520 -40 0 1 {name=l107 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 4600 -100 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -100 0 0 {name=XMS2
w=7.5u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 3690 200 0 0 {name=l109 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3770 140 0 1 {name=l110 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 3770 260 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3850 200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 200 0 0 {name=XMCT1
w=7.5u
l=0.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 4290 200 0 0 {name=l113 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 4370 140 0 1 {name=l114 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 4370 260 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4450 200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 200 0 0 {name=XMCT2
w=7.5u
l=0.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l117 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l118 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l119 sig_type=std_logic lab=xbp}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=XMKB
w=12.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l121 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l122 sig_type=std_logic lab=nb}
C {sg13g2_pr/rppd.sym} 320 -100 0 0 {name=XRN
w=0.5u
l=40.5u
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l123 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l124 sig_type=std_logic lab=vbc}
C {sg13g2_pr/rppd.sym} 620 -100 0 0 {name=XRC
w=0.5u
l=49u
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {devices/lab_pin.sym} 4140 -400 0 0 {name=l125 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 4220 -460 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 -340 0 1 {name=l127 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 4300 -400 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=XMDL
w=3u
l=0.35u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 4440 -400 0 0 {name=l129 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 4520 -460 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4520 -340 0 1 {name=l131 sig_type=std_logic lab=vcms}
C {devices/lab_pin.sym} 4600 -400 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -400 0 0 {name=XMDS
w=3u
l=0.35u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/ipin.sym} -400 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -480 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -480 -270 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 -170 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -70 0 0 {name=p8 lab=vss}
