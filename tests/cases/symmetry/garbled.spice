* Symmetry case: one capacitor value that cannot be read
.subckt rcpair outp outn vdd vss
X0 outp vdd vss vss sg13_lv_nmos w=1u l=0.5u
X1 outn vdd vss vss sg13_lv_nmos w=1u l=0.5u
Cw0 outp vss 4.0e-15
Cw1 outn vss 4.0.1e-15
.ends rcpair
