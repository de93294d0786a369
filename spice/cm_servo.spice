* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0

* A pseudo-differential stage passes its input common mode on with its own gain. This servo
* moves vbpk, the level that the PMOS islands sample, so that the output common mode of the
* amplification comes back to vcm: a higher vbpk leaves the PMOS weaker in the next amplification
* and lowers the output (about 1.4 mV of output for each mV of vbpk at tt). The input common mode
* of the chain is static, so a slow servo of a few uA does. The islands take only charge from
* vbpk, and the decap sits on vbp, so vbpk follows the replica's line through supply steps.
.subckt cm_servo voutp voutn vcm vbn vbp vbpk trk trkb amp vdd vss tail=1u

* LATE AMP
* The sense window opens late in amp: between trk and amp the comparators' kick lifts the output
* common mode by about 130 mV for a nanosecond. The long PMOS delays only the rising edge.
xdelayn early amp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdelayp early amp vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xlaten late early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlatep late early vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xlatecap late vss cap_cmim w=2.6u l=2.6u                    ; 10 fF
xlateb late lateb vdd vss clock_inverter wn=0.3u wp=0.75u

* SENSE
* Two capacitors face the outputs in the window and vcm outside it; their node is reset to vcm
* while the stage tracks, so in the window it stands for the output common mode less vcm
xlookp voutp facep late lateb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xlookn voutn facen late lateb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xrestp vcm facep lateb late vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xrestn vcm facen lateb late vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xsensep sense facep cap_cmim w=2.6u l=2.6u      ; 10 fF a side
xsensen sense facen cap_cmim w=2.6u l=2.6u
xreset vcm sense trk trkb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1

* DUMMY SENSE
* The same network with both faces on vcm feeds the OTA's other input, so the switches' charge
* reaches both inputs alike; an earlier servo without it settled 26 mV low
xdlookp vcm dfacep late lateb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xdlookn vcm dfacen late lateb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xdrestp vcm dfacep lateb late vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xdrestn vcm dfacen lateb late vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xdsensep dsense dfacep cap_cmim w=2.6u l=2.6u
xdsensen dsense dfacen cap_cmim w=2.6u l=2.6u
xdreset vcm dsense trk trkb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1

* HOLD
* The OTA keeps each window's error until the next window and works the whole period. The PMOS
* islands take about 8 fC from vbpk each conversion for a 50 mV correction; driving only in the
* 2.5 ns window, the servo made that up with a standing error of 20 to 30 mV at the window's
* edges, and multiplied its own offset by the period over the window.
xhold sense held late lateb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xdhold dsense dheld late lateb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xheld held vss cap_cmim w=3.6u l=3.6u      ; 20 fF
xdheld dheld vss cap_cmim w=3.6u l=3.6u

* OTA
xtail tail vbn vss vss sg13_lv_nmos w={tail} l=0.5u ng=1   ; 1 um: about 14 uA at vbn
xinp mirror held tail vss sg13_lv_nmos w=1u l=0.5u ng=1
xinm vbpk dheld tail vss sg13_lv_nmos w=1u l=0.5u ng=1      ; matched to xinp
xload mirror mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1   ; long L for mirror matching and output resistance
xout vbpk mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1      ; matched to xload

* DECAP
xdecap vbpk vbp cap_cmim w=24u l=24u   ; 0.9 pF: settles a 120 mV step of the input common mode in about six conversions

.ends cm_servo
