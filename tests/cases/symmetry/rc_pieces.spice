* Symmetry case: R+C extraction with net pieces, outp 12.25 fF, outn 10.8 fF, island floating
.subckt rcpair outp outn vdd vss
X0 outp__label0xt0 inb vss__label3xt0 vss__label3xt1 sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X1 outn__label1xt0 ina vss__label3xt2 vss__label3xt1 sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u pre_layout=0
X2 ina ina vdd vdd sg13_lv_pmos w=1u l=0.5u pre_layout=0
X3 inb inb vdd vdd sg13_lv_pmos w=1u l=0.5u pre_layout=0
Rw0 outp outp__label0xt0 12.5
Rw1 outp__label0xt0 outp__a_10_20n1 40.1
Rw2 outn outn__label1xt0 12.5
Rw3 outn__label1xt0 outn__a_30_20n2 38.7
Rw4 vss vss__label3xt0 1.0
Rw5 vss__label3xt0 vss__label3xt1 1.0
Rw6 vss__label3xt1 vss__label3xt2 1.0
Cw0 outp__label0xt0 vss__label3xt0 4.0e-15
Cw1 outp__a_10_20n1 vss__label3xt1 6.5e-15
Cw2 outp__a_10_20n1 outn__a_30_20n2 1.5e-15
Cw3 outn__label1xt0 vss__label3xt2 4.0e-15
Cw4 outn__a_30_20n2 vdd 5.0e-15
Cw5 outp vdd 0.25e-15
Cw6 island vss__label3xt1 2.0e-15
Cw7 island outn 0.3e-15
Rfloat0 island 0 1e15
.ends rcpair
