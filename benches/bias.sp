Bias replica: servo loop gain and power-up with the whole chain's gate-bias load
.include ../spice/bias_replica.spice
.include ../spice/tgate.spice
.include ../spice/switch_boost.spice

vdd vdd 0 {vdd}

* CHAIN LOAD
* Each stage's four gate-bias switches with their boosters and islands: stage 1 at scale 1,
* stage 2 at 1/2 and stages 3 to 10 at 1/4. The scaled stage is not designed yet, so its load is
* made of stage 1's own switch device and bias booster with every width and capacitor scaled. An
* island is Cs/2 + Cf/2 (ten 5.6 um units, drawn here as one plate of the same area) and the
* gate's Cgg to ground, with the injection compensation on the stage's p1b. Odd stages sample on
* phi1e and even ones on phi2e, so the stages of one phase are lumped into one load: stages 1, 3,
* 5, 7 and 9 are twice stage 1's, and stages 2, 4, 6, 8 and 10 are 1.5 times.
* ngspice passes an instance's m= one subcircuit level down only, so the scale is a parameter
* given to each device, and the bias booster is placed as its own booster with cside 13 um.
.subckt islandswitch line ref en enb comp vdd vss cgg=48f scale=1
xboost ref gate en enb vdd vss booster cside=13u m={scale}
xswitch line island gate vss biasdevice m={scale}
xunits island vss cap_cmim w=17.7u l=17.7u m={scale}
cgate island vss {cgg*scale}
xcompensate island comp cap_cmim w=2.3u l=2.3u m={scale}
.ends islandswitch

* Both sides' islands on a line are alike here, so each pair is one switch of twice the scale
.subckt stageload vbn vbp vcm en enb comp vdd vss scale=1
xn vbn vcm en enb comp vdd vss islandswitch cgg=75f scale={2*scale}   ; NMOS gates of the 24/0.3 um finger arrays
xp vbp vcm en enb comp vdd vss islandswitch cgg=120f scale={2*scale}  ; PMOS gates of the 42/0.3 um finger arrays
.ends stageload

* The same load with each switch gate held at a DC level, for the loop gain
.subckt heldswitch line gate vss cgg=48f scale=1
xswitch line island gate vss biasdevice m={scale}
xunits island vss cap_cmim w=17.7u l=17.7u m={scale}
cgate island vss {cgg*scale}
.ends heldswitch

.subckt heldload vbn vbp gate vss scale=1
xn vbn gate vss heldswitch cgg=75f scale={2*scale}
xp vbp gate vss heldswitch cgg=120f scale={2*scale}
.ends heldload

* LOOP COPY
* Middlebrook probe at the servo input: vprobe injects voltage, iprobe current. The chain hangs
* on the lines with the odd stages' switches on (phi1), then with the even ones on (phi2); the
* on gate sits at vcm + 0.8 vdd, the level its booster reaches.
iref vdd ibias_l dc 10u
rref vdd ibias_l 10meg
vcm cm_l 0 {vdd/2}
rcm cm_l vcm_l 100
xloop ibias_l vcm_l vbn_l vbp_l sense feed vdd 0 bias_core
vprobe feed sense dc 0 ac 1
iprobe 0 feed dc 0 ac 0
vgateodd gateodd 0 {1.3*vdd}
vgateeven gateeven 0 0
xheldodd vbn_l vbp_l gateodd 0 heldload scale=2
xheldeven vbn_l vbp_l gateeven 0 heldload scale=1.5

* POWER-UP COPY
* Supply, vcm and bench current ramp together in 100 ns, as when a regulator or power
* switch brings the receive channel up with the transmit burst. The clocks run from the start
* and swing with the supply.
vramp vdd_r 0 pwl(0 0 100n {vdd})
vcmramp cm_r 0 pwl(0 0 100n {vdd/2})
rcmramp cm_r vcm_r 100
iramp vdd_r ibias_r pwl(0 0 100n 10u)
rramp vdd_r ibias_r 10meg
xpower ibias_r vcm_r vbn_r vbp_r vdd_r 0 bias_replica

* clocks as in the converter: 50 ps edges, 50% points at the converter's times
vphi1e unit1e 0 pulse(0 1 0.225n 50p 50p 5.7n 12.5n)
vphi1b unit1b 0 pulse(1 0 0.225n 50p 50p 5.95n 12.5n)
vphi2e unit2e 0 pulse(0 1 6.975n 50p 50p 4.85n 12.5n)
vphi2b unit2b 0 pulse(1 0 6.975n 50p 50p 4.95n 12.5n)
bp1e p1e 0 v = v(vdd_r)*v(unit1e)
bp1eb p1eb 0 v = v(vdd_r)*(1 - v(unit1e))
bp1b p1b 0 v = v(vdd_r)*v(unit1b)
bp2e p2e 0 v = v(vdd_r)*v(unit2e)
bp2eb p2eb 0 v = v(vdd_r)*(1 - v(unit2e))
bp2b p2b 0 v = v(vdd_r)*v(unit2b)

xodd vbn_r vbp_r vcm_r p1e p1eb p1b vdd_r 0 stageload scale=2
xeven vbn_r vbp_r vcm_r p2e p2eb p2b vdd_r 0 stageload scale=1.5

* SAMPLED LINES
* Each line is sampled at both sampling instants (6.00 and 11.90 ns), where the islands freeze
* and the bias level counts; the kicks between instants are recovered by then.
.model sampler sw vt=0.5 vh=0 ron=10 roff=1e12
vsampleodd sampleodd 0 pulse(0 1 5.88n 20p 20p 80p 12.5n)
vsampleeven sampleeven 0 pulse(0 1 11.78n 20p 20p 80p 12.5n)
ecopyn copyn 0 vbn_r 0 1
ecopyp copyp 0 vbp_r 0 1
sn1 copyn heldn1 sampleodd 0 sampler
sn2 copyn heldn2 sampleeven 0 sampler
sp1 copyp heldp1 sampleodd 0 sampler
sp2 copyp heldp2 sampleeven 0 sampler
cn1 heldn1 0 1p
cn2 heldn2 0 1p
cp1 heldp1 0 1p
cp2 heldp2 0 1p

.control
set num_threads=1
save v(vdd) v(vcm_l) v(vbn_l) v(vbp_l) v(sense) v(feed) i(vprobe) i(vdd) v(vbn_r) v(vbp_r)
+ v(heldn1) v(heldn2) v(heldp1) v(heldp2)

* OPERATING POINT
* The supply current includes the 10 uA bench current
op
let vbn_target = v(vbn_l)
let vbp_target = v(vbp_l)
let supply_ua = -i(vdd)*1e6
let supply_uw = supply_ua*v(vdd)
let sense_error_mv = (v(sense) - v(vcm_l))*1e3
let gate_on = 1.3*v(vdd)
set gate_level = "$&gate_on"
echo "vbn_v = $&vbn_target"
echo "vbp_v = $&vbp_target"
echo "idd_ua = $&supply_ua"
echo "power_uw = $&supply_uw"
echo "replica_error_mv = $&sense_error_mv"

* LOOP GAIN, ODD STAGES ON
ac dec 40 1k 10g
let tv = -v(sense)/v(feed)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10g
let ti = i(vprobe)/(1 - i(vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_odd find tdb at=1k
meas ac crossover_odd when tdb=0 fall=1
meas ac phase_odd find tph at=crossover_odd
let pm_odd = 180 + phase_odd

* LOOP GAIN, EVEN STAGES ON
alter vgateodd dc = 0
alter vgateeven dc = $gate_level
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 10g
let tv = -v(sense)/v(feed)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10g
let ti = i(vprobe)/(1 - i(vprobe))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_even find tdb at=1k
meas ac crossover_even when tdb=0 fall=1
meas ac phase_even find tph at=crossover_even
let pm_even = 180 + phase_even

let gain_low = min(ac2.gain_odd, gain_even)
let ugf_mhz = max(ac2.crossover_odd, crossover_even)/1e6
let pm = min(ac2.pm_odd, pm_even)
let pm_odd_deg = ac2.pm_odd
let pm_even_deg = pm_even
echo "pm_odd_deg = $&pm_odd_deg"
echo "pm_even_deg = $&pm_even_deg"
echo "loop_gain_db = $&gain_low"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"

* POWER-UP
* Settled once vbn and vbp, sampled at both sampling instants, stay within 5 mV (about 1 %) of
* the levels they hold at the end of the run. Those levels count only if they moved less than
* 1 mV over the last 200 ns; otherwise the start-up is given as the whole run.
tran 1n 1.2u
let final_n1 = heldn1[length(heldn1) - 1]
let final_n2 = heldn2[length(heldn2) - 1]
let final_p1 = heldp1[length(heldp1) - 1]
let final_p2 = heldp2[length(heldp2) - 1]
let error_n1 = abs(heldn1 - final_n1)
let error_n2 = abs(heldn2 - final_n2)
let error_p1 = abs(heldp1 - final_p1)
let error_p2 = abs(heldp2 - final_p2)
meas tran settle_n1 when error_n1=5m cross=last
meas tran settle_n2 when error_n2=5m cross=last
meas tran settle_p1 when error_p1=5m cross=last
meas tran settle_p2 when error_p2=5m cross=last
meas tran late_n1 find error_n1 at=1u
meas tran late_n2 find error_n2 at=1u
meas tran late_p1 find error_p1 at=1u
meas tran late_p2 find error_p2 at=1u
let drift = max(max(late_n1, late_n2), max(late_p1, late_p2))*1e3
echo "drift_mv = $&drift"
let startup = max(max(settle_n1, settle_n2), max(settle_p1, settle_p2))*1e9
if drift gt 1
  let startup = 1200
end
echo "startup_ns = $&startup"

* clocked lines against the operating point, and their kick over the last conversion
let shift_n = (final_n1 - op1.vbn_target)*1e3
let shift_p = (final_p1 - op1.vbp_target)*1e3
echo "clocked_shift_n_mv = $&shift_n"
echo "clocked_shift_p_mv = $&shift_p"
meas tran top_n max v(vbn_r) from=1.1875u to=1.2u
meas tran bottom_n min v(vbn_r) from=1.1875u to=1.2u
meas tran top_p max v(vbp_r) from=1.1875u to=1.2u
meas tran bottom_p min v(vbp_r) from=1.1875u to=1.2u
let kick_n = (top_n - bottom_n)*1e3
let kick_p = (top_p - bottom_p)*1e3
echo "kick_n_mv = $&kick_n"
echo "kick_p_mv = $&kick_p"
.endc
.end
