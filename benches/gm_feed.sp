* gm_feed testbench
.param vcm=0.6 ibias=10u vod=20m
* full-scale input of the feed-in cells, V_FS = 0.3 V/1.9
.param vfs=0.158
.csparam vfsc={vfs}
.csparam vfsn={-vfs}
.csparam vodc={vod}
.csparam vodneg={-vod/2}
.csparam vodpos={vod/2}
* outputs at the planned peak swing, +/-0.3 V differential about vcm
.param vsw=0.3
.csparam swlo={vsw - vod/2}
.csparam swhi={vsw + vod/2}
.csparam swlon={-vsw - vod/2}
.csparam swhin={-vsw + vod/2}

* dut with held outputs: Gm sweep, phase and supply current
vsup vdd 0 {vdd}
ib vdd ibias dc {ibias}
vref vcm 0 {vcm}
vd vid 0 dc 0 ac 1
eip inp cmin vid 0 0.5
ein inn cmin vid 0 -0.5
vcmin cmin 0 {vcm}
vop outp 0 {vcm}
von outn 0 {vcm}
xdut inp inn outp outn vcm ibias vdd 0 gm_feed

* copy with outputs swept about vcm: output conductance
vsupg vddg 0 {vdd}
ibg vddg ibiasg dc {ibias}
vcing ing 0 {vcm}
vo vod 0 dc 0
vcmo cmo 0 {vcm}
egop outpg cmo vod 0 0.5
egon outng cmo vod 0 -0.5
xgout ing ing outpg outng vcm ibiasg vddg 0 gm_feed

* copy in unity feedback: output common mode
vsupf vddf 0 {vdd}
ibf vddf ibiasf dc {ibias}
xfb fbn fbp fbp fbn vcm ibiasf vddf 0 gm_feed

.control
op
let idd_ua = -i(vsup)*1e6
let vocm_v = (v(fbp) + v(fbn))/2
print idd_ua vocm_v

* take the slope between -vod and +vod, so that an offset current does not count
dc vo $&vodneg $&vodpos $&vodc
let igo = (i(egop) - i(egon))/2
let gout_us = -(igo[1] - igo[0])/vodc*1e6
print gout_us

* the same slope with the outputs at +0.15/-0.15 V and at -0.15/+0.15 V about vcm; the worse one counts
dc vo $&swlo $&swhi $&vodc
let igp = (i(egop) - i(egon))/2
let gout_pos = -(igp[1] - igp[0])/vodc*1e6
dc vo $&swlon $&swhin $&vodc
let ign = (i(egop) - i(egon))/2
let gout_neg = -(ign[1] - ign[0])/vodc*1e6
let gout_swing_us = dc2.gout_pos
if dc3.gout_neg > dc2.gout_pos
  let gout_swing_us = dc3.gout_neg
end
print gout_swing_us

dc vd -0.18 0.18 0.002
let iout = (i(vop) - i(von))/2
let gin = deriv(iout)
meas dc gin_zero find gin at=0
let err = abs(gin/gin_zero - 1)*100
meas dc err_peak max err from=$&vfsn to=$&vfsc
meas dc iout_zero find iout at=0
meas dc iout_high find iout at=$&vfsc
meas dc iout_low find iout at=$&vfsn
let ls_high = abs((iout_high - iout_zero)/(vfsc*gin_zero) - 1)*100
let ls_low = abs((iout_low - iout_zero)/(vfsn*gin_zero) - 1)*100
let gm_us = gin_zero*1e6
let gm_lin_err_pct = err_peak
let gm_ls_err_pct = (ls_high + ls_low)/2 + abs(ls_high - ls_low)/2
print gm_us gm_lin_err_pct gm_ls_err_pct

ac lin 1 25meg 25meg
let iac = (i(vop) - i(von))/2
let gm_phase_deg = ph(iac)*180/pi
print gm_phase_deg

let q_intrinsic = dc4.gm_us/(3*dc1.gout_us)
let q_swing = dc4.gm_us/(3*dc3.gout_swing_us)
print q_intrinsic q_swing
.endc
.end
