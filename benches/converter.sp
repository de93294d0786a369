Krevan converter: static levels through stages 1 to 10 and the flash, on transistors
.include ../spice/krevan_converter.spice
.include converter_ports.spice

* INPUT
* benches/converter.py replaces this source with its staircase of levels
vdiff vdiff 0 0

* CONVERTER
xconv vinp vinn d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l d7h d7l d8h d8l d9h d9l d10h d10l
+ f1 f2 f3 f4 f5 f6 f7 vrefp vrefn vcm ibias phi1 phi1e phi2 phi2e vdd 0 krevan_converter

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
