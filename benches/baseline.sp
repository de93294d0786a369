Loop gain of the split-array MDAC against the level-shifted baseline at equal current
.include ../spice/classab_amp.spice
.include ../spice/capsplit.spice
.include switches.spice
.include ../spice/baseline_ls.spice
.include ../spice/bias_replica.spice
.include nextload.spice

* PROPOSED, ONE SIDE BROKEN
* mdac_core as it stands in phi2, built from its parts so that side p can be broken between the
* amplifier output (ampp) and the network (outp). The off switches keep their junction capacitance.
.subckt proposed ampp outp ngatep pgatep vbn vbp vcm vdd vss
xarray platep ngatep pgatep outp platen ngaten pgaten outn vss capsplit
xampp ngatep pgatep ampp vdd vss classab_amp
xampn ngaten pgaten outn vdd vss classab_amp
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
xwireplatep platep vss cparasitic c=8f   ; estimate of the plate route
xwireplaten platen vss cparasitic c=8f   ; estimate
xwirengatep ngatep vss cparasitic c=3f   ; estimate
xwirengaten ngaten vss cparasitic c=3f   ; estimate
xwirepgatep pgatep vss cparasitic c=3f   ; estimate
xwirepgaten pgaten vss cparasitic c=3f   ; estimate
xwireoutp outp vss cparasitic c=8f       ; estimate
xwireoutn outn vss cparasitic c=8f       ; estimate
xreferencep vcm platep vdd vss vdd vss tgate wn=40u wp=40u ngn=10 ngp=10   ; sub-DAC switch, about 150 ohm
xreferencen vcm platen vdd vss vdd vss tgate wn=40u wp=40u ngn=10 ngp=10
xload outp outn vcm vcm vcm vss vdd vdd vss vss vdd vss nextload
lholdngp ngatep vbn 1g
lholdpgp pgatep vbp 1g
lholdngn ngaten vbn 1g
lholdpgn pgaten vbp 1g
lholdoutp outp vcm 1g
lholdoutn outn vcm 1g
.ends proposed

* BASELINE, ONE SIDE BROKEN
.subckt baseline ampp outp vbn vbp vcm vdd vss
xsidep vcm platep ampp outp vbn vbp vcm vss vss vss vdd vss baseline_side
xsiden vcm platen outn outn vbn vbp vcm vss vss vss vdd vss baseline_side
xreferencep vcm platep vdd vss vdd vss tgate wn=40u wp=40u ngn=10 ngp=10
xreferencen vcm platen vdd vss vdd vss tgate wn=40u wp=40u ngn=10 ngp=10
xload outp outn vcm vcm vcm vss vdd vdd vss vss vdd vss nextload
lholdngp xsidep.ngate vbn 1g
lholdpgp xsidep.pgate vbp 1g
lholdsump xsidep.sum vcm 1g
lholdngn xsiden.ngate vbn 1g
lholdpgn xsiden.pgate vbp 1g
lholdsumn xsiden.sum vcm 1g
lholdoutp outp vcm 1g
lholdoutn outn vcm 1g
.ends baseline

vdd vdd 0 {vdd}

* REFERENCES AND BIAS
vcmsource cmsource 0 {vdd/2}
rcm cmsource vcm 10
iref vdd ibias dc 10u
rref vdd ibias 10meg
xbias ibias vcm vbn vbp vdd 0 bias_replica

* LOOPS
* Middlebrook injection between amplifier and network: voltage first, then current
xproposed ampa outa nga pga vbn vbp vcm vdd 0 proposed
xbaseline ampb outb vbn vbp vcm vdd 0 baseline
vprobea outa ampa dc 0 ac 1
iprobea 0 outa dc 0 ac 0
vprobeb outb ampb dc 0 ac 1
iprobeb 0 outb dc 0 ac 0

.control
set num_threads=1
save v(ampa) v(outa) v(ampb) v(outb) i(vprobea) i(vprobeb) i(vdd)

* The hold inductors resonate with the gate nodes near 8 kHz, so the low-frequency
* loop gain is read at 1 MHz, far below the output pole (about 25 MHz).
ac dec 20 100k 10g
let tva = -v(ampa)/v(outa)
let tvb = -v(ampb)/v(outb)
alter @vprobea[acmag] = 0
alter @vprobeb[acmag] = 0
alter @iprobea[acmag] = 1
alter @iprobeb[acmag] = 1
ac dec 20 100k 10g
let tia = i(vprobea)/(1 - i(vprobea))
let tib = i(vprobeb)/(1 - i(vprobeb))
let ta = (ac1.tva*tia - 1)/(ac1.tva + tia + 2)
let tb = (ac1.tvb*tib - 1)/(ac1.tvb + tib + 2)
let tdba = db(ta)
let tdbb = db(tb)
meas ac proposed_db find tdba at=1meg
meas ac baseline_db find tdbb at=1meg
meas ac proposed_fc when tdba=0 fall=1
meas ac baseline_fc when tdbb=0 fall=1
let delta = proposed_db - baseline_db
let proposed_fc_mhz = proposed_fc/1e6
let baseline_fc_mhz = baseline_fc/1e6
echo "loop_gain_proposed_db = $&proposed_db"
echo "loop_gain_baseline_db = $&baseline_db"
echo "loop_gain_delta_db = $&delta"
echo "fc_proposed_mhz = $&proposed_fc_mhz"
echo "fc_baseline_mhz = $&baseline_fc_mhz"
.endc
.end
