.include clkgen.spice
.include bias_replica.spice
.include mdac_core.spice
.include switch_boost.spice
.include strongarm.spice
.include subdac.spice

* vbn and vbp are ports so that the replica serves the converter's other stages
.subckt krevan_stage vinp vinn voutp voutn dhi dlo vrefp vrefn vcm ibias vbn vbp phi1 phi1e phi2 vdd vss

* CLOCKS AND BIAS
xclock phi1 phi1e phi2 p1 p1b p1e p1eb p2 clkc vdd vss clkgen
xbias ibias vcm vbn vbp vdd vss bias_replica

* MDAC
xboost vinp vinn vcm ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1 p1b p1e p1eb vdd vss switch_boost
xmdac vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten vbn vbn vbp vbp vcm
+ ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1b vdd vss mdac_core
xwireplatep platep vss cparasitic c=15f   ; estimate, plate route from the core to the comparators and the sub-DAC
xwireplaten platen vss cparasitic c=15f   ; estimate

* SUB-ADC
* the comparators read the Cs input plates, so the input TG delay is common to both paths
xhigh platep platen vrefp vrefn clkc dhi dhib seth rsth vdd vss strongarm
xlow platep platen vrefn vrefp clkc dlo dlob setl rstl vdd vss strongarm

* SUB-DAC
* stage 1's plates follow the converter's input, so they take no reset
xdac seth rsth setl rstl p2 vss vrefp vcm vrefn platep platen vdd vss subdac

.ends krevan_stage
