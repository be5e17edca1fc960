* Symmetry case: an rppd whose body Magic extracts as a node of its own, as in gm_cell
.subckt degen s1 s2 vss
X0 s1 s2 vss rppd l=18u w=0.5u
X1 s1 s2 cap_cmim l=5.5u w=5.5u
Cw0 s1 vss 49f
Cw1 s2 vss 50f
Cw2 net_49_38_9_495 vss 2.42313e-15
Cw3 net_49_38_9_495 s1 8.609e-17
Cw4 net_49_38_9_495 s2 1.1285e-16
Rfloat0 net_49_38_9_495 0 1e15
.ends degen
