* Loops of amp_ac broken at the amplifier input and closed on a replica of its
* input capacitance. Exact for the linear stand-in, whose input is a plain capacitor.
Vdd vdd 0 {vdd}
Vocm vocm 0 {vocm}
Vcmi vcmi 0 {vcmi}
Vbx vbx 0 {vbx}
Vpd pd 0 0

* hold loop
Xh vdd 0 xhb xha ohp ohn vocm cmh pd 0 vdd vdd 0 ossa_amp
Vxha xha 0 dc {vcmi} ac 1 180
Vxhb xhb 0 dc {vcmi} ac 1
Xhna ohp yha vdd hold_net
Xhnb ohn yhb vdd hold_net
Xhda ohp yha vbx b_bias
Xhdb ohn yhb vbx b_bias
Cyha yha 0 {cin_replica}
Cyhb yhb 0 {cin_replica}

* conversion loop
Xc vdd 0 xcb xca ocp ocn vocm cmc pd 0 vdd vdd 0 ossa_amp
Vxca xca 0 dc {vcmi} ac 1 180
Vxcb xcb 0 dc {vcmi} ac 1
Xcna ocp yca vcmi convert_net
Xcnb ocn ycb vcmi convert_net
Xcda ocp yca vbx b_bias
Xcdb ocn ycb vbx b_bias
Cyca yca 0 {cin_replica}
Cycb ycb 0 {cin_replica}

.control
ac dec 20 1 1e9
let th = -(v(yha)-v(yhb))/(v(xha)-v(xhb))
let tc = -(v(yca)-v(ycb))/(v(xca)-v(xcb))
let th_mag = mag(th)
let tc_mag = mag(tc)
let th_ph = 180/pi*cph(th)
let tc_ph = 180/pi*cph(tc)
meas ac ugf_h when th_mag=1 fall=last
meas ac ph_h find th_ph at=ugf_h
meas ac ugf_c when tc_mag=1 fall=last
meas ac ph_c find tc_ph at=ugf_c
let ref_pm_hold = 180 + ph_h - 360*floor((ph_h + 180)/360)
let ref_pm_convert = 180 + ph_c - 360*floor((ph_c + 180)/360)
let ref_ugf_hold = ugf_h/1e6
let ref_ugf_convert = ugf_c/1e6
echo "ref_pm_hold = $&ref_pm_hold"
echo "ref_pm_convert = $&ref_pm_convert"
echo "ref_ugf_hold = $&ref_ugf_hold"
echo "ref_ugf_convert = $&ref_ugf_convert"
.endc
.end
