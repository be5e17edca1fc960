* gm_cell free integrator: excess phase and loss at 25 MHz with the node load of the biquad
.param vcm=0.6 ibias=10u
* MIM of one biquad node, the next stage's input and the rest of the node per side (the half-size
* feed-in cell, wiring, Q cell and comparator), from python3 -m mesta.sizing gm_cell
.param cmim_w=16.25u cmim_l=16.25u cnext=30f crest=70.9f

vsup vdd 0 {vdd}
ib vdd ibias dc {ibias}
vref vcm 0 {vcm}
vd vid 0 dc 0 ac 1
eip inp cmin vid 0 0.5
ein inn cmin vid 0 -0.5
vcmin cmin 0 {vcm}
xdut inp inn outp outn vcm ibias vdd 0 gm_cell

* node load; the bench-only inductor holds the outputs at balance at DC and is open at f0
xcint outp outn cap_cmim w={cmim_w} l={cmim_l} m=1
cnp outp 0 {cnext + crest}
cnn outn 0 {cnext + crest}
lhold outp outn 1g

.control
op
let int_vod_mv = (v(outp) - v(outn))*1e3
print int_vod_mv

ac lin 1 25meg 25meg
let h = v(outp) - v(outn)
let int_gain = mag(h)
let int_exc_deg = ph(h)*180/pi + 90
let loss = tan(int_exc_deg*pi/180)
let int_loss_pct = loss*100
print int_gain int_exc_deg int_loss_pct

* quality of the integrator with the sign of its loss; a lossless one reads 1e9
let int_q = 1e9
if abs(loss) > 1e-9
  let int_q = 1/loss
end
print int_q
.endc
.end
