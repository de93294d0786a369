Krevan scaled residue, quarter scale: static staircase over the three sub-ranges, loaded by the next quarter stage
.include ../spice/scaled_stage.spice
.include ../spice/bias_replica.spice
.include scaled_ports.spice

* BIAS
* The chain's lines come from a replica at the bench's 10 uA, as stage 1's would serve them
ibias vdd ibias 10u
xbias ibias vcm vbn vbp vdd 0 bias_replica

* INPUT STAIRCASE
* As in the residue bench: two levels a sub-range, one a conversion, each changed after the
* input switches open; conversion 0 is a warm-up. The stage runs as stage 3 on phi1, phi1e, phi2.
vdiff vdiff 0 pwl(0n 0 1n -0.45 19n -0.45 19.05n -0.22 31.5n -0.22 31.55n -0.08 44n -0.08 44.05n 0.08
+ 56.5n 0.08 56.55n 0.22 69n 0.22 69.05n 0.45)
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
set wr_singlescale
set wr_vecnames
save vinp vinn voutp voutn dhi dlo vdd i(vdut)
tran 100p 87.5n
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let voutcm = (v(voutp) + v(voutn))/2
let hi = v(dhi)
let lo = v(dlo)
let supply = v(vdd)
let current = i(vdut)
wrdata scaled_residue.txt vin vout voutcm hi lo supply current
.endc
.end
