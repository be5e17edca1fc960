* ideal loop filter with a Gm stepped by the trim code, for the loop bench tests
.subckt biquad up un xp xn wp wn trim0 trim1 trim2 trim3 qtrim0 qtrim1 qtrim2 ibdac vdd vss
.param gm_low_known=65u gm_step_known=2u c_known=0.5p g1_known=1u g2_known=3u gq_known=2u gq_step_known=0.5u vos_x_known=0 vos_w_known=0 gcm_known=100u
* trim code from the four inputs at CMOS levels, trim0 the least significant
bcode code vss v = (v(trim0,vss) + 2*v(trim1,vss) + 4*v(trim2,vss) + 8*v(trim3,vss))/v(vdd,vss)
bgm gm vss v = {gm_low_known} + {gm_step_known}*v(code,vss)
* Q code from the three Q-trim inputs, qtrim0 the least significant
bqcode qcode vss v = (v(qtrim0,vss) + 2*v(qtrim1,vss) + 4*v(qtrim2,vss))/v(vdd,vss)
* X: C dX/dt = gmb0 u - gmf W - g1 X, with the input offset of the cell that senses W
bb0 xn xp i = v(gm,vss)/2*v(up,un)
bf xp xn i = v(gm,vss)*(v(wp,wn) - {vos_w_known})
cx xp xn {c_known}
r1 xp xn {1/g1_known}
* W: C dW/dt = gmx X - gmb1 u - (g2 - gQ) W, with the input offset of the cell that senses X
bx wn wp i = v(gm,vss)*(v(xp,xn) - {vos_x_known})
bb1 wp wn i = v(gm,vss)/2*v(up,un)
cw wp wn {c_known}
r2 wp wn {1/g2_known}
bq wn wp i = ({gq_known} + {gq_step_known}*v(qcode,vss))*v(wp,wn)
* common mode of each pair pulled to 0.6 V, with no differential load
bxp xp vss i = {gcm_known}*((v(xp) + v(xn))/2 - 0.6)
bxn xn vss i = {gcm_known}*((v(xp) + v(xn))/2 - 0.6)
bwp wp vss i = {gcm_known}*((v(wp) + v(wn))/2 - 0.6)
bwn wn vss i = {gcm_known}*((v(wp) + v(wn))/2 - 0.6)
rsup vdd vss 120k
rdac ibdac vss 65k
.ends
