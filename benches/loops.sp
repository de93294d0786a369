Krevan loops: loop gain and phase margin of the six MDAC loops in phi2
.include ../spice/classab_amp.spice
.include ../spice/capsplit.spice
.include switches.spice
.include ../spice/subdac.spice
.include nextload.spice

* DRAWN CORE WIRING
* One side's wiring capacitance from the drawn core's extraction (pex of signoff/mdac_core.toml,
* 2026-12-20, at tt), with the nets that sit still in phi2 (vss, vdd, vcm, the bias lines and the
* input) lumped as ground. The loops are judged on transistors, so the network is rebuilt from
* the core's parts with these in place of the schematic's.
.subckt corewiring plate ngate pgate out vss
xplate plate vss cparasitic c=25f
xngate ngate vss cparasitic c=11f
xpgate pgate vss cparasitic c=18f
xout out vss cparasitic c=17f
xgates ngate pgate cparasitic c=7.6f
xnplate ngate plate cparasitic c=5.2f
xpplate pgate plate cparasitic c=4.4f
xplateout plate out cparasitic c=4.3f
xnout ngate out cparasitic c=2.7f
xpout pgate out cparasitic c=2.5f
.ends corewiring

* PHI2 NETWORK
* Both sides of the MDAC as they stand in phi2: plates on the reference switches (side p at vrefp,
* side n at vrefn, so the two sides see different switch resistance), the next-stage load
* connected through its bootstrapped switch, and the off switches of mdac_core for their junction
* and overlap capacitance. Gate and output nets sit at their DC point through 1 GH inductors,
* open above 100 kHz. The gate of each bootstrapped switch that is on is held the same way, at
* the level that a transient of the same booster reaches (see the control block).
.subckt phase2 outp outn ampp ampn ngatep pgatep ngaten pgaten ndevp pdevp ndevn pdevn
+ vbn vbp vcm vrefp vrefn boosted vdd vss
xarray platep ngatep pgatep outp platen ngaten pgaten outn vss capsplit
xampp ndevp pdevp ampp vdd vss classab_amp
xampn ndevn pdevn ampn vdd vss classab_amp
xdac vdd vss vdd vss vdd vss vrefp vcm vrefn platep platen vdd vss subdac   ; decision +1 held through phi2
xinputp vcm platep vss vdd vdd vss inputswitch
xinputn vcm platen vss vdd vdd vss inputswitch
xbiasnp vbn ngatep vcm vss vdd vdd vss biasswitch
xbiasnn vbn ngaten vcm vss vdd vdd vss biasswitch
xbiaspp vbp pgatep vcm vss vdd vdd vss biasswitch
xbiaspn vbp pgaten vcm vss vdd vdd vss biasswitch
xcompensatenp ngatep vdd cap_cmim w=2.3u l=2.3u   ; as in mdac_core, p1b high
xcompensatenn ngaten vdd cap_cmim w=2.3u l=2.3u
xcompensatepp pgatep vdd cap_cmim w=2.3u l=2.3u
xcompensatepn pgaten vdd cap_cmim w=2.3u l=2.3u
xresetp vcm outp vss vdd vdd vss resetswitch
xresetn vcm outn vss vdd vdd vss resetswitch
xwirep platep ngatep pgatep outp vss corewiring
xwiren platen ngaten pgaten outn vss corewiring
xwireplates platep platen cparasitic c=2f

* next-stage load, connected: its input switch on, its reference switches off, its comparators
* in reset
xconnectboostp outp connectgatep vdd vss vdd vss inputbooster
xconnectboostn outn connectgaten vdd vss vdd vss inputbooster
xconnectp outp loadp connectgatep vss loadswitch
xconnectn outn loadn connectgaten vss loadswitch
xplates loadp loadn vcm vcm vcm vss vss vdd vss nextinput

lholdngp ngatep vbn {hold}
lholdpgp pgatep vbp {hold}
lholdngn ngaten vbn {hold}
lholdpgn pgaten vbp {hold}
lholdoutp outp vcm {hold}
lholdoutn outn vcm {hold}
lholdgatep connectgatep boosted {hold}
lholdgaten connectgaten boosted {hold}
.ends phase2

vdd vdd 0 {vdd}

* HOLD INDUCTORS
* 1 GH in the small-signal runs; the transient that finds the boost levels runs with 1 uH, since
* 1 GH stalls its first time step
.param hold=1u

* REFERENCES
vcmsource cmsource 0 {vdd/2}
rcm cmsource vcm 10
vrefpsource refpsource 0 {vdd/2+0.125}
rrefp refpsource vrefp 10
vrefnsource refnsource 0 {vdd/2-0.125}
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
* One input switch clocked from vcm: the gate level that its booster reaches sets the hold
* source of the connected load switches
vboostclock boostclock 0 pulse(0 {vdd} 0.1n 50p 50p 5.95n 12.5n)
rboostclock boostclock boosten 50
vboostclockb boostclockb 0 pulse({vdd} 0 0.1n 50p 50p 5.95n 12.5n)
rboostclockb boostclockb boostenb 50
xlevelbooster vcm levelgate boosten boostenb vdd 0 inputbooster
xleveldevice vcm levelload levelgate 0 inputdevice
xlevelload levelload 0 nextcs
vboosted boosted 0 {vdd/2+vdd}

* LOOPS
* Each side is broken between the amplifier output and the network (Middlebrook, voltage and
* current injection). In copy "both" both gates close their loops (T_n + T_p). In copy "nmos"
* the PMOS device gate sits on vbp, so only the NMOS loop is closed, and copy "pmos" the reverse.
xboth outbp outbn ampbp ampbn ngbp pgbp ngbn pgbn ngbp pgbp ngbn pgbn vbn vbp vcm vrefp vrefn boosted vdd 0 phase2
xnmos outnp outnn ampnp ampnn ngnp pgnp ngnn pgnn ngnp vbp ngnn vbp vbn vbp vcm vrefp vrefn boosted vdd 0 phase2
xpmos outpp outpn amppp amppn ngpp pgpp ngpn pgpn vbn pgpp vbn pgpn vbn vbp vcm vrefp vrefn boosted vdd 0 phase2
vibp outbp ampbp dc 0 ac 1
vibn outbn ampbn dc 0 ac 1
vinp outnp ampnp dc 0 ac 1
vinn outnn ampnn dc 0 ac 1
vipp outpp amppp dc 0 ac 1
vipn outpn amppn dc 0 ac 1
iibp 0 ampbp dc 0 ac 0
iibn 0 ampbn dc 0 ac 0
iinp 0 ampnp dc 0 ac 0
iinn 0 ampnn dc 0 ac 0
iipp 0 amppp dc 0 ac 0
iipn 0 amppn dc 0 ac 0

.control
set num_threads=1
save v(levelgate)
tran 10p 1.1n
meas tran boost_v find v(levelgate) at=1.0n
echo "connect_gate_v = $&boost_v"
set boost_level = $&boost_v
alterparam hold=1g
reset
alter vboosted dc = $boost_level

save v(ampbp) v(outbp) v(ampbn) v(outbn) v(ampnp) v(outnp) v(ampnn) v(outnn) v(amppp) v(outpp) v(amppn) v(outpn)
save i(vibp) i(vibn) i(vinp) i(vinn) i(vipp) i(vipn)
ac dec 40 1meg 100g
foreach loop bp bn np nn pp pn
  let voltage_ratio_$loop = -v(amp$loop)/v(out$loop)
end
alter vibp acmag=0
alter vibn acmag=0
alter vinp acmag=0
alter vinn acmag=0
alter vipp acmag=0
alter vipn acmag=0
alter iibp acmag=1
alter iibn acmag=1
alter iinp acmag=1
alter iinn acmag=1
alter iipp acmag=1
alter iipn acmag=1
ac dec 40 1meg 100g

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), Ti the ratio of the currents into the amplifier
* side and into the network side of the injection point
foreach loop bp bn np nn pp pn
  let tv = ac1.voltage_ratio_$loop
  let ti = (1 + i(vi$loop))/(-i(vi$loop))
  let t_$loop = (tv*ti - 1)/(tv + ti + 2)
  let tdb_$loop = db(t_$loop)
  let tph_$loop = 180/pi*cph(t_$loop)
  meas ac fc_$loop when tdb_$loop=0 fall=1
  meas ac phase_$loop find tph_$loop at=fc_$loop
  meas ac gain_$loop find tdb_$loop at=1e6
  let pm_$loop = 180 + phase_$loop
  let value = pm_$loop
  echo "pm_{$loop}_deg = $&value"
  let value = gain_$loop
  echo "loop_gain_{$loop}_db = $&value"
  let value = fc_$loop/1e6
  echo "fc_{$loop}_mhz = $&value"
end

* Closed-loop time constant of each side from the -3 dB point of T/(1 + T)
foreach loop bp bn
  let closed = db(t_$loop/(1 + t_$loop))
  let closed_edge = closed - closed[0] + 3.0103
  meas ac f3db_$loop when closed_edge=0 fall=1
  let value = 1e9/(2*pi*f3db_$loop)
  echo "tau_{$loop}_ns = $&value"
end

let pm_min = min(pm_bp, pm_bn)
let pm_min = min(pm_min, pm_np)
let pm_min = min(pm_min, pm_nn)
let pm_min = min(pm_min, pm_pp)
let pm_min = min(pm_min, pm_pn)
echo "pm_min_deg = $&pm_min"
let tau_max = 1e9/(2*pi*min(f3db_bp, f3db_bn))
echo "tau_max_ns = $&tau_max"
.endc
.end
