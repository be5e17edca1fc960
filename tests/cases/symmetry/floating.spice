* Symmetry case: three floating groups (lone, chain_a with chain_b, tied)
.subckt islands pad vdd vss
M1 drive gate vss vss sg13_lv_nmos w=1u l=1u
Rtie drive wire 20
C1 wire vss 1f
C2 pad vss 1f
C3 lone vss 1f
C4 chain_a vss 1f
Rchain chain_a chain_b 5
C5 chain_b vdd 1f
C6 tied vss 1f
Rfloat0 tied 0 1e15
C7 drive gate 1f
.ends islands
