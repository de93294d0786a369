Krevan scaled residue, even quarter scale: a quarter stage on even phases behind an odd quarter stage
.include ../spice/scaled_stage.spice
.include ../spice/bias_replica.spice
.include scaled_ports.spice

* BIAS
* The chain's lines come from a replica at the bench's 10 uA, as stage 1's would serve them
ibias vdd ibias 10u
xbias ibias vcm vbn vbp vdd 0 bias_replica

* INPUT LEVELS
* One level a conversion into the odd stage, each changed after its input switches open;
* conversion 0 is a warm-up. Its residues of about -205, +205, +55, -55, +275 and -275 mV take
* the even stage through its sub-ranges -1, +1, 0, 0, +1 and -1.
vdiff vdiff 0 pwl(0n 0 1n 0.14 19n 0.14 19.05n -0.14 31.5n -0.14 31.55n 0.03 44n 0.03 44.05n -0.03
+ 56.5n -0.03 56.55n 0.39 69n 0.39 69.05n -0.39)
einp inps vcm_in vdiff 0 0.5
einn inns vcm_in vdiff 0 -0.5
vcmin vcm_in 0 {vdd/2}
rinp inps vinp 50
rinn inns vinn 50

* STAGES
* The even stage under test runs as stage 4 between two odd quarter stages, as in the converter
xfirst vinp vinn midp midn firsthi firstlo vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdd 0 scaled_stage scale=0.25
xdut midp midn voutp voutn dhi dlo vrefp vrefn vcm vbn vbp phi2 phi2e phi1 vdddut 0 scaled_stage scale=0.25
xnext voutp voutn nextp nextn nexthi nextlo vrefp vrefn vcm vbn vbp phi1 phi1e phi2 vdd 0 scaled_stage scale=0.25

* The servos start near the levels that they reach here, so that this short deck needs no settling
* time. The even stage's settles near 0.57 to 0.58 V, below the odd stages' 0.625 V.
.ic v(xfirst.vbpk)=0.625 v(xdut.vbpk)=0.57 v(xnext.vbpk)=0.625
+ v(xfirst.xservo.held)=0.6 v(xfirst.xservo.dheld)=0.6 v(xdut.xservo.held)=0.6 v(xdut.xservo.dheld)=0.6
+ v(xnext.xservo.held)=0.6 v(xnext.xservo.dheld)=0.6

* The odd stages' boosters start charged, as after a precharge phase, since they track from t = 0
* with their reset switches off in that first phase
.ic v(xfirst.xboostinp.top)=1.8 v(xfirst.xboostinp.bottom)=0.6
+ v(xfirst.xboostinn.top)=1.8 v(xfirst.xboostinn.bottom)=0.6
+ v(xfirst.xboostbnp.top)=1.8 v(xfirst.xboostbnp.bottom)=0.6
+ v(xfirst.xboostbnn.top)=1.8 v(xfirst.xboostbnn.bottom)=0.6
+ v(xfirst.xboostbpp.top)=1.8 v(xfirst.xboostbpp.bottom)=0.6
+ v(xfirst.xboostbpn.top)=1.8 v(xfirst.xboostbpn.bottom)=0.6
+ v(xfirst.xboostrstp.top)=1.8 v(xfirst.xboostrstp.bottom)=0.6
+ v(xfirst.xboostrstn.top)=1.8 v(xfirst.xboostrstn.bottom)=0.6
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
save midp midn voutp voutn dhi dlo vdd i(vdut)
+ xdut.platep xdut.platen xdut.ngatep xdut.ngaten xdut.pgatep xdut.pgaten xdut.refhi xdut.reflo
+ xdut.te xdut.teb xdut.ti xdut.p2 xdut.prst xdut.clkc xdut.ginp xdut.vbpk
tran 100p 94n
let vin = v(midp) - v(midn)
let vout = v(voutp) - v(voutn)
let voutcm = (v(voutp) + v(voutn))/2
let hi = v(dhi)
let lo = v(dlo)
let supply = v(vdd)
let current = i(vdut)
wrdata scaled_residue.txt vin vout voutcm hi lo supply current

* EVEN STAGE'S INNER NODES
let plates = v(xdut.platep) - v(xdut.platen)
let platecm = (v(xdut.platep) + v(xdut.platen))/2
let refs = v(xdut.refhi) - v(xdut.reflo)
let refcm = (v(xdut.refhi) + v(xdut.reflo))/2
let nislands = v(xdut.ngatep) - v(xdut.ngaten)
let pislands = v(xdut.pgatep) - v(xdut.pgaten)
let incm = (v(midp) + v(midn))/2
wrdata scaled_even_nodes.txt plates platecm refs refcm nislands pislands incm v(xdut.ngatep) v(xdut.pgatep)
+ v(xdut.te) v(xdut.teb) v(xdut.ti) v(xdut.p2) v(xdut.prst) v(xdut.clkc) v(xdut.ginp) v(xdut.vbpk)
.endc
.end
