* two devices of the Q cell's schematic netlist, for the width scaling of the gm_q bench
.subckt gm_q inp inn outp outn ibias qtrim0 qtrim1 qtrim2 vdd vss
XM1 d1 inp s1 vss sg13_lv_nmos w=56u l=0.5u ng=8 m=1
XRD s1 s2 vss rppd w=0.5u l=253.24u m=1 b=0
.ends
