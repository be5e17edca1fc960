* bias outputs held at the ends of the load range
* The six outputs are held at 0.5 V and then at 0.85 V, the span of the NMOS diode loads over the corners.
.param vport=0.5
vsup vdd 0 {vdd}
xdut ib1 ib2 ib3 ib4 ib5 ib6 vcm vdd 0 bias
vp1 ib1 0 {vport}
vp2 ib2 0 {vport}
vp3 ib3 0 {vport}
vp4 ib4 0 {vport}
vp5 ib5 0 {vport}
vp6 ib6 0 {vport}

.control
op
let low = vector(6)
let low[0] = i(vp1)
let low[1] = i(vp2)
let low[2] = i(vp3)
let low[3] = i(vp4)
let low[4] = i(vp5)
let low[5] = i(vp6)

alterparam vport=0.85
reset
op
let high = vector(6)
let high[0] = i(vp1)
let high[1] = i(vp2)
let high[2] = i(vp3)
let high[3] = i(vp4)
let high[4] = i(vp5)
let high[5] = i(vp6)

* largest change of the six, in percent of the current at 0.5 V
let change = abs(high/op1.low - 1)*100
let swing_pct = vecmax(change)
let ib_low_ua = vecmin(abs(op1.low))*1e6
let ib_high_ua = vecmin(abs(high))*1e6
print swing_pct ib_low_ua ib_high_ua
.endc
.end
