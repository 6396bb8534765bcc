OSSA amplifier: power-down current and bias start-up after PD release

* start_us runs from the release to the first time the sink bias NB1 is within 5 % of its level at 6 us

.param vocm=0.55 vcmi=0.15 t_release=1u

* rshunt as in amp_ac, for the operating point of the extracted netlist
.option rshunt=1e12

* SUPPLIES AND PHASES
* Phi4 held closed, as the clock generator leaves it while PD is asserted
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} {t_release} {vdd} {t_release+10n} 0)
Vin in 0 {vcmi}
Vocm vocm 0 {vocm}
Vcm cmfb 0 {vdd-0.5}
Vph3 ph3 0 0
Vph3b ph3b 0 {vdd}
Vph4 ph4 0 {vdd}
Vph4b ph4b 0 0
Coutp outp 0 1p
Coutn outn 0 1p

Xdut vdd 0 in in outp outn vocm cmfb pd ph3 ph3b ph4 ph4b ossa_amp

.control
tran 5n 6u
let supply = -i(vdd)
meas tran pd_current avg supply from=0.5u to=0.95u
meas tran on_current avg supply from=5u to=6u
meas tran nb1_end find v(xdut.nb1) at=6u
let level = 0.95*nb1_end
meas tran t_on when v(xdut.nb1)=$&level rise=1
let pd_ua = pd_current*1e6
let on_ua = on_current*1e6
let start_us = (t_on - 1u)*1e6
echo "pd_ua = $&pd_ua"
echo "on_ua = $&on_ua"
echo "start_us = $&start_us"
.endc
.end
