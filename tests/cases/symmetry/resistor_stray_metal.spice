* Symmetry case: a piece of metal beside one terminal of an rppd is floating, not the body
.subckt degen s1 s2 vss
X0 s1 s2 vss rppd l=18u w=0.5u
Cw0 s1 vss 49f
Cw1 s2 vss 49f
Cw2 net_stray vss 2.4f
Cw3 net_stray s1 0.09f
Rfloat0 net_stray 0 1e15
.ends degen
