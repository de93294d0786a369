Krevan stress: worst gate-to-terminal voltage of every booster and switch device over full-scale conversions
.include ../spice/krevan_stage.spice
.include nextload.spice
.include stage_ports.spice

* INPUT
* both full-scale ends and mid-scale, with a full-scale step between conversions, so that every
* booster lifts its gate from the lowest and the highest input it serves; the operating point is
* taken at zero input, as in the residue bench
vdiff vdiff 0 pwl(0n 0 1n -0.5 19n -0.5 19.05n 0.5 31.5n 0.5 31.55n 0)

* NEXT-STAGE DECISIONS
vd2 d2 0 pwl(0n 0 1n -1 21.5n -1 21.55n 1 34n 1 34.05n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vinp vinn xdut.platep xdut.platen voutp voutn vcm vbn vbp
+ xdut.ginp xdut.ginn xdut.gbnp xdut.gbnn xdut.gbpp xdut.gbpn xdut.grstp xdut.grstn
+ xdut.ngatep xdut.ngaten xdut.pgatep xdut.pgaten
+ xdut.p1 xdut.p1b xdut.p1e xdut.p1eb
+ xdut.xboost.xinputp.xbooster.top xdut.xboost.xinputp.xbooster.bottom xdut.xboost.xinputp.xbooster.hold xdut.xboost.xinputp.xbooster.pass xdut.xboost.xinputp.xbooster.middle
+ xdut.xboost.xinputn.xbooster.top xdut.xboost.xinputn.xbooster.bottom xdut.xboost.xinputn.xbooster.hold xdut.xboost.xinputn.xbooster.pass xdut.xboost.xinputn.xbooster.middle
+ xdut.xboost.xbiasnp.xbooster.top xdut.xboost.xbiasnp.xbooster.bottom xdut.xboost.xbiasnp.xbooster.hold xdut.xboost.xbiasnp.xbooster.pass xdut.xboost.xbiasnp.xbooster.middle
+ xdut.xboost.xbiasnn.xbooster.top xdut.xboost.xbiasnn.xbooster.bottom xdut.xboost.xbiasnn.xbooster.hold xdut.xboost.xbiasnn.xbooster.pass xdut.xboost.xbiasnn.xbooster.middle
+ xdut.xboost.xbiaspp.xbooster.top xdut.xboost.xbiaspp.xbooster.bottom xdut.xboost.xbiaspp.xbooster.hold xdut.xboost.xbiaspp.xbooster.pass xdut.xboost.xbiaspp.xbooster.middle
+ xdut.xboost.xbiaspn.xbooster.top xdut.xboost.xbiaspn.xbooster.bottom xdut.xboost.xbiaspn.xbooster.hold xdut.xboost.xbiaspn.xbooster.pass xdut.xboost.xbiaspn.xbooster.middle
+ xdut.xboost.xresetp.xbooster.top xdut.xboost.xresetp.xbooster.bottom xdut.xboost.xresetp.xbooster.hold xdut.xboost.xresetp.xbooster.pass xdut.xboost.xresetp.xbooster.middle
+ xdut.xboost.xresetn.xbooster.top xdut.xboost.xresetn.xbooster.bottom xdut.xboost.xresetn.xbooster.hold xdut.xboost.xresetn.xbooster.pass xdut.xboost.xresetn.xbooster.middle
* at most 10 ps a step, since the overshoot at a clock edge lasts tens of picoseconds
tran 10p 50n 0 10p
wrdata stress.txt all
.endc
.end
