Krevan scaled common mode, quarter scale: output common mode with the input common mode at the window's edges
.include ../spice/scaled_stage.spice
.include ../spice/bias_replica.spice
.include scaled_ports.spice

* BIAS
* The chain's lines come from a replica at the bench's 10 uA, as stage 1's would serve them
ibias vdd ibias 10u
xbias ibias vcm vbn vbp vdd 0 bias_replica

.param window=0.06

* INPUT
* Levels in all three sub-ranges, one a conversion, with the input common mode at vcm - window
* for conversions 0 to 7 and at vcm + window for conversions 8 to 15; each change lands after the
* input switches open. The stage runs as stage 3, loaded by a quarter stage on the swapped phases.
vdiff vdiff 0 pwl(0n 0 1n -0.3 19n -0.3 19.05n 0.1 31.5n 0.1 31.55n 0.35 44n 0.35 44.05n -0.3
+ 56.5n -0.3 56.55n 0.1 69n 0.1 69.05n 0.35 81.5n 0.35 81.55n -0.3 94n -0.3 94.05n 0.1
+ 106.5n 0.1 106.55n 0.35 119n 0.35 119.05n -0.3 131.5n -0.3 131.55n 0.1 144n 0.1 144.05n 0.35
+ 156.5n 0.35 156.55n -0.3 169n -0.3 169.05n 0.1 181.5n 0.1 181.55n 0.35 194n 0.35 194.05n -0.3)
vcmin vcm_in 0 pwl(0n {vdd/2-window} 94n {vdd/2-window} 94.05n {vdd/2+window})
einp inps vcm_in vdiff 0 0.5
einn inns vcm_in vdiff 0 -0.5
rinp inps vinp 50
rinn inns vinn 50

xdut vinp vinn voutp voutn dhi dlo vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdddut 0 scaled_stage scale=0.25
xnext voutp voutn nextp nextn nexthi nextlo vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdd 0 scaled_stage scale=0.25

* The stage's servo starts near its level for the low edge, so the first half needs no settling
* time; the second half shows the servo settling from it
.ic v(xdut.vbpk)=0.545 v(xnext.vbpk)=0.60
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
save vinp vinn voutp voutn xdut.vbpk vdd
tran 100p 200n
let incm = (v(vinp) + v(vinn))/2
let voutcm = (v(voutp) + v(voutn))/2
let vbpk = v(xdut.vbpk)
let supply = v(vdd)
wrdata scaled_cm.txt incm voutcm vbpk supply
.endc
.end
