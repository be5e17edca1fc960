* constant-gm reference over temperature
* run: python3 -m benches.studies.run_deck benches/studies/constant_gm_tempco.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
XMA na na 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
XMB nbd na nr 0 sg13_lv_nmos w=5u l=1u ng=1 m=4
XRB nr 0 0 rppd w=0.5u l=20u b=0
vmb vdd nbd 0
vdd vdd 0 1.2
* equal branch currents forced by an ideal mirror, bench only
fa vdd na vmb 1
.nodeset v(na)=0.35
.control
set temp = -40
op
let iref_cold_ua = i(vmb)*1e6
print iref_cold_ua
set temp = 27
op
let iref_room_ua = i(vmb)*1e6
print iref_room_ua
set temp = 125
op
let iref_hot_ua = i(vmb)*1e6
print iref_hot_ua
.endc
.end
