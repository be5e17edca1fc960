v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by python3 -m mesta.schematic block biquad from the connection table in mesta/blocks.py} -20 -680 0 0 0.4 0.4 {}
C {bias.sym} 0 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l1 sig_type=std_logic lab=ibx}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l2 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l3 sig_type=std_logic lab=ib0}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 120 40 0 1 {name=l5 sig_type=std_logic lab=ibq}
C {devices/lab_pin.sym} 120 80 0 1 {name=l6 sig_type=std_logic lab=ibdac}
C {devices/lab_pin.sym} 120 120 0 1 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {gm_trim.sym} 600 0 0 0 {name=xgmx}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l10 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l11 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l12 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 720 20 0 1 {name=l13 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 480 20 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 60 0 0 {name=l15 sig_type=std_logic lab=ibx}
C {devices/lab_pin.sym} 480 100 0 0 {name=l16 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 480 140 0 0 {name=l17 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 480 180 0 0 {name=l18 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 480 220 0 0 {name=l19 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 600 -140 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {gm_trim.sym} 1200 0 0 0 {name=xgmf}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l22 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l23 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l24 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l25 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l27 sig_type=std_logic lab=ibf}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l28 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l29 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l30 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l31 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1200 -140 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {gm_q.sym} 1800 0 0 0 {name=xgq}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l34 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l35 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1920 -20 0 1 {name=l36 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l37 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1680 -20 0 0 {name=l38 sig_type=std_logic lab=ibq}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l39 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 1680 60 0 0 {name=l40 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l41 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 180 0 0 {name=l43 sig_type=std_logic lab=vss}
C {gm_feed.sym} 0 600 0 0 {name=xgb0}
C {devices/lab_pin.sym} -120 540 0 0 {name=l44 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} -120 580 0 0 {name=l45 sig_type=std_logic lab=un}
C {devices/lab_pin.sym} 120 580 0 1 {name=l46 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 120 620 0 1 {name=l47 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -120 620 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -120 660 0 0 {name=l49 sig_type=std_logic lab=ib0}
C {devices/lab_pin.sym} 0 460 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 740 0 0 {name=l51 sig_type=std_logic lab=vss}
C {gm_feed.sym} 600 600 0 0 {name=xgb1}
C {devices/lab_pin.sym} 480 540 0 0 {name=l52 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 480 580 0 0 {name=l53 sig_type=std_logic lab=un}
C {devices/lab_pin.sym} 720 580 0 1 {name=l54 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 720 620 0 1 {name=l55 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 480 620 0 0 {name=l56 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 660 0 0 {name=l57 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 600 460 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 740 0 0 {name=l59 sig_type=std_logic lab=vss}
C {mim_int.sym} 1200 600 0 0 {name=xmim}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l60 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l61 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1320 560 0 1 {name=l62 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l63 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 1200 700 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -550 0 0 {name=p2 lab=un}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=xp}
C {devices/iopin.sym} -400 -450 0 0 {name=p4 lab=xn}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=wp}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=wn}
C {devices/ipin.sym} -400 -300 0 0 {name=p7 lab=trim0}
C {devices/ipin.sym} -400 -250 0 0 {name=p8 lab=trim1}
C {devices/ipin.sym} -400 -200 0 0 {name=p9 lab=trim2}
C {devices/ipin.sym} -400 -150 0 0 {name=p10 lab=trim3}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=qtrim0}
C {devices/ipin.sym} -400 -50 0 0 {name=p12 lab=qtrim1}
C {devices/ipin.sym} -400 0 0 0 {name=p13 lab=qtrim2}
C {devices/opin.sym} -400 50 0 0 {name=p14 lab=ibdac}
C {devices/iopin.sym} -400 100 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 150 0 0 {name=p16 lab=vss}
