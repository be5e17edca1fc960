* Symmetry case: the nets of gm_cell with a MIM and a resistor between s1 and s2
.subckt gm_cell inp inn outp outn vcm ibias vdd vss
X0 f1 inp s1 vss sg13_lv_nmos w=3u l=0.5u
X1 f2 inn s2 vss sg13_lv_nmos w=3u l=0.5u
X2 outn vbn g1 vss sg13_lv_nmos w=1.25u l=0.5u
X3 outp vbn g2 vss sg13_lv_nmos w=1.25u l=0.5u
X4 g1 ibias vss vss sg13_lv_nmos w=2.5u l=1u
X5 g2 ibias vss vss sg13_lv_nmos w=2.5u l=1u
X6 s1 s2 vss rppd l=18u w=0.5u
X7 s1 s2 cap_cmim l=5.5u w=5.5u
C0 inp vss 8f
C1 inn vss 8f
C2 outp vss 20f
C3 outn vss 21f
C4 f1 f2 5f
C5 f1 vdd 40f
C6 f2 vdd 40f
C7 g1 vss 30f
C8 g2 vss 30f
C9 s1 vss 49f
C10 s2 vss 50f
C11 vbn vss 1f
.ends gm_cell
