Krevan scaled load memory, quarter scale: residue change when the next stage held another level before
.include ../spice/scaled_stage.spice
.include ../spice/bias_replica.spice
.include scaled_ports.spice

* BIAS
* The chain's lines come from a replica at the bench's 10 uA, as stage 1's would serve them
ibias vdd ibias 10u
xbias ibias vcm vbn vbp vdd 0 bias_replica

* INPUT
* 200 mV (sub-range +1, residue about -90 mV, which the next stage takes as its middle level),
* but 100 mV for conversion 4 alone (residue about +180 mV, the next stage's upper level), each
* change landing after the input switches open. Conversion 5 follows the other level, and
* conversions 3 and 7 on either side of it follow the same one, so their mean takes out the slow
* drift of the bias and the servo.
vdiff vdiff 0 pwl(0n 0 1n 0.2 44n 0.2 44.05n 0.1 56.5n 0.1 56.55n 0.2)
einp inps vcm_in vdiff 0 0.5
einn inns vcm_in vdiff 0 -0.5
vcmin vcm_in 0 {vdd/2}
rinp inps vinp 50
rinn inns vinn 50

* STAGE AND ITS NEXT STAGE
* The load is a whole quarter stage on the swapped phases, so the output carries its input
* switches, Cs, sub-DAC switches, reference capacitors and comparators, and its plate reset.
xdut vinp vinn voutp voutn dhi dlo vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdddut 0 scaled_stage scale=0.25
xnext voutp voutn nextp nextn nexthi nextlo vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdd 0 scaled_stage scale=0.25

* The servos start near the level that they reach at vcm in (scaled_cm_quarter), so that this
* short deck needs no settling time
.ic v(xdut.vbpk)=0.625 v(xnext.vbpk)=0.625
+ v(xdut.xservo.held)=0.6 v(xdut.xservo.dheld)=0.6 v(xnext.xservo.held)=0.6 v(xnext.xservo.dheld)=0.6

* The odd stage's boosters start charged, as after a precharge phase: it tracks from t = 0, and
* with its reset switch off in that first phase the servo took the stray output for an error and
* swung the output common mode by 80 mV over the next four conversions.
.ic v(xdut.xboostinp.top)=1.8 v(xdut.xboostinp.bottom)=0.6
+ v(xdut.xboostinn.top)=1.8 v(xdut.xboostinn.bottom)=0.6
+ v(xdut.xboostbnp.top)=1.8 v(xdut.xboostbnp.bottom)=0.6
+ v(xdut.xboostbnn.top)=1.8 v(xdut.xboostbnn.bottom)=0.6
+ v(xdut.xboostbpp.top)=1.8 v(xdut.xboostbpp.bottom)=0.6
+ v(xdut.xboostbpn.top)=1.8 v(xdut.xboostbpn.bottom)=0.6
+ v(xdut.xboostrstp.top)=1.8 v(xdut.xboostrstp.bottom)=0.6
+ v(xdut.xboostrstn.top)=1.8 v(xdut.xboostrstn.bottom)=0.6

.control
set num_threads=1
save voutp voutn
tran 100p 100n
let vout = v(voutp) - v(voutn)
meas tran before find vout at=49.35n
meas tran flipped find vout at=74.35n
meas tran after find vout at=99.35n
* referred to the input by the ideal gain 2
let error_uv = abs(flipped - (before + after)/2) / 2 * 1e6
let drift_uv = abs(after - before) / 2 * 1e6
echo "error_uv = $&error_uv"
echo "drift_uv = $&drift_uv"
.endc
.end
