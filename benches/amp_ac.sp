OSSA amplifier: open-loop gain, loop margins, input capacitance and current

* Phi4 closed and Phi3 open, the CMFB state at the end of each conversion.
* Loop gains by Middlebrook's double injection (voltage copy and current copy),
* differential, with the returned ratios combined in the control block.

.param vocm=0.55 vcmi=0.15 swing=0.16
* CH, CC and Ci of the size dictionary (build/lodica/ossa.sizes), eight, 98 and
* three units of 50 fF
.param ch_hold=0.4p ch_convert=0.4p cc=4.9p ci=150f ca=4p cload=0.2p cload_ol=1p
.param vbx={2*vcmi-vocm}

* SUPPLIES AND PHASES
Vdd vdd 0 {vdd}
Vddol vddol 0 {vdd}
Vocm vocm 0 {vocm}
Vcmi vcmi 0 {vcmi}
Vbx vbx 0 {vbx}
Vbxa vbxa 0 {vbx-swing}
Vbxb vbxb 0 {vbx+swing}
Vpd pd 0 0
Vph3 ph3 0 0
Vph3b ph3b 0 {vdd}
Vph4 ph4 0 {vdd}
Vph4b ph4b 0 0

* BENCH BLOCKS
* DC-only servo on the CMFB node: it stands in for the settled charge of the
* switched-capacitor loop, which has no DC operating point, and opens above 1 Hz.
* Its output is bounded to the supply, because an unbounded servo gives the
* operating point a second solution with the outputs above VDD.
.subckt cm_servo outp outn vocm cmfb
Bcm s 0 v={vdd/2 + vdd/2*tanh(200/vdd*((v(outp)+v(outn))/2 - v(vocm)))}
Rs s t 1k
Ls t cmfb 1e9
.ends

* DC feedback that holds B at VCMI; open at every frequency of interest
.subckt b_bias out b ref
R1 out m1 1meg
L1 m1 b 1e9
R2 b m2 1meg
L2 m2 ref 1e9
.ends

* hold phase: CH from the output through the B switch, CC to the grounded A
.subckt hold_net out b vdd
Cch out chb {ch_hold}
Xsw chb vdd b 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Ccc b 0 {cc}
Cl out 0 {cload}
.ends

* conversion phase: Ci to A, sensor and parasitics at A, CC to B, CH as load
.subckt convert_net out b vcmi
Cci out a {ci}
Cca a 0 {ca}
Ra a ra 1meg
La ra 0 1e9
Ccc a b {cc}
Cch out vcmi {ch_convert}
Cl out 0 {cload}
.ends

* HOLD LOOP, VOLTAGE INJECTION
Xhv vdd 0 xhvb xhva ohvp ohvn vocm cmhv pd ph3 ph3b ph4 ph4b ossa_amp
Xhvs ohvp ohvn vocm cmhv cm_servo
Xhvna ohvp yhva vdd hold_net
Xhvnb ohvn yhvb vdd hold_net
Xhvda ohvp yhva vbx b_bias
Xhvdb ohvn yhvb vbx b_bias
Vzhva xhva yhva dc 0 ac 1
Vzhvb xhvb yhvb dc 0 ac 1 180

* HOLD LOOP, CURRENT INJECTION
Xhi vdd 0 xhib xhia ohip ohin vocm cmhi pd ph3 ph3b ph4 ph4b ossa_amp
Xhis ohip ohin vocm cmhi cm_servo
Xhina ohip yhia vdd hold_net
Xhinb ohin yhib vdd hold_net
Xhida ohip yhia vbx b_bias
Xhidb ohin yhib vbx b_bias
Vmxhia jhia xhia 0
Vmyhia jhia yhia 0
Vmxhib jhib xhib 0
Vmyhib jhib yhib 0
Izhia 0 jhia dc 0 ac 1
Izhib 0 jhib dc 0 ac 1 180

* CONVERSION LOOP, VOLTAGE INJECTION
Xcv vdd 0 xcvb xcva ocvp ocvn vocm cmcv pd ph3 ph3b ph4 ph4b ossa_amp
Xcvs ocvp ocvn vocm cmcv cm_servo
Xcvna ocvp ycva vcmi convert_net
Xcvnb ocvn ycvb vcmi convert_net
Xcvda ocvp ycva vbx b_bias
Xcvdb ocvn ycvb vbx b_bias
Vzcva xcva ycva dc 0 ac 1
Vzcvb xcvb ycvb dc 0 ac 1 180

* CONVERSION LOOP, CURRENT INJECTION
Xci vdd 0 xcib xcia ocip ocin vocm cmci pd ph3 ph3b ph4 ph4b ossa_amp
Xcis ocip ocin vocm cmci cm_servo
Xcina ocip ycia vcmi convert_net
Xcinb ocin ycib vcmi convert_net
Xcida ocip ycia vbx b_bias
Xcidb ocin ycib vbx b_bias
Vmxcia jcia xcia 0
Vmycia jcia ycia 0
Vmxcib jcib xcib 0
Vmycib jcib ycib 0
Izcia 0 jcia dc 0 ac 1
Izcib 0 jcib dc 0 ac 1 180

* OPEN LOOP AT VOCM, OWN SUPPLY FOR THE CURRENT
Xol vddol 0 xolb xola oolp ooln vocm cmol pd ph3 ph3b ph4 ph4b ossa_amp
Xols oolp ooln vocm cmol cm_servo
Xolda oolp xola vbx b_bias
Xoldb ooln xolb vbx b_bias
Cola xola sola 1
Colb xolb solb 1
Vsola sola 0 dc 0 ac 0.5 180
Vsolb solb 0 dc 0 ac 0.5
Clola oolp 0 {cload_ol}
Clolb ooln 0 {cload_ol}

* OPEN LOOP WITH THE OUTPUTS AT VOCM +/- SWING
Xoe vdd 0 xoeb xoea oep oen vocm cmoe pd ph3 ph3b ph4 ph4b ossa_amp
Xoes oep oen vocm cmoe cm_servo
Xoeda oep xoea vbxa b_bias
Xoedb oen xoeb vbxb b_bias
Coea xoea soea 1
Coeb xoeb soeb 1
Vsoea soea 0 dc 0 ac 0.5 180
Vsoeb soeb 0 dc 0 ac 0.5
Cloea oep 0 {cload_ol}
Cloeb oen 0 {cload_ol}

* rshunt ties every node to ground through 10 Gohm. With 1 Tohm the
* slow_cold operating point converged or fell back to the transient one
* (over 30 minutes, or a failure) depending on the order in which Magic
* named the extracted net pieces. 10 Gohm loads the outputs 3000 times less
* than the amplifier's own output resistance (0.06 dB of A0 at slow_cold).
.option rshunt=1e10

* starting levels for the operating point, outside and inside each copy; without
* them Newton's iteration fails on the bias start-up and the servo loops, and the
* transient fallback crawls through the 1 GH inductors
.nodeset v(ohvp)=0.55 v(ohvn)=0.55 v(ohip)=0.55 v(ohin)=0.55 v(ocvp)=0.55 v(ocvn)=0.55
.nodeset v(ocip)=0.55 v(ocin)=0.55 v(oolp)=0.55 v(ooln)=0.55 v(oep)=0.55 v(oen)=0.55
.nodeset v(cmhv)={vdd-0.5} v(cmhi)={vdd-0.5} v(cmcv)={vdd-0.5} v(cmci)={vdd-0.5} v(cmol)={vdd-0.5} v(cmoe)={vdd-0.5}
.nodeset v(xhv.nb1)=0.32 v(xhv.vbpb)={vdd-0.5} v(xhv.vcn)=0.6 v(xhv.vcp)={vdd-0.75} v(xhv.tail)=0.55 v(xhv.st)=0
.nodeset v(xhi.nb1)=0.32 v(xhi.vbpb)={vdd-0.5} v(xhi.vcn)=0.6 v(xhi.vcp)={vdd-0.75} v(xhi.tail)=0.55 v(xhi.st)=0
.nodeset v(xcv.nb1)=0.32 v(xcv.vbpb)={vdd-0.5} v(xcv.vcn)=0.6 v(xcv.vcp)={vdd-0.75} v(xcv.tail)=0.55 v(xcv.st)=0
.nodeset v(xci.nb1)=0.32 v(xci.vbpb)={vdd-0.5} v(xci.vcn)=0.6 v(xci.vcp)={vdd-0.75} v(xci.tail)=0.55 v(xci.st)=0
.nodeset v(xol.nb1)=0.32 v(xol.vbpb)={vdd-0.5} v(xol.vcn)=0.6 v(xol.vcp)={vdd-0.75} v(xol.tail)=0.55 v(xol.st)=0
.nodeset v(xoe.nb1)=0.32 v(xoe.vbpb)={vdd-0.5} v(xoe.vcn)=0.6 v(xoe.vcp)={vdd-0.75} v(xoe.tail)=0.55 v(xoe.st)=0

.control
op
let current = -i(vddol)*1e6
let edge = v(oep) - v(oen)
echo "current_ua = $&current"
let edge_ok = abs(edge - (v(vbxb) - v(vbxa))) lt 0.02
echo "edge_swing_v = $&edge"

ac dec 20 1 1e9

* open-loop gain
let aol = (v(oolp)-v(ooln))/(v(xolb)-v(xola))
let aoe = (v(oep)-v(oen))/(v(xoeb)-v(xoea))
let aol_mag = mag(aol)
meas ac a0 find vdb(aol) at=10
meas ac a0_edge find vdb(aoe) at=10
meas ac ugf when aol_mag=1 fall=last

* hold loop
let tvh = -(v(yhva)-v(yhvb))/(v(xhva)-v(xhvb))
let tih = (i(vmyhia)-i(vmyhib))/(i(vmxhia)-i(vmxhib))
let th = (tvh*tih - 1)/(tvh + tih + 2)
let th_mag = mag(th)
let th_ph = 180/pi*cph(th)
meas ac ugf_h when th_mag=1 fall=last
meas ac ph_h find th_ph at=ugf_h

* conversion loop
let tvc = -(v(ycva)-v(ycvb))/(v(xcva)-v(xcvb))
let tic = (i(vmycia)-i(vmycib))/(i(vmxcia)-i(vmxcib))
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let tc_mag = mag(tc)
let tc_ph = 180/pi*cph(tc)
meas ac ugf_c when tc_mag=1 fall=last
meas ac ph_c find tc_ph at=ugf_c

* input capacitance from the current copy, near settling (10 kHz) and near crossover (10 MHz)
let yin = (i(vmxcia)-i(vmxcib))/(v(xcia)-v(xcib))
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_f find cin at=1e4
meas ac cin_h find cin at=1e7

let a0_db = a0
let a0_edge_db = a0_edge
let ugf_mhz = ugf/1e6
* phases wrapped into -180 to 180 degrees, since cph starts wherever the 1 Hz point lies
let pm_hold_deg = 180 + ph_h - 360*floor((ph_h + 180)/360)
let ugf_hold_mhz = ugf_h/1e6
let pm_convert_deg = 180 + ph_c - 360*floor((ph_c + 180)/360)
let ugf_convert_mhz = ugf_c/1e6
let cin_ff = cin_f*1e15
let cin_hf_ff = cin_h*1e15
let swing_ok = a0_edge_db ge 50 & op1.edge_ok
echo "a0_db = $&a0_db"
echo "a0_edge_db = $&a0_edge_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_hold_deg = $&pm_hold_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "pm_convert_deg = $&pm_convert_deg"
echo "ugf_convert_mhz = $&ugf_convert_mhz"
echo "cin_ff = $&cin_ff"
echo "cin_hf_ff = $&cin_hf_ff"
echo "swing_ok = $&swing_ok"
.endc
.end
