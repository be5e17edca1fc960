* Symmetry case: nets whose own names hold a double underscore
.subckt taps vref__hi vss
M1 vref__hi bias vss vss sg13_lv_nmos w=1u l=1u
M2 bias bias__tap vss vss sg13_lv_nmos w=1u l=1u
M3 bias__tap bias__tap vss vss sg13_lv_nmos w=1u l=1u
Rw0 vref__hi vref__hi__label0xt0 5
C1 vref__hi__label0xt0 vss 3f
C2 vref__hi vss 1f
C3 bias vss 2f
C4 bias__tap vss 5f
.ends taps
