* Symmetry case: the cell of rc_pieces.spice as a C-only extraction
.subckt rcpair outp outn vdd vss
X0 outp inb vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X1 outn ina vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X2 ina ina vdd vdd sg13_lv_pmos w=1u l=0.5u pre_layout=0
X3 inb inb vdd vdd sg13_lv_pmos w=1u l=0.5u pre_layout=0
Cw0 outp vss 10.5e-15
Cw1 outp outn 1.5e-15
Cw2 outn vss 4.0e-15
Cw3 outn vdd 5.0e-15
Cw4 outp vdd 0.25e-15
Cw5 island vss 2.0e-15
Cw6 island outn 0.3e-15
Rfloat0 island 0 1e15
.ends rcpair
