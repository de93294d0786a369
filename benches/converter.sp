Krevan converter: static levels through stages 1 to 10 and the flash, on transistors
.include ../spice/krevan_converter.spice
.include converter_ports.spice

* INPUT
* benches/converter.py replaces this source with its staircase of levels
vdiff vdiff 0 0

* CONVERTER
xconv vinp vinn d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l d7h d7l d8h d8l d9h d9l d10h d10l
+ f1 f2 f3 f4 f5 f6 f7 vrefp vrefn vcm ibias phi1 phi1e phi2 phi2e vdd 0 krevan_converter

* STARTING STATE
* Each common-mode servo starts near the level that it settles to in the chain, and the boosters of
* the odd stages, stage 1 among them, start charged, as after a precharge phase: they track from
* t = 0 with their reset switches off in that first phase. Each stage passes a common-mode step of
* its input to the next within a conversion at about twice its size, faster than the servos
* correct it, so a start-up error grows along the chain. Servos started at 0.625 V, 50 mV above
* their level here, and stage 1's empty boosters threw stage 5's output common mode 580 mV off in
* conversion 0, and the servos of stages 2 to 5 were still ringing 14 conversions later.
.ic v(xconv.x2.vbpk)=0.575 v(xconv.x2.xservo.held)=0.6 v(xconv.x2.xservo.dheld)=0.6
+ v(xconv.x3.vbpk)=0.575 v(xconv.x3.xservo.held)=0.6 v(xconv.x3.xservo.dheld)=0.6
+ v(xconv.x4.vbpk)=0.575 v(xconv.x4.xservo.held)=0.6 v(xconv.x4.xservo.dheld)=0.6
+ v(xconv.x5.vbpk)=0.575 v(xconv.x5.xservo.held)=0.6 v(xconv.x5.xservo.dheld)=0.6
+ v(xconv.x6.vbpk)=0.575 v(xconv.x6.xservo.held)=0.6 v(xconv.x6.xservo.dheld)=0.6
+ v(xconv.x7.vbpk)=0.575 v(xconv.x7.xservo.held)=0.6 v(xconv.x7.xservo.dheld)=0.6
+ v(xconv.x8.vbpk)=0.575 v(xconv.x8.xservo.held)=0.6 v(xconv.x8.xservo.dheld)=0.6
+ v(xconv.x9.vbpk)=0.575 v(xconv.x9.xservo.held)=0.6 v(xconv.x9.xservo.dheld)=0.6
+ v(xconv.x10.vbpk)=0.575 v(xconv.x10.xservo.held)=0.6 v(xconv.x10.xservo.dheld)=0.6
.ic v(xconv.x1.xboost.xinputp.xbooster.top)=1.8 v(xconv.x1.xboost.xinputp.xbooster.bottom)=0.6
+ v(xconv.x1.xboost.xinputn.xbooster.top)=1.8 v(xconv.x1.xboost.xinputn.xbooster.bottom)=0.6
+ v(xconv.x1.xboost.xbiasnp.xbooster.top)=1.8 v(xconv.x1.xboost.xbiasnp.xbooster.bottom)=0.6
+ v(xconv.x1.xboost.xbiasnn.xbooster.top)=1.8 v(xconv.x1.xboost.xbiasnn.xbooster.bottom)=0.6
+ v(xconv.x1.xboost.xbiaspp.xbooster.top)=1.8 v(xconv.x1.xboost.xbiaspp.xbooster.bottom)=0.6
+ v(xconv.x1.xboost.xbiaspn.xbooster.top)=1.8 v(xconv.x1.xboost.xbiaspn.xbooster.bottom)=0.6
+ v(xconv.x1.xboost.xresetp.xbooster.top)=1.8 v(xconv.x1.xboost.xresetp.xbooster.bottom)=0.6
+ v(xconv.x1.xboost.xresetn.xbooster.top)=1.8 v(xconv.x1.xboost.xresetn.xbooster.bottom)=0.6
.ic v(xconv.x3.xboostinp.top)=1.8 v(xconv.x3.xboostinp.bottom)=0.6
+ v(xconv.x3.xboostinn.top)=1.8 v(xconv.x3.xboostinn.bottom)=0.6
+ v(xconv.x3.xboostbnp.top)=1.8 v(xconv.x3.xboostbnp.bottom)=0.6
+ v(xconv.x3.xboostbnn.top)=1.8 v(xconv.x3.xboostbnn.bottom)=0.6
+ v(xconv.x3.xboostbpp.top)=1.8 v(xconv.x3.xboostbpp.bottom)=0.6
+ v(xconv.x3.xboostbpn.top)=1.8 v(xconv.x3.xboostbpn.bottom)=0.6
+ v(xconv.x3.xboostrstp.top)=1.8 v(xconv.x3.xboostrstp.bottom)=0.6
+ v(xconv.x3.xboostrstn.top)=1.8 v(xconv.x3.xboostrstn.bottom)=0.6
+ v(xconv.x5.xboostinp.top)=1.8 v(xconv.x5.xboostinp.bottom)=0.6
+ v(xconv.x5.xboostinn.top)=1.8 v(xconv.x5.xboostinn.bottom)=0.6
+ v(xconv.x5.xboostbnp.top)=1.8 v(xconv.x5.xboostbnp.bottom)=0.6
+ v(xconv.x5.xboostbnn.top)=1.8 v(xconv.x5.xboostbnn.bottom)=0.6
+ v(xconv.x5.xboostbpp.top)=1.8 v(xconv.x5.xboostbpp.bottom)=0.6
+ v(xconv.x5.xboostbpn.top)=1.8 v(xconv.x5.xboostbpn.bottom)=0.6
+ v(xconv.x5.xboostrstp.top)=1.8 v(xconv.x5.xboostrstp.bottom)=0.6
+ v(xconv.x5.xboostrstn.top)=1.8 v(xconv.x5.xboostrstn.bottom)=0.6
+ v(xconv.x7.xboostinp.top)=1.8 v(xconv.x7.xboostinp.bottom)=0.6
+ v(xconv.x7.xboostinn.top)=1.8 v(xconv.x7.xboostinn.bottom)=0.6
+ v(xconv.x7.xboostbnp.top)=1.8 v(xconv.x7.xboostbnp.bottom)=0.6
+ v(xconv.x7.xboostbnn.top)=1.8 v(xconv.x7.xboostbnn.bottom)=0.6
+ v(xconv.x7.xboostbpp.top)=1.8 v(xconv.x7.xboostbpp.bottom)=0.6
+ v(xconv.x7.xboostbpn.top)=1.8 v(xconv.x7.xboostbpn.bottom)=0.6
+ v(xconv.x7.xboostrstp.top)=1.8 v(xconv.x7.xboostrstp.bottom)=0.6
+ v(xconv.x7.xboostrstn.top)=1.8 v(xconv.x7.xboostrstn.bottom)=0.6
+ v(xconv.x9.xboostinp.top)=1.8 v(xconv.x9.xboostinp.bottom)=0.6
+ v(xconv.x9.xboostinn.top)=1.8 v(xconv.x9.xboostinn.bottom)=0.6
+ v(xconv.x9.xboostbnp.top)=1.8 v(xconv.x9.xboostbnp.bottom)=0.6
+ v(xconv.x9.xboostbnn.top)=1.8 v(xconv.x9.xboostbnn.bottom)=0.6
+ v(xconv.x9.xboostbpp.top)=1.8 v(xconv.x9.xboostbpp.bottom)=0.6
+ v(xconv.x9.xboostbpn.top)=1.8 v(xconv.x9.xboostbpn.bottom)=0.6
+ v(xconv.x9.xboostrstp.top)=1.8 v(xconv.x9.xboostrstp.bottom)=0.6
+ v(xconv.x9.xboostrstn.top)=1.8 v(xconv.x9.xboostrstn.bottom)=0.6

* DECISION LOADS (an input of the alignment logic and its wire)
cd1h d1h 0 5f
cd1l d1l 0 5f
cd2h d2h 0 5f
cd2l d2l 0 5f
cd3h d3h 0 5f
cd3l d3l 0 5f
cd4h d4h 0 5f
cd4l d4l 0 5f
cd5h d5h 0 5f
cd5l d5l 0 5f
cd6h d6h 0 5f
cd6l d6l 0 5f
cd7h d7h 0 5f
cd7l d7l 0 5f
cd8h d8h 0 5f
cd8l d8l 0 5f
cd9h d9h 0 5f
cd9l d9l 0 5f
cd10h d10h 0 5f
cd10l d10l 0 5f
cf1 f1 0 5f
cf2 f2 0 5f
cf3 f3 0 5f
cf4 f4 0 5f
cf5 f5 0 5f
cf6 f6 0 5f
cf7 f7 0 5f

.control
set num_threads=1
tran 100p 20n
.endc
.end
