.include scaled_clkgen.spice
.include clkgen.spice
.include scaled_core.spice
.include switch_boost.spice
.include tgate.spice
.include cm_servo.spice
.include plate_refs.spice
.include strongarm.spice
.include subdac.spice

.subckt scaled_stage vinp vinn voutp voutn dhi dlo vrefp vrefn vcm vbn vbp trk trke amp vdd vss
+ scale=0.25
.param boost={13u*sqrt(scale)}

* CLOCKS
xclock trk trke amp t tb te teb ti tib clkc p2 prst prstb vdd vss scaled_clkgen

* BOOSTERS
* stage 1's 13 um capacitor with its area times scale, against the scaled switch gates
xboostinp vinp ginp ti tib vdd vss booster cside={boost}
xboostinn vinn ginn ti tib vdd vss booster cside={boost}
xboostbnp vcm gbnp te teb vdd vss booster cside={boost}
xboostbnn vcm gbnn te teb vdd vss booster cside={boost}
xboostbpp vcm gbpp te teb vdd vss booster cside={boost}
xboostbpn vcm gbpn te teb vdd vss booster cside={boost}
xboostrstp vcm grstp t tb vdd vss booster cside={boost}
xboostrstn vcm grstn t tb vdd vss booster cside={boost}

* MDAC
xmdac vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten vbn vbpk vcm
+ ginp ginn gbnp gbnn gbpp gbpn grstp grstn tb vdd vss scaled_core scale={scale}

* COMMON MODE
* The servo's current sets its loop gain: at 14 uA the quarter stage rang for four conversions
* and the half stage overshot by 10 mV, so they take about 6 and 10 uA
xservo voutp voutn vcm vbn vbp vbpk t tb p2 vdd vss cm_servo tail={scale > 0.3 ? 0.7u : 0.4u}

* SUB-ADC
* The comparators read the plates against references that ride on the plates' common mode
xrefs platep platen vrefp vrefn refhi reflo prst prstb clkc vdd vss plate_refs
xhigh platep platen refhi reflo clkc dhi dhib sethi rsthi vdd vss strongarm
xlow platep platen reflo refhi clkc dlo dlob setlo rstlo vdd vss strongarm

* SUB-DAC
* no level until a comparator has decided; prst ties both plates to vcm before tracking
xdac sethi rsthi setlo rstlo p2 prst vrefp vcm vrefn platep platen vdd vss subdac scale={scale}

* WIRE LOAD ESTIMATES
xwiresethi sethi vss cparasitic c=3f   ; estimate, decision to the decode
xwirersthi rsthi vss cparasitic c=3f
xwiresetlo setlo vss cparasitic c=3f
xwirerstlo rstlo vss cparasitic c=3f
xwiredhi dhi vss cparasitic c=5f       ; estimate, held decision to the back end
xwiredlo dlo vss cparasitic c=5f

.ends scaled_stage
