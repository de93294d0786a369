Krevan model: closed-loop gain and loop gain of the phi2 network at 1 MHz
.include ../spice/mdac_core.spice
.include ../spice/classab_amp.spice
.include ../spice/subdac.spice
.include ../benches/nextload.spice

* The model bench supplies mdac_core_split: the supplied mdac_core (extracted in sign-off) with
* each inverter's drains moved onto its own port, ampp or ampn, so that the loop can be broken
* between the inverter and the network while every capacitance of the core stays in place.

* PHI2 SURROUNDINGS
* The sub-DAC holds decision +1 (platep on vrefp, platen on vrefn) and the next-stage load is
* connected through its bootstrapped switch. Islands and outputs sit at their DC point through
* 1 GH inductors, open above 100 kHz.
.subckt surround outp outn platep platen ngatep pgatep ngaten pgaten vbn vbp vcm vrefp vrefn
+ loadgate vdd vss
xdac vdd vss vdd vss vdd vss vrefp vcm vrefn platep platen vdd vss subdac
xloadboostp outp loadgatep vdd vss vdd vss inputbooster
xloadboostn outn loadgaten vdd vss vdd vss inputbooster
xloadp outp loadp loadgatep vss loadswitch
xloadn outn loadn loadgaten vss loadswitch
xplates loadp loadn vcm vcm vcm vss vss vdd vss nextinput
lholdloadp loadgatep loadgate {hold}
lholdloadn loadgaten loadgate {hold}
lholdngp ngatep vbn {hold}
lholdpgp pgatep vbp {hold}
lholdngn ngaten vbn {hold}
lholdpgn pgaten vbp {hold}
lholdoutp outp vcm {hold}
lholdoutn outn vcm {hold}
.ends surround

vdd vdd 0 {vdd}

* HOLD INDUCTORS
* 1 GH in the small-signal runs; the transient that finds the boost level runs with 1 uH, since
* 1 GH stalls its first time step
.param hold=1u

* REFERENCES
vcmsource cmsource 0 {vdd/2}
rcm cmsource vcm 10
vrefpsource refpsource 0 dc {vdd/2+0.125} ac 0.5
rrefp refpsource vrefp 10
vrefnsource refnsource 0 dc {vdd/2-0.125} ac -0.5
rrefn refnsource vrefn 10

* GATE BIAS
* Diode-connected copies of the amplifier carrying its 345 uA
xbiasn vbnraw vdd vbnraw vdd 0 classab_amp
ibiasn vdd vbnraw 345u
xbiasp 0 vbpraw vbpraw vdd 0 classab_amp
ibiasp vbpraw 0 345u
rbn vbnraw vbn 100
rbp vbpraw vbp 100
cbn vbn 0 10p
cbp vbp 0 10p

* BOOST LEVEL
* One load switch clocked from vcm: the gate level that its booster reaches sets the hold source
* of the connected load switches
vboostclock boostclock 0 pulse(0 {vdd} 0.1n 50p 50p 5.95n 12.5n)
rboostclock boostclock boosten 50
vboostclockb boostclockb 0 pulse({vdd} 0 0.1n 50p 50p 5.95n 12.5n)
rboostclockb boostclockb boostenb 50
xlevelbooster vcm levelgate boosten boostenb vdd 0 inputbooster
xleveldevice vcm levelload levelgate 0 loadswitch
xlevelload levelload 0 nextcs
vloadgate loadgate 0 {vdd/2+vdd}

* CLOSED LOOPS
* Input, gate-bias and reset switches off, p1b at its phi2 level
xclosed vcm vcm cplatep cplaten coutp coutn cngatep cngaten cpgatep cpgaten vbn vbn vbp vbp vcm
+ 0 0 0 0 0 0 0 0 vdd vdd 0 mdac_core
xclosedround coutp coutn cplatep cplaten cngatep cpgatep cngaten cpgaten vbn vbp vcm vrefp vrefn
+ loadgate vdd 0 surround

* BROKEN LOOPS
* Both sides broken between inverter and network and driven in opposite phase (Middlebrook,
* voltage and current injection), so the loop gain is the differential one
xbroken vcm vcm bplatep bplaten boutp boutn bngatep bngaten bpgatep bpgaten vbn vbn vbp vbp vcm
+ 0 0 0 0 0 0 0 0 vdd vdd 0 bampp bampn mdac_core_split
xbrokenround boutp boutn bplatep bplaten bngatep bpgatep bngaten bpgaten vbn vbp vcm vrefp vrefn
+ loadgate vdd 0 surround
vinjectp boutp bampp dc 0 ac 0
vinjectn boutn bampn dc 0 ac 0
iinjectp 0 bampp dc 0 ac 0
iinjectn 0 bampn dc 0 ac 0

.control
set num_threads=1
save v(levelgate)
tran 10p 1.1n
meas tran boost_v find v(levelgate) at=1.0n
set boost_level = $&boost_v
alterparam hold=1g
reset
alter vloadgate dc = $boost_level

* references driven: closed-loop gain of both copies
save v(coutp) v(coutn) v(boutp) v(boutn) v(bampp) v(bampn) i(vinjectp) i(vinjectn)
ac lin 1 1meg 1meg
alter vrefpsource acmag=0
alter vrefnsource acmag=0

* voltage injection
alter vinjectp acmag=1
alter vinjectn acmag=-1
ac lin 1 1meg 1meg
alter vinjectp acmag=0
alter vinjectn acmag=0

* current injection
alter iinjectp acmag=1
alter iinjectn acmag=-1
ac lin 1 1meg 1meg

let closed_re = real(ac1.v(coutp) - ac1.v(coutn))
let closed_im = imag(ac1.v(coutp) - ac1.v(coutn))
let split_re = real(ac1.v(boutp) - ac1.v(boutn))
let split_im = imag(ac1.v(boutp) - ac1.v(boutn))
let tv = -(ac2.v(bampp) - ac2.v(bampn))/(ac2.v(boutp) - ac2.v(boutn))
let tv_re = real(tv)
let tv_im = imag(tv)
let current = (i(vinjectp) - i(vinjectn))/2
let ti = (1 + current)/(-current)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata phase2.txt closed_re closed_im split_re split_im tv_re tv_im ti_re ti_im
.endc
.end
