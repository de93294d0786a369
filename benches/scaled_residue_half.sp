Krevan scaled residue, half scale: static staircase over the three sub-ranges, loaded by the next quarter stage
.include ../spice/scaled_stage.spice
.include ../spice/bias_replica.spice
.include scaled_ports.spice

* BIAS
* The chain's lines come from a replica at the bench's 10 uA, as stage 1's would serve them
ibias vdd ibias 10u
xbias ibias vcm vbn vbp vdd 0 bias_replica

* INPUT STAIRCASE
* The stage runs as stage 2 on phi2, phi2e, phi1: it samples at 11.90 ns and amplifies in the next
* period's phi1. Each level is changed after the input switches open, so conversion k holds its
* level from 12.5 (k - 1) + 12.3 ns; conversion 0 is a warm-up.
vdiff vdiff 0 pwl(0n 0 1n -0.45 24.8n -0.45 24.85n -0.22 37.3n -0.22 37.35n -0.08 49.8n -0.08 49.85n 0.08
+ 62.3n 0.08 62.35n 0.22 74.8n 0.22 74.85n 0.45)
einp inps vcm_in vdiff 0 0.5
einn inns vcm_in vdiff 0 -0.5
vcmin vcm_in 0 {vdd/2}
rinp inps vinp 50
rinn inns vinn 50

* STAGE AND ITS NEXT STAGE
* the load is a whole quarter stage (stage 3) on phi1, phi1e, phi2
xdut vinp vinn voutp voutn dhi dlo vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdddut 0 scaled_stage scale=0.5
xnext voutp voutn nextp nextn nexthi nextlo vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdd 0 scaled_stage scale=0.25

* The servos start near the level that they reach at vcm in (scaled_cm_half), so that this short
* deck needs no settling time
.ic v(xdut.vbpk)=0.625 v(xnext.vbpk)=0.625
+ v(xdut.xservo.held)=0.6 v(xdut.xservo.dheld)=0.6 v(xnext.xservo.held)=0.6 v(xnext.xservo.dheld)=0.6

* The odd stage's boosters start charged, as after a precharge phase: it tracks from t = 0, and
* with its reset switch off in that first phase the servo took the stray output for an error and
* swung the output common mode by 80 mV over the next four conversions.
.ic v(xnext.xboostinp.top)=1.8 v(xnext.xboostinp.bottom)=0.6
+ v(xnext.xboostinn.top)=1.8 v(xnext.xboostinn.bottom)=0.6
+ v(xnext.xboostbnp.top)=1.8 v(xnext.xboostbnp.bottom)=0.6
+ v(xnext.xboostbnn.top)=1.8 v(xnext.xboostbnn.bottom)=0.6
+ v(xnext.xboostbpp.top)=1.8 v(xnext.xboostbpp.bottom)=0.6
+ v(xnext.xboostbpn.top)=1.8 v(xnext.xboostbpn.bottom)=0.6
+ v(xnext.xboostrstp.top)=1.8 v(xnext.xboostrstp.bottom)=0.6
+ v(xnext.xboostrstn.top)=1.8 v(xnext.xboostrstn.bottom)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vinp vinn voutp voutn dhi dlo vdd i(vdut)
tran 100p 94n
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
