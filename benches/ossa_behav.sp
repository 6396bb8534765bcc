OSSA charge amplifier, behavioural, fully differential

.param gm=340u
.param a0=316
.param cin=1.1p
.param c1=100f
.param cload=200f
.param ci=150f
.param ch=750f
.param cc=3.75p
.param ccomp=900f
.param cp=2.214p
.param c_rest=905f
.param dc=40f
.param vr=0.6
.param vocm=0.55
.param vcmi=0.15
.param vk1=1.0
.param fclk=1e6
.param gap=5n
.param ron=100
.param steps=12

.param period={1/fclk}
.param half={period/2}

* Figures the control block reads
.csparam period={period}
.csparam gap={gap}
.csparam steps={steps}
.csparam videal={2*dc*vr/ci}

* PHASES
* Phase 1 starts high, so the transient begins from the phase-1 operating point.
Vph1 ph1 0 pulse(1 0 {half-gap} 1n 1n {half+gap-1n} {period})
Vph2 ph2 0 pulse(0 1 {half} 1n 1n {half-gap-1n} {period})

* Sensor drive and compensation. They step with phase 2 and return with phase 1,
* so they never move while the phase-2 switches are still closed.
Vpm pm 0 pulse(0 {vr} {half} 1n 1n {half-1n} {period})
Vk k 0 pulse({vk1} {vk1-vr*c_rest/ccomp} {half} 1n 1n {half-1n} {period})

Vocm vocm 0 {vocm}
Vcmi vcmi 0 {vcmi}

.model sw sw(vt=0.5 vh=0 ron={ron} roff=1e12)

* P SIDE
Csp pm a_p {c_rest+dc}
Cpp a_p 0 {cp}
Ccompp a_p k {ccomp}
Ccp a_p b_p {cc}
Cintp a_p ci_p {ci}
Chp outp h_p {ch}
Cinp b_p 0 {cin}
Rbp b_p vcmi 1e14
C1p outp 0 {c1}
Cloadp outp 0 {cload}
S1ap a_p 0 ph1 0 sw
S1cp ci_p vocm ph1 0 sw
S2cp ci_p outp ph2 0 sw
S1hp h_p b_p ph1 0 sw
S2hp h_p vcmi ph2 0 sw

* N SIDE
Csn pm a_n {c_rest-dc}
Cpn a_n 0 {cp}
Ccompn a_n k {ccomp}
Ccn a_n b_n {cc}
Cintn a_n ci_n {ci}
Chn outn h_n {ch}
Cinn b_n 0 {cin}
Rbn b_n vcmi 1e14
C1n outn 0 {c1}
Cloadn outn 0 {cload}
S1an a_n 0 ph1 0 sw
S1cn ci_n vocm ph1 0 sw
S2cn ci_n outn ph2 0 sw
S1hn h_n b_n ph1 0 sw
S2hn h_n vcmi ph2 0 sw

* AMPLIFIER
Gp outp 0 b_p b_n {gm/2}
Gn 0 outn b_p b_n {gm/2}
Routp outp vocm {a0/gm}
Routn outn vocm {a0/gm}

.control
let tstop = (steps + 0.5)*period
tran 1n $&tstop 0 1n
let vd = v(outp) - v(outn)
let vacm_t = (v(a_p) + v(a_n))/2

* Samples 1 ns ahead of the falling edges of phase 2 and of the next phase 1
let n = 1
while n <= steps
  let t2 = n*period - gap - 1n
  let t1 = n*period + period/2 - gap - 1n
  meas tran phi2_n find vd at=$&t2
  meas tran held_n find vd at=$&t1
  meas tran vacm_n find vacm_t at=$&t2
  echo "phi2 $&n $&phi2_n"
  echo "held $&n $&held_n"
  echo "vacm $&n $&vacm_n"
  let n = n + 1
end
echo "videal $&videal"
.endc
.end
