* Symmetry case: a hierarchical netlist of two cells
.subckt inner a b vss
M1 a b vss vss sg13_lv_nmos w=1u l=1u
C1 a vss 2f
C2 b vss 2f
.ends inner
.subckt outer p n vss
X1 p n vss inner
C1 p vss 1f
C2 n vss 1f
.ends outer
