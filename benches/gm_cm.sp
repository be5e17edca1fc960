* gm_cell common-mode loop with the floating node load of the biquad
.param vcm=0.6 ibias=10u
* MIM of one biquad node, the next stage's input and the rest of the node per side (the half-size
* feed-in cell, wiring, Q cell and comparator), from python3 -m mesta.sizing gm_cell
.param cmim_w=16.25u cmim_l=16.25u cnext=30f crest=70.9f

* The output common mode follows vcm as T/(1 + T), so the loop gain is read back from that closed-loop
* response. Reference and sense reach vcmfb by slightly different paths, and the estimate reads a few
* degrees below the double-injection loop gain of python3 -m mesta.cm_loop on the schematic.
vsup vdd 0 {vdd}
ib vdd ibias dc {ibias}
vref vcm 0 dc {vcm} ac 1
vip inp 0 {vcm}
vin inn 0 {vcm}
xdut inp inn outp outn vcm ibias vdd 0 gm_cell

* node load; the bench-only inductor holds the outputs at balance at DC
xcint outp outn cap_cmim w={cmim_w} l={cmim_l} m=1
cnp outp 0 {cnext + crest}
cnn outn 0 {cnext + crest}
lhold outp outn 1g

.control
op
let cm_vocm_v = (v(outp) + v(outn))/2
print cm_vocm_v

ac dec 200 100k 3g
let h = (v(outp) + v(outn))/2
let t = h/(1 - h)
let tmag = mag(t)
let tph = cph(t)*180/pi
meas ac tfc when tmag=1 fall=1
meas ac tphc find tph at=tfc
let cm_pm_deg = 180 + tphc
let cm_fc_mhz = tfc/1e6
let cm_t0_db = db(tmag[0])
let cm_peak_db = db(vecmax(mag(h))/mag(h[0]))
print cm_pm_deg cm_fc_mhz cm_t0_db cm_peak_db
.endc
.end
