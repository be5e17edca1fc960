* Symmetry case: pairs balanced, just past and just under 3% imbalance
.subckt margins bal_p bal_n over_p over_n rev_p rev_n under_p under_n vss
M1 bal_p bal_n vss vss sg13_lv_nmos w=1u l=1u
M2 over_p over_n vss vss sg13_lv_nmos w=1u l=1u
M3 rev_p rev_n vss vss sg13_lv_nmos w=1u l=1u
M4 under_p under_n vss vss sg13_lv_nmos w=1u l=1u

* balanced: 12 fF each, 2 fF of it between the two
Cb1 bal_p vss 10f
Cb2 bal_n vss 0.01p
Cb3 bal_p bal_n 2F

* first larger: 103.05 fF and 100 fF, 3.0042%
Co1 over_p vss 101.05f
Co2 over_p over_n 2fF
Co3 over_n vss 98e-15

* second larger: 100 fF and 103.1 fF, 3.0527%
Cr1 rev_p vss 0.1p
Cr2 rev_n vss 1.031e-13

* just under: 103.04 fF and 100 fF, 2.9945%
Cu1 under_p vss 103.04f
Cu2 under_n vss 50f
Cu3 under_n
+ vss 25f m=2
.ends margins
