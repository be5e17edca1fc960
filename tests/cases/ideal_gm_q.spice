* ideal Q cell with known figures, for the gm_q bench tests
.param g0_known=3u step_known=0.6u vlin_known=1 rd_known=5meg cg_known=20f cd_known=5f co_known=10f
+ icm_known=0.4u rsup_known=60k
.subckt gm_q inp inn outp outn ibias qtrim0 qtrim1 qtrim2 vdd vss
* code from the trim levels, each bit asserted above half the supply
bcode code vss v = {(v(qtrim0) > 0.6 ? 1 : 0) + (v(qtrim1) > 0.6 ? 2 : 0) + (v(qtrim2) > 0.6 ? 4 : 0)}
* tanh transfer into the outputs, positive for inp > inn
bp vss outp i = {vlin_known}*({g0_known} + {step_known}*v(code))*tanh((v(inp) - v(inn))/{vlin_known})
bn vss outn i = {-vlin_known}*({g0_known} + {step_known}*v(code))*tanh((v(inp) - v(inn))/{vlin_known})
rd outp outn {rd_known}
cgp inp vss {cg_known}
cgn inn vss {cg_known}
cd inp inn {cd_known}
cop outp vss {co_known}
con outn vss {co_known}
icp vss outp {icm_known}
icn vss outn {icm_known}
rsup vdd vss {rsup_known}
rbias ibias vss 1k
.ends
