* a cascode and a sink on each output, for the headroom tests
.subckt gm_cell inp inn outp outn vcm ibias vdd vss
XMB ibias ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XMK1 outn vcm g1 vss sg13_lv_nmos w=20u l=0.5u ng=1 m=1
XMN1 g1 ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XMK2 outp vcm g2 vss sg13_lv_nmos w=20u l=0.5u ng=1 m=1
XMN2 g2 ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1
rp outp vcm 1k
rn outn vcm 1k
rin inp inn 1meg
.ends
