OSSA transfer: wake, dC steps and the held output at STROBE's fall

* PD is released at 1 us with dC = +40 fF; dC then steps to 0, +40, 0 and
* -40 fF, nine periods apart. Each step falls in Phi1, while PM and A sit at
* VSS, so the sensor's capacitance changes with no voltage across it.
.param seg=9u
.param t1=17.3u
.param dcv={dc_full*1e15}

* SUPPLIES, CLOCK, POWER-DOWN
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vclk clk 0 PULSE(0 {vdd} {0.5/fclk} 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Vpd pd 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

* SENSOR: rest capacitance from PM to each stator and the dC part as dC
* times dV/dt, taken from a 1 pF copy of the voltage across; dC in fF as V(dc).
* The copy's current is read on its grounded side, which the node shunts of
* .option cshunt do not reach: read on the driven side it took in 20 fF more
* and made dC 2 % too large.
Vdc dc 0 PWL(0 {dcv} {t1} {dcv} {t1+1n} 0 {t1+seg} 0 {t1+seg+1n} {dcv}
+ {t1+2*seg} {dcv} {t1+2*seg+1n} 0 {t1+3*seg} 0 {t1+3*seg+1n} {-dcv})
Csp pm inp {c_rest}
Csn pm inn {c_rest}
Ecp cp 0 pm inp 1
Ccp cp cpc 1p
Vcp cpc 0 0
Ecn cn 0 pm inn 1
Ccn cn cnc 1p
Vcn cnc 0 0
Bdp pm inp I=i(Vcp)*v(dc)*1e-3
Bdn pm inn I=-i(Vcn)*v(dc)*1e-3

* PAD AND ESD CAPACITANCE OF EACH STATOR
Cpp inp 0 {c_pad + c_esd_vss}
Cpe inp vdd {c_esd_vdd}
Cnp inn 0 {c_pad + c_esd_vss}
Cne inn vdd {c_esd_vdd}

* SAMPLING LOADS: 0.2 pF on each output while STROBE is high, reset to VSS
* while it is low
Bloadp outp lp I=v(outp,lp)*(1e-10 + 1e-3*(1 + tanh(20*(v(strobe) - vdd/2)))/2)
Bresetp lp 0 I=v(lp)*(1e-10 + 1e-3*(1 - tanh(20*(v(strobe) - vdd/2)))/2)
Clp lp 0 0.2p
Bloadn outn ln I=v(outn,ln)*(1e-10 + 1e-3*(1 + tanh(20*(v(strobe) - vdd/2)))/2)
Bresetn ln 0 I=v(ln)*(1e-10 + 1e-3*(1 - tanh(20*(v(strobe) - vdd/2)))/2)
Cln ln 0 0.2p

* Ci REPLICA, driven by a 1 V/us ramp; its current is read on the far side,
* where the node shunts of .option cshunt do not reach
Vrep rep 0 PWL(0 0 1u 1)
Vrepm repm 0 0
Xrep rep repm cap_cmim w=5.72u l=5.72u m=3

Xdut vdd 0 vref clk pd inp inn pm outp outn strobe ossa

* Node shunts of 20 fF for wiring, 1 Tohm to ground, second-order Gear and a
* tighter reltol: the clock generator's schematic still stops some runs with
* "timestep too small" at a sharp edge (doc/ossa.rst). A charge tolerance of
* 0.1 fC stops fewer of them but moves the held output by up to 1.4 %.
.option cshunt=2e-14 rshunt=1e12 method=gear maxord=2 reltol=3e-4

.control
tran 1n 53.3u 0 2n
meas tran vdd_level find v(vdd) at=0.1u
meas tran vref_level find v(vref) at=0.1u
meas tran dc_ff find v(dc) at=0.5u
let th = vdd_level/2
meas tran irep find i(vrepm) at=0.5u
let ci_ff = irep/1e6*1e15
let videal = 2*dc_ff*vref_level/ci_ff
let vout = v(outp) - v(outn)
let acm = (v(inp) + v(inn))/2

* GAIN ERROR: held outputs at STROBE's fall. The first fall after a step
* still holds the conversion before it, so the 8th held output is the 9th.
meas tran up_before find vout when v(strobe)=$&th fall=1 td=26.3u
meas tran up_after find vout when v(strobe)=$&th fall=9 td=26.3u
meas tran down_before find vout when v(strobe)=$&th fall=1 td=44.3u
meas tran down_after find vout when v(strobe)=$&th fall=9 td=44.3u
let error_up = 1 - (up_after - up_before)/videal
let error_down = 1 + (down_after - down_before)/videal
let gain_error_pct = 100*abs(error_up)
if abs(error_down) gt abs(error_up)
  let gain_error_pct = 100*abs(error_down)
end
let gain_up_pct = 100*error_up
let gain_down_pct = 100*error_down

* The same steps read at the end of the Phi2 before each of those falls, to
* tell the conversion's error from the hold's
meas tran up_first when v(strobe)=$&th fall=1 td=26.3u
meas tran up_last when v(strobe)=$&th fall=9 td=26.3u
meas tran down_first when v(strobe)=$&th fall=1 td=44.3u
meas tran down_last when v(strobe)=$&th fall=9 td=44.3u
let from_up_first = up_first - 0.9e-6
let from_up_last = up_last - 0.9e-6
let from_down_first = down_first - 0.9e-6
let from_down_last = down_last - 0.9e-6
meas tran end_up_first find vout when v(xdut.ph2)=$&th fall=1 td=$&from_up_first
meas tran end_up_last find vout when v(xdut.ph2)=$&th fall=1 td=$&from_up_last
meas tran end_down_first find vout when v(xdut.ph2)=$&th fall=1 td=$&from_down_first
meas tran end_down_last find vout when v(xdut.ph2)=$&th fall=1 td=$&from_down_last
let phi2_up_pct = 100*(1 - (end_up_last - end_up_first)/videal)
let phi2_down_pct = 100*(1 + (end_down_last - end_down_first)/videal)

* STEPS TO 90 %, after the step from 0 to +40 fF
let steps_to_90pct = 9
let k = 9
while k gt 1
  meas tran held find vout when v(strobe)=$&th fall=$&k td=26.3u
  if held - up_before ge 0.9*(up_after - up_before)
    let steps_to_90pct = k - 1
  end
  let k = k - 1
end

* WAKE: held outputs at each fall of Phi3 after the release; the band is 1 %
* of the output before the first step
meas tran settled find vout when v(xdut.ph3)=$&th fall=16 td=1u
meas tran first_strobe when v(strobe)=$&th rise=1 td=1u
let entry = 0
let inside = 0
let k = 1
while k le 16
  meas tran sample_time when v(xdut.ph3)=$&th fall=$&k td=1u
  meas tran sample find vout when v(xdut.ph3)=$&th fall=$&k td=1u
  if abs(sample - settled) le 0.01*abs(settled)
    if inside eq 0
      let entry = sample_time
    end
    let inside = 1
  else
    let inside = 0
  end
  let k = k + 1
end
let wake_us = (entry - 1u)*1e6
let strobe_early = 0
let k = 1
while k le 16
  meas tran sample_time when v(xdut.ph3)=$&th fall=$&k td=1u
  if sample_time gt first_strobe
    if sample_time lt entry
      let strobe_early = strobe_early + 1
    end
  end
  let k = k + 1
end

* INPUT COMMON MODE: at the end of the last Phi2 before each step and at the
* end of the run, and over the whole of the last Phi2
let va_cm_mv = 0
foreach start 16.3u 25.3u 34.3u 43.3u 52.3u
  meas tran end_cm find acm when v(xdut.ph2)=$&th fall=1 td=$start
  if abs(end_cm*1e3) gt abs(va_cm_mv)
    let va_cm_mv = end_cm*1e3
  end
end
meas tran last_rise when v(xdut.ph2)=$&th rise=1 td=51.5u
meas tran last_fall when v(xdut.ph2)=$&th fall=1 td=$&last_rise
meas tran least_cm min acm from=$&last_rise to=$&last_fall
meas tran most_bp max v(xdut.bp) from=$&last_rise to=$&last_fall
meas tran most_bn max v(xdut.bn) from=$&last_rise to=$&last_fall
meas tran vk2 find v(xdut.xlp.vk2) at=$&last_fall
let va_cm_min_mv = least_cm*1e3
let b_max_v = most_bp
if most_bn gt most_bp
  let b_max_v = most_bn
end
let vk2_v = vk2

* OUTPUT COMMON MODE at the last STROBE fall
let ocm = (v(outp) + v(outn))/2
meas tran out_cm find ocm when v(strobe)=$&th fall=9 td=43.3u

* CURRENT from VDD and VREF over ten periods
let supply = -i(vdd) - i(vref)
meas tran active_current avg supply from=43.3u to=53.3u
let active_ua = active_current*1e6

echo "ci_ff = $&ci_ff"
echo "videal_v = $&videal"
echo "gain_up_pct = $&gain_up_pct"
echo "gain_down_pct = $&gain_down_pct"
echo "gain_error_pct = $&gain_error_pct"
echo "phi2_up_pct = $&phi2_up_pct"
echo "phi2_down_pct = $&phi2_down_pct"
echo "steps_to_90pct = $&steps_to_90pct"
echo "wake_us = $&wake_us"
echo "strobe_early = $&strobe_early"
echo "va_cm_mv = $&va_cm_mv"
echo "va_cm_min_mv = $&va_cm_min_mv"
echo "b_max_v = $&b_max_v"
echo "vk2_v = $&vk2_v"
echo "active_ua = $&active_ua"
echo "out_cm_v = $&out_cm"
.endc
.end
