OSSA clock generator: phase timing, wake count and currents

* Loads: LODICA's planned switch gates and wiring for each output
* (lodica clkgen size), rounded up to 5 fF.
* Edges are read in the steady period that starts after 15 us, when STROBE runs at every corner.
* PD is asserted again from 17.95 to 18.85 us, a short power-down that ends
* late in a Phi2 while the cell's nodes still hold charge from operation, and
* the wake count and STROBE are read again after that release.

* rshunt ties every node to ground through 1 Tohm, as in amp_startup
.option rshunt=1e12

* SUPPLIES AND INPUTS
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 17.95u 0 17.96u {vdd} 18.85u {vdd} 18.86u 0)
Vclk clk 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)

Xdut vdd 0 clk pd ph1 ph1b ph2 ph2b ph3 ph3b ph4 ph4b pm pmb wake wakeb strobe ossa_clkgen

* LOADS
Cph1 ph1 0 40f
Cph1b ph1b 0 50f
Cph2 ph2 0 35f
Cph2b ph2b 0 40f
Cph3 ph3 0 30f
Cph3b ph3b 0 35f
Cph4 ph4 0 30f
Cph4b ph4b 0 35f
Cpm pm 0 30f
Cpmb pmb 0 35f
Cwake wake 0 25f
Cwakeb wakeb 0 30f
Cstrobe strobe 0 35f

.control
tran 0.5n 28.4u 0 2n
meas tran vdd_level find v(vdd) at=0.1u
let th = vdd_level/2

* POWER-DOWN, CLK running: one whole period, so CLK's coupled charge cancels
let supply = -i(vdd)
meas tran pd_current avg supply from=0.9u to=1.9u
meas tran high_b min v(ph1b) from=0.5u to=1.9u
meas tran low_t max v(ph1) from=0.5u to=1.9u
let pd_ua = pd_current*1e6
let pd_state_ok = 0
if high_b gt 0.9*vdd_level
  if low_t lt 0.1*vdd_level
    let pd_state_ok = 1
  end
end

* ACTIVE CURRENT, four whole periods after the wake count
meas tran active_current avg supply from=12.25u to=16.25u
let active_ua = active_current*1e6

* EDGES OF ONE STEADY PERIOD
meas tran r1 when v(ph1)=$&th rise=1 td=15u
meas tran f1 when v(ph1)=$&th fall=1 td=$&r1
meas tran r2 when v(ph2)=$&th rise=1 td=$&f1
meas tran f2 when v(ph2)=$&th fall=1 td=$&r2
meas tran r1n when v(ph1)=$&th rise=1 td=$&f2
meas tran r3 when v(ph3)=$&th rise=1 td=$&r1
meas tran f3 when v(ph3)=$&th fall=1 td=$&r3
meas tran r4 when v(ph4)=$&th rise=1 td=$&r2
meas tran f4 when v(ph4)=$&th fall=1 td=$&r4
meas tran r3n when v(ph3)=$&th rise=1 td=$&r1n
meas tran rm when v(pm)=$&th rise=1 td=$&f1
meas tran fm when v(pm)=$&th fall=1 td=$&rm
meas tran fs when v(strobe)=$&th fall=1 td=$&r1

let gap_12 = r2 - f1
let gap_21 = r1n - f2
let nonoverlap_ns = gap_12*1e9
if gap_21 lt gap_12
  let nonoverlap_ns = gap_21*1e9
end
let nest_ph3_rise_ns = (r3 - r1)*1e9
let nest_ph3_fall_ns = (f1 - f3)*1e9
let nest_ph4_rise_ns = (r4 - r2)*1e9
let nest_ph4_fall_ns = (f2 - f4)*1e9
let width_1 = f1 - r1
let width_2 = f2 - r2
let overhead_ns = (0.5e-6 - width_1)*1e9
if width_2 lt width_1
  let overhead_ns = (0.5e-6 - width_2)*1e9
end
let ph3_width_ns = (f3 - r3)*1e9
* PM rises after Phi1 falls and falls only after the next Phi1 rises and
* before the next Phi3 rises; a dip in between counts as its fall
let pm_margin_ns = (rm - f1)*1e9
if (fm - r1n)*1e9 lt pm_margin_ns
  let pm_margin_ns = (fm - r1n)*1e9
end
if (r3n - fm)*1e9 lt pm_margin_ns
  let pm_margin_ns = (r3n - fm)*1e9
end
let strobe_lead_ns = (f3 - fs)*1e9

* WAKE COUNT: Phi3 pulses between the release and the first Phi2, and Phi2
* pulses before the first STROBE
meas tran first_ph2 when v(ph2)=$&th rise=1 td=2u
meas tran first_strobe when v(strobe)=$&th rise=1 td=2u
let wake_periods = 0
let k = 1
while k lt 12
  meas tran edge when v(ph3)=$&th rise=$&k td=2u
  if edge lt first_ph2
    let wake_periods = k
  end
  let k = k + 1
end
let strobe_conversion = 0
let k = 1
while k lt 7
  meas tran edge when v(ph2)=$&th rise=$&k td=2u
  if edge lt first_strobe
    let strobe_conversion = k
  end
  let k = k + 1
end

* WAKE COUNT AFTER A SHORT POWER-DOWN: Phi3 pulses from the second release
* to the first Phi2 after it, and STROBE pulses in the 9.5 us after it, in
* which a STROBE of a counter that was cleared is not yet due. The pulses are
* counted as rising crossings of half VDD over the run's points.
meas tran again_ph2 when v(ph2)=$&th rise=1 td=18.86u
let n = length(time)
let t = time[1,n-1]
let ph3_up = (v(ph3)[1,n-1] gt th) and (v(ph3)[0,n-2] le th)
let st_up = (v(strobe)[1,n-1] gt th) and (v(strobe)[0,n-2] le th)
let ph3_in = ph3_up and (t gt 18.86e-6) and (t lt again_ph2)
let st_in = st_up and (t gt 18.86e-6)
let rewake_periods = floor(mean(ph3_in)*length(ph3_in) + 0.5)
let rewake_strobes = floor(mean(st_in)*length(st_in) + 0.5)

echo "pd_ua = $&pd_ua"
echo "pd_state_ok = $&pd_state_ok"
echo "active_ua = $&active_ua"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nest_ph3_rise_ns = $&nest_ph3_rise_ns"
echo "nest_ph3_fall_ns = $&nest_ph3_fall_ns"
echo "nest_ph4_rise_ns = $&nest_ph4_rise_ns"
echo "nest_ph4_fall_ns = $&nest_ph4_fall_ns"
echo "overhead_ns = $&overhead_ns"
echo "ph3_width_ns = $&ph3_width_ns"
echo "pm_margin_ns = $&pm_margin_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
echo "wake_periods = $&wake_periods"
echo "strobe_conversion = $&strobe_conversion"
echo "rewake_periods = $&rewake_periods"
echo "rewake_strobes = $&rewake_strobes"
.endc
.end
