* bias reference into six gm_cell bias inputs
* Each output drives the input of a gm_cell (XRN and XMB of python3 -m mesta.sizing gm_cell), an rppd bar
* over an NMOS diode, through a 0 V source that reads its current.
.param lbar=41u
vsup vdd 0 {vdd}
xdut ib1 ib2 ib3 ib4 ib5 ib6 vcm vdd 0 bias

vm1 ib1 in1 0
vm2 ib2 in2 0
vm3 ib3 in3 0
vm4 ib4 in4 0
vm5 ib5 in5 0
vm6 ib6 in6 0
xrn1 in1 nb1 0 rppd w=0.5u l={lbar} m=1 b=0
xrn2 in2 nb2 0 rppd w=0.5u l={lbar} m=1 b=0
xrn3 in3 nb3 0 rppd w=0.5u l={lbar} m=1 b=0
xrn4 in4 nb4 0 rppd w=0.5u l={lbar} m=1 b=0
xrn5 in5 nb5 0 rppd w=0.5u l={lbar} m=1 b=0
xrn6 in6 nb6 0 rppd w=0.5u l={lbar} m=1 b=0
xmb1 nb1 nb1 0 0 sg13_lv_nmos w=7.5u l=0.75u ng=2 m=1
xmb2 nb2 nb2 0 0 sg13_lv_nmos w=7.5u l=0.75u ng=2 m=1
xmb3 nb3 nb3 0 0 sg13_lv_nmos w=7.5u l=0.75u ng=2 m=1
xmb4 nb4 nb4 0 0 sg13_lv_nmos w=7.5u l=0.75u ng=2 m=1
xmb5 nb5 nb5 0 0 sg13_lv_nmos w=7.5u l=0.75u ng=2 m=1
xmb6 nb6 nb6 0 0 sg13_lv_nmos w=7.5u l=0.75u ng=2 m=1

.control
op
let ib1_ua = i(vm1)*1e6
let ib2_ua = i(vm2)*1e6
let ib3_ua = i(vm3)*1e6
let ib4_ua = i(vm4)*1e6
let ib5_ua = i(vm5)*1e6
let ib6_ua = i(vm6)*1e6
print ib1_ua ib2_ua ib3_ua ib4_ua ib5_ua ib6_ua

* the least and greatest of the six
let outputs = vector(6)
let outputs[0] = ib1_ua
let outputs[1] = ib2_ua
let outputs[2] = ib3_ua
let outputs[3] = ib4_ua
let outputs[4] = ib5_ua
let outputs[5] = ib6_ua
let ib_min_ua = vecmin(outputs)
let ib_max_ua = vecmax(outputs)
let vcm_v = v(vcm)
let vin1_v = v(in1)
let idd_ua = -i(vsup)*1e6
print ib_min_ua ib_max_ua vcm_v vin1_v idd_ua
.endc
.end
