* Symmetry case: two capacitor-only nodes couple to both terminals of one rppd; only one is its body
.subckt degen s1 s2 vss
X0 s1 s2 vss rppd l=18u w=0.5u
Cw0 s1 vss 49f
Cw1 s2 vss 49f
Cw2 net_body_a vss 2.4f
Cw3 net_body_a s1 0.09f
Cw4 net_body_a s2 0.11f
Cw5 net_body_b vss 1.0f
Cw6 net_body_b s1 0.05f
Cw7 net_body_b s2 0.05f
Rfloat0 net_body_a 0 1e15
Rfloat1 net_body_b 0 1e15
.ends degen
