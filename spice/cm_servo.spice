* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0

* Two equal capacitors sense the output common mode onto a node that is reset to vcm while the
* stage tracks, and they face the outputs only in the settled part of amp: between trk and amp the
* comparators' kick lifts the output common mode by about 130 mV for a nanosecond. Outside that
* window their far plates sit on vcm, so the node stands for out - vcm exactly. The servo
* integrates it onto vbpk, the level that the PMOS islands sample: a higher vbpk leaves the PMOS
* weaker in the next amplification and lowers the output. The islands take only charge from
* vbpk, so the servo runs at about 14 uA. The decap sits on vbp, so vbpk starts on the replica's
* level at power-up and follows it through supply steps.
.subckt cm_servo voutp voutn vcm vbn vbp vbpk trk trkb amp vdd vss

* LATE AMP
* the long PMOS delays only the rising edge, about 1 ns at tt
xdelayn early amp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdelayp early amp vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xlaten late early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlatep late early vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xlatecap late vss cap_cmim w=2.6u l=2.6u                    ; 10 fF
xlateb late lateb vdd vss clock_inverter wn=0.3u wp=0.75u

* SENSE
xlookp voutp facep late lateb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xlookn voutn facen late lateb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xrestp vcm facep lateb late vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xrestn vcm facen lateb late vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1
xsensep sense facep cap_cmim w=2.6u l=2.6u      ; 10 fF a side, against about 5 fF of OTA gate and switch
xsensen sense facen cap_cmim w=2.6u l=2.6u
xreset vcm sense trk trkb vdd vss tgate wn=0.3u wp=0.6u ngn=1 ngp=1

* OTA
xtail tail vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1      ; about 14 uA at vbn
xinp mirror sense tail vss sg13_lv_nmos w=1u l=0.5u ng=1  ; weak inversion, about 25 uS
xinm vbpk vcm tail vss sg13_lv_nmos w=1u l=0.5u ng=1      ; matched to xinp
xload mirror mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1   ; long L for mirror matching and output resistance
xout vbpk mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1      ; matched to xload

* DECAP
xdecap vbpk vbp cap_cmim w=11u l=11u   ; 0.18 pF

.ends cm_servo
