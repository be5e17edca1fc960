v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Device sizes are written by make sizes (python3 -m mesta.schematic sizes) from mesta/sizing.py} -20 -680 0 0 0.4 0.4 {}
T {Constant-gm core and start-up} -20 -560 0 0 0.6 0.6 {}
T {PMOS mirror and cascodes} 880 -560 0 0 0.6 0.6 {}
T {Outputs} 1780 -560 0 0 0.6 0.6 {}
T {Common-mode divider} 2980 -560 0 0 0.6 0.6 {}
T {Ports} -560 -560 0 0 0.6 0.6 {}
N -40 -400 -80 -400 {lab=n1}
N 0 -430 0 -460 {lab=n1}
N 0 -370 0 -340 {lab=vss}
N 0 -400 80 -400 {lab=vss}
N -40 -100 -80 -100 {lab=n1}
N 0 -130 0 -160 {lab=nd}
N 0 -70 0 -40 {lab=nr}
N 0 -100 80 -100 {lab=vss}
N -40 200 -80 200 {lab=nc}
N 0 170 0 140 {lab=nc}
N 0 230 0 260 {lab=n1}
N 0 200 80 200 {lab=vss}
N -40 500 -80 500 {lab=nc}
N 0 470 0 440 {lab=pb}
N 0 530 0 560 {lab=nd}
N 0 500 80 500 {lab=vss}
N 280 -430 280 -460 {lab=nr}
N 280 -370 280 -340 {lab=vss}
N 260 -100 220 -100 {lab=vss}
N 300 -130 300 -160 {lab=vdd}
N 300 -70 300 -40 {lab=su}
N 300 -100 380 -100 {lab=vdd}
N 260 200 220 200 {lab=n1}
N 300 170 300 140 {lab=su}
N 300 230 300 260 {lab=vss}
N 300 200 380 200 {lab=vss}
N 260 500 220 500 {lab=su}
N 300 470 300 440 {lab=pg}
N 300 530 300 560 {lab=n1}
N 300 500 380 500 {lab=vss}
N 860 -400 820 -400 {lab=pg}
N 900 -430 900 -460 {lab=vdd}
N 900 -370 900 -340 {lab=pa}
N 900 -400 980 -400 {lab=vdd}
N 860 -100 820 -100 {lab=pb}
N 900 -130 900 -160 {lab=pa}
N 900 -70 900 -40 {lab=nc}
N 900 -100 980 -100 {lab=vdd}
N 860 200 820 200 {lab=pg}
N 900 170 900 140 {lab=vdd}
N 900 230 900 260 {lab=pd}
N 900 200 980 200 {lab=vdd}
N 860 500 820 500 {lab=pb}
N 900 470 900 440 {lab=pd}
N 900 530 900 560 {lab=pg}
N 900 500 980 500 {lab=vdd}
N 1180 -430 1180 -460 {lab=pg}
N 1180 -370 1180 -340 {lab=pb}
N 1760 -400 1720 -400 {lab=pg}
N 1800 -430 1800 -460 {lab=vdd}
N 1800 -370 1800 -340 {lab=o1}
N 1800 -400 1880 -400 {lab=vdd}
N 1760 -100 1720 -100 {lab=pb}
N 1800 -130 1800 -160 {lab=o1}
N 1800 -70 1800 -40 {lab=ib1}
N 1800 -100 1880 -100 {lab=vdd}
N 1760 200 1720 200 {lab=pg}
N 1800 170 1800 140 {lab=vdd}
N 1800 230 1800 260 {lab=o2}
N 1800 200 1880 200 {lab=vdd}
N 1760 500 1720 500 {lab=pb}
N 1800 470 1800 440 {lab=o2}
N 1800 530 1800 560 {lab=ib2}
N 1800 500 1880 500 {lab=vdd}
N 2060 -400 2020 -400 {lab=pg}
N 2100 -430 2100 -460 {lab=vdd}
N 2100 -370 2100 -340 {lab=o3}
N 2100 -400 2180 -400 {lab=vdd}
N 2060 -100 2020 -100 {lab=pb}
N 2100 -130 2100 -160 {lab=o3}
N 2100 -70 2100 -40 {lab=ib3}
N 2100 -100 2180 -100 {lab=vdd}
N 2060 200 2020 200 {lab=pg}
N 2100 170 2100 140 {lab=vdd}
N 2100 230 2100 260 {lab=o4}
N 2100 200 2180 200 {lab=vdd}
N 2060 500 2020 500 {lab=pb}
N 2100 470 2100 440 {lab=o4}
N 2100 530 2100 560 {lab=ib4}
N 2100 500 2180 500 {lab=vdd}
N 2360 -400 2320 -400 {lab=pg}
N 2400 -430 2400 -460 {lab=vdd}
N 2400 -370 2400 -340 {lab=o5}
N 2400 -400 2480 -400 {lab=vdd}
N 2360 -100 2320 -100 {lab=pb}
N 2400 -130 2400 -160 {lab=o5}
N 2400 -70 2400 -40 {lab=ib5}
N 2400 -100 2480 -100 {lab=vdd}
N 2360 200 2320 200 {lab=pg}
N 2400 170 2400 140 {lab=vdd}
N 2400 230 2400 260 {lab=o6}
N 2400 200 2480 200 {lab=vdd}
N 2360 500 2320 500 {lab=pb}
N 2400 470 2400 440 {lab=o6}
N 2400 530 2400 560 {lab=ib6}
N 2400 500 2480 500 {lab=vdd}
N 2980 -430 2980 -460 {lab=vdd}
N 2980 -370 2980 -340 {lab=vcm}
N 2980 -130 2980 -160 {lab=vcm}
N 2980 -70 2980 -40 {lab=vss}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 -460 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 -340 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -400 0 0 {name=XM1
w=10u
l=2u
ng=2
m=4
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 -160 0 1 {name=l6 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l7 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=XM2
w=10u
l=2u
ng=2
m=32
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} -80 200 0 0 {name=l9 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 0 140 0 1 {name=l10 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 0 260 0 1 {name=l11 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 80 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=XM3
w=4u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} -80 500 0 0 {name=l13 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 0 440 0 1 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 0 560 0 1 {name=l15 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 80 500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 500 0 0 {name=XM4
w=10u
l=0.5u
ng=2
m=4
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 280 -460 0 1 {name=l17 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 280 -400 0 0 {name=XR1
w=0.5u
l=507.9u
model=rsil
body=vss
spiceprefix=""
b=0
m=1
}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l21 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -100 0 0 {name=XS1
w=0.6u
l=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 220 200 0 0 {name=l23 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 300 140 0 1 {name=l24 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 300 260 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=XS2
w=10u
l=2u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 220 500 0 0 {name=l27 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 300 440 0 1 {name=l28 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 300 560 0 1 {name=l29 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 500 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 500 0 0 {name=XS3
w=1u
l=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l31 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 900 -460 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -340 0 1 {name=l33 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=XM5
w=10u
l=3u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l35 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 900 -160 0 1 {name=l36 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l37 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 980 -100 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -100 0 0 {name=XMC5
w=15u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 820 200 0 0 {name=l39 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 900 140 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 260 0 1 {name=l41 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 0 {name=XM6
w=10u
l=3u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 820 500 0 0 {name=l43 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 900 440 0 1 {name=l44 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 900 560 0 1 {name=l45 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 980 500 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 500 0 0 {name=XMC6
w=15u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1180 -460 0 1 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1180 -340 0 1 {name=l48 sig_type=std_logic lab=pb}
C {sg13g2_pr/rppd.sym} 1180 -400 0 0 {name=XRB
w=0.5u
l=38.7u
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l49 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1800 -460 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -340 0 1 {name=l51 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1880 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -400 0 0 {name=XMO1
w=10u
l=3u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l53 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1800 -160 0 1 {name=l54 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1800 -40 0 1 {name=l55 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 1880 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -100 0 0 {name=XMCO1
w=15u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l57 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1800 140 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 260 0 1 {name=l59 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1880 200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 200 0 0 {name=XMO2
w=10u
l=3u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l61 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1800 440 0 1 {name=l62 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1800 560 0 1 {name=l63 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1880 500 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 500 0 0 {name=XMCO2
w=15u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l65 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2100 -460 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -340 0 1 {name=l67 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 2180 -400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -400 0 0 {name=XMO3
w=10u
l=3u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l69 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2100 -160 0 1 {name=l70 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 2100 -40 0 1 {name=l71 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 2180 -100 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -100 0 0 {name=XMCO3
w=15u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l73 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2100 140 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 260 0 1 {name=l75 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 2180 200 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=XMO4
w=10u
l=3u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l77 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2100 440 0 1 {name=l78 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 2100 560 0 1 {name=l79 sig_type=std_logic lab=ib4}
C {devices/lab_pin.sym} 2180 500 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 500 0 0 {name=XMCO4
w=15u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2320 -400 0 0 {name=l81 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2400 -460 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 -340 0 1 {name=l83 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 2480 -400 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -400 0 0 {name=XMO5
w=10u
l=3u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l85 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2400 -160 0 1 {name=l86 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 2400 -40 0 1 {name=l87 sig_type=std_logic lab=ib5}
C {devices/lab_pin.sym} 2480 -100 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -100 0 0 {name=XMCO5
w=15u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l89 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 2400 140 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 260 0 1 {name=l91 sig_type=std_logic lab=o6}
C {devices/lab_pin.sym} 2480 200 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 200 0 0 {name=XMO6
w=10u
l=3u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l93 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2400 440 0 1 {name=l94 sig_type=std_logic lab=o6}
C {devices/lab_pin.sym} 2400 560 0 1 {name=l95 sig_type=std_logic lab=ib6}
C {devices/lab_pin.sym} 2480 500 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 500 0 0 {name=XMCO6
w=15u
l=0.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
C {devices/lab_pin.sym} 2980 -460 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -340 0 1 {name=l98 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 2980 -400 0 0 {name=XRV1
w=0.5u
l=233.3u
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {devices/lab_pin.sym} 2980 -160 0 1 {name=l99 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2980 -40 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2980 -100 0 0 {name=XRV2
w=0.5u
l=233.3u
model=rppd
body=vss
spiceprefix=""
b=0
m=1
}
C {devices/opin.sym} -480 -420 0 0 {name=p1 lab=ib1}
C {devices/opin.sym} -480 -370 0 0 {name=p2 lab=ib2}
C {devices/opin.sym} -480 -320 0 0 {name=p3 lab=ib3}
C {devices/opin.sym} -480 -270 0 0 {name=p4 lab=ib4}
C {devices/opin.sym} -480 -220 0 0 {name=p5 lab=ib5}
C {devices/opin.sym} -480 -170 0 0 {name=p6 lab=ib6}
C {devices/opin.sym} -480 -120 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -480 -70 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -480 -20 0 0 {name=p9 lab=vss}
