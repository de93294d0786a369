Krevan scaled common mode, half scale: output common mode with the input common mode at the window's edges
.include ../spice/scaled_stage.spice
.include ../spice/bias_replica.spice
.include scaled_ports.spice

* BIAS
* The chain's lines come from a replica at the bench's 10 uA, as stage 1's would serve them
ibias vdd ibias 10u
xbias ibias vcm vbn vbp vdd 0 bias_replica

.param window=0.09

* INPUT
* Levels in all three sub-ranges, one a conversion, with the input common mode at vcm - window
* for conversions 0 to 7 and at vcm + window for conversions 8 to 15; each change lands after the
* input switches open, which for this even stage is after 12.3 ns in the period. The stage runs as stage 2, loaded by a quarter stage (stage 3).
vdiff vdiff 0 pwl(0n 0 1n -0.3 12.3n -0.3 12.35n 0.1 24.8n 0.1 24.85n 0.35 37.3n 0.35
+ 37.35n -0.3 49.8n -0.3 49.85n 0.1 62.3n 0.1 62.35n 0.35 74.8n 0.35 74.85n -0.3 87.3n -0.3
+ 87.35n 0.1 99.8n 0.1 99.85n 0.35 112.3n 0.35 112.35n -0.3 124.8n -0.3 124.85n 0.1 137.3n 0.1
+ 137.35n 0.35 149.8n 0.35 149.85n -0.3 162.3n -0.3 162.35n 0.1 174.8n 0.1 174.85n 0.35
+ 187.3n 0.35 187.35n -0.3)
vcmin vcm_in 0 pwl(0n {vdd/2-window} 99.8n {vdd/2-window} 99.85n {vdd/2+window})
einp inps vcm_in vdiff 0 0.5
einn inns vcm_in vdiff 0 -0.5
rinp inps vinp 50
rinn inns vinn 50

xdut vinp vinn voutp voutn dhi dlo vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdddut 0 scaled_stage scale=0.5
xnext voutp voutn nextp nextn nexthi nextlo vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdd 0 scaled_stage scale=0.25

* The stage's servo starts near its level for the low edge, so the first half needs no settling
* time; the second half shows the servo settling from it
.ic v(xdut.vbpk)=0.505 v(xnext.vbpk)=0.60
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
save vinp vinn voutp voutn xdut.vbpk vdd
tran 100p 206.5n
let incm = (v(vinp) + v(vinn))/2
let voutcm = (v(voutp) + v(voutn))/2
let vbpk = v(xdut.vbpk)
let supply = v(vdd)
wrdata scaled_cm.txt incm voutcm vbpk supply
.endc
.end
