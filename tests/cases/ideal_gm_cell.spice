* ideal transconductor with known figures, for the gm bench tests
.param gm_known=79u rd_known=1meg vlin_known=1 ioff_known=0 rsup_known=12k gcm_known=100n icm_known=1n
.subckt gm_cell inp inn outp outn vcm ibias vdd vss
* tanh transfer: incremental deviation 1 - sech^2(0.3) and secant deviation 1 - tanh(0.3)/0.3 at 0.3 V
bp vss outp i = {gm_known*vlin_known}*tanh((v(inp) - v(inn))/{vlin_known})
bn vss outn i = {-gm_known*vlin_known}*tanh((v(inp) - v(inn))/{vlin_known})
rd outp outn {rd_known}
* common-mode loop of finite gain: the load current icm settles the outputs at vcm + icm/gcm.
* Its currents are kept near those of rd, so that ngspice's relative tolerance does not blur the slopes.
bcp outp vss i = {gcm_known}*((v(outp) + v(outn))/2 - v(vcm))
bcn outn vss i = {gcm_known}*((v(outp) + v(outn))/2 - v(vcm))
icp vss outp {icm_known}
icn vss outn {icm_known}
ioffp vss outp {ioff_known}
ioffn outn vss {ioff_known}
rsup vdd vss {rsup_known}
rbias ibias vss 1k
.ends
