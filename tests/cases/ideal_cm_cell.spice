* ideal transconductor with a common-mode loop of known gain and poles, for the gm_cm bench tests
.subckt gm_cell inp inn outp outn vcm ibias vdd vss
.param gc_known=40u go_known=1u cout_known=50f rpole_known=10k cpole_known=80f cq_known=20f gm_known=79u
* differential transconductance
bp vss outp i = {gm_known}*(v(inp) - v(inn))
bn vss outn i = {-gm_known}*(v(inp) - v(inn))
* common-mode error through one pole, then a correction current into each output
bcm err vss v = v(vcm) - (v(outp) + v(outn))/2
rpole err ctl {rpole_known}
cpole ctl vss {cpole_known}
* gate capacitance of the correction devices, which moves with them when the loop is broken
cq ctl vss {cq_known}
gp vss outp ctl vss {gc_known}
gn vss outn ctl vss {gc_known}
* output conductance to 0.6 V and capacitance, per side
vmid mid vss 0.6
rop outp mid {1/go_known}
ron outn mid {1/go_known}
cop outp vss {cout_known}
con outn vss {cout_known}
rsup vdd vss 12k
rbias ibias vss 1k
.ends
