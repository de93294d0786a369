* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0

* Stage 1's core (mdac_core) scaled by the thesis' stage scaling: the unit capacitor keeps its
* 7:3 split with its area times scale, and every device width goes with scale at the same length,
* so the current density that vbn and vbp set and the gm/C of the loop stay those of stage 1.
* Quarter-scale devices take two fingers where stage 1 has six, the nearest even count.
* The PMOS islands sample their own level vbpk (the stage's common-mode servo) on both bias
* ports, the NMOS islands sample vbn.
.subckt scaled_core vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten
+ vbn vbpk vcm ginp ginn gbnp gbnn gbpp gbpn grstp grstn trkb vdd vss scale=0.25
.param unit={5.6u*sqrt(scale)}
.param fingers={scale > 0.3 ? 3 : 2}
.param ncomp={2.3u*sqrt(scale)}

* INPUT SWITCHES
xinputp vinp ginp platep vss sg13_lv_nmos w={18u*scale} l=0.13u ng={fingers}   ; bootstrapped, stage 1's 18 um times scale
xinputn vinn ginn platen vss sg13_lv_nmos w={18u*scale} l=0.13u ng={fingers}

* SIDE P ARRAY
xcsnp1 ngatep platep cap_cmim w={unit} l={unit}   ; Cs/2, 7 units: 12 fF each at 1/4, 24 fF at 1/2
xcsnp2 ngatep platep cap_cmim w={unit} l={unit}
xcsnp3 ngatep platep cap_cmim w={unit} l={unit}
xcsnp4 ngatep platep cap_cmim w={unit} l={unit}
xcsnp5 ngatep platep cap_cmim w={unit} l={unit}
xcsnp6 ngatep platep cap_cmim w={unit} l={unit}
xcsnp7 ngatep platep cap_cmim w={unit} l={unit}
xcspp1 pgatep platep cap_cmim w={unit} l={unit}
xcspp2 pgatep platep cap_cmim w={unit} l={unit}
xcspp3 pgatep platep cap_cmim w={unit} l={unit}
xcspp4 pgatep platep cap_cmim w={unit} l={unit}
xcspp5 pgatep platep cap_cmim w={unit} l={unit}
xcspp6 pgatep platep cap_cmim w={unit} l={unit}
xcspp7 pgatep platep cap_cmim w={unit} l={unit}
xcfnp1 ngatep voutp cap_cmim w={unit} l={unit}   ; Cf/2, 3 units
xcfnp2 ngatep voutp cap_cmim w={unit} l={unit}
xcfnp3 ngatep voutp cap_cmim w={unit} l={unit}
xcfpp1 pgatep voutp cap_cmim w={unit} l={unit}
xcfpp2 pgatep voutp cap_cmim w={unit} l={unit}
xcfpp3 pgatep voutp cap_cmim w={unit} l={unit}

* SIDE N ARRAY
xcsnn1 ngaten platen cap_cmim w={unit} l={unit}
xcsnn2 ngaten platen cap_cmim w={unit} l={unit}
xcsnn3 ngaten platen cap_cmim w={unit} l={unit}
xcsnn4 ngaten platen cap_cmim w={unit} l={unit}
xcsnn5 ngaten platen cap_cmim w={unit} l={unit}
xcsnn6 ngaten platen cap_cmim w={unit} l={unit}
xcsnn7 ngaten platen cap_cmim w={unit} l={unit}
xcspn1 pgaten platen cap_cmim w={unit} l={unit}
xcspn2 pgaten platen cap_cmim w={unit} l={unit}
xcspn3 pgaten platen cap_cmim w={unit} l={unit}
xcspn4 pgaten platen cap_cmim w={unit} l={unit}
xcspn5 pgaten platen cap_cmim w={unit} l={unit}
xcspn6 pgaten platen cap_cmim w={unit} l={unit}
xcspn7 pgaten platen cap_cmim w={unit} l={unit}
xcfnn1 ngaten voutn cap_cmim w={unit} l={unit}
xcfnn2 ngaten voutn cap_cmim w={unit} l={unit}
xcfnn3 ngaten voutn cap_cmim w={unit} l={unit}
xcfpn1 pgaten voutn cap_cmim w={unit} l={unit}
xcfpn2 pgaten voutn cap_cmim w={unit} l={unit}
xcfpn3 pgaten voutn cap_cmim w={unit} l={unit}

* AMPLIFIERS
xampnp voutp ngatep vss vss sg13_lv_nmos w={24u*scale} l=0.3u ng={fingers}   ; classab_amp's length, so the replica sets stage 1's density
xampnn voutn ngaten vss vss sg13_lv_nmos w={24u*scale} l=0.3u ng={fingers}
xamppp voutp pgatep vdd vdd sg13_lv_pmos w={42u*scale} l=0.3u ng={fingers}   ; 1.75 times the NMOS, as in stage 1
xamppn voutn pgaten vdd vdd sg13_lv_pmos w={42u*scale} l=0.3u ng={fingers}

* GATE BIAS SWITCHES
* bootstrapped NMOS as in stage 1; R C of the island stays near 40 to 50 ps, since both scale
xbiasnp ngatep gbnp vbn vss sg13_lv_nmos w={24u*scale} l=0.13u ng={fingers}
xbiasnn ngaten gbnn vbn vss sg13_lv_nmos w={24u*scale} l=0.13u ng={fingers}
xbiaspp pgatep gbpp vbpk vss sg13_lv_nmos w={24u*scale} l=0.13u ng={fingers}
xbiaspn pgaten gbpn vbpk vss sg13_lv_nmos w={24u*scale} l=0.13u ng={fingers}

* INJECTION COMPENSATION
* Stage 1's 8 fF with its area times scale. What it leaves the servo takes out.
xcompensatenp ngatep trkb cap_cmim w={ncomp} l={ncomp}
xcompensatenn ngaten trkb cap_cmim w={ncomp} l={ncomp}
xcompensatepp pgatep trkb cap_cmim w={ncomp} l={ncomp}
xcompensatepn pgaten trkb cap_cmim w={ncomp} l={ncomp}

* OUTPUT RESET
xresetp voutp grstp vcm vss sg13_lv_nmos w={24u*scale} l=0.13u ng={fingers}   ; gamma gm R stays near 0.45, since R and 1/gm both scale
xresetn voutn grstn vcm vss sg13_lv_nmos w={24u*scale} l=0.13u ng={fingers}

* WIRE LOAD ESTIMATES
xwireplatep platep vss cparasitic c={25f*sqrt(scale)}   ; estimate from the drawn core's 25 fF, array edge times sqrt(scale)
xwireplaten platen vss cparasitic c={25f*sqrt(scale)}
xwirengatep ngatep vss cparasitic c={11f*sqrt(scale)}   ; estimate, as above
xwirengaten ngaten vss cparasitic c={11f*sqrt(scale)}
xwirepgatep pgatep vss cparasitic c={18f*sqrt(scale)}
xwirepgaten pgaten vss cparasitic c={18f*sqrt(scale)}
xwireoutp voutp vss cparasitic c={17f*sqrt(scale)}
xwireoutn voutn vss cparasitic c={17f*sqrt(scale)}

.ends scaled_core
