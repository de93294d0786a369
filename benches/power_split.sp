Krevan supply power by block: the power deck with one ammeter in each block's supply
.include ../spice/clkgen.spice
.include ../spice/bias_replica.spice
.include ../spice/mdac_core.spice
.include ../spice/switch_boost.spice
.include ../spice/strongarm.spice
.include ../spice/subdac.spice
.include nextload.spice
.include stage_ports.spice

* STAGE WITH AMMETERS
* the top level of spice/krevan_stage.spice, each block on its own zero-volt branch of vdd
.subckt krevan_stage vinp vinn voutp voutn dhi dlo vrefp vrefn vcm ibias vbn vbp phi1 phi1e phi2 vdd vss
vclock vdd vddclock 0
vbias vdd vddbias 0
vboost vdd vddboost 0
vmdac vdd vddmdac 0
vcomparators vdd vddcomparators 0
vdac vdd vdddac 0
xclock phi1 phi1e phi2 p1 p1b p1e p1eb p2 clkc vddclock vss clkgen
xbias ibias vcm vbn vbp vddbias vss bias_replica
xboost vinp vinn vcm ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1 p1b p1e p1eb vddboost vss switch_boost
xmdac vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten vbn vbn vbp vbp vcm
+ ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1b vddmdac vss mdac_core
xhigh platep platen vrefp vrefn clkc dhi dhib seth rsth vddcomparators vss strongarm
xlow platep platen vrefn vrefp clkc dlo dlob setl rstl vddcomparators vss strongarm
xwireplatep platep vss cparasitic c=15f
xwireplaten platen vss cparasitic c=15f
xdac seth rsth setl rstl p2 vss vrefp vcm vrefn platep platen vdddac vss subdac
.ends krevan_stage

* INPUT AND NEXT-STAGE DECISIONS AS IN THE POWER DECK
vdiff vdiff 0 sin(0 0.4456 38.75meg 0 0 0)
vd2 d2 0 0

.control
set num_threads=1
save vdd vdd#branch v.xdut.vclock#branch v.xdut.vbias#branch v.xdut.vboost#branch v.xdut.vmdac#branch
+ v.xdut.vcomparators#branch v.xdut.vdac#branch vibias#branch
tran 100p 212.5n
meas tran supply_volts avg v(vdd) from=12.5n to=212.5n
meas tran total avg i(vdd) from=12.5n to=212.5n
meas tran clock avg i(v.xdut.vclock) from=12.5n to=212.5n
meas tran bias avg i(v.xdut.vbias) from=12.5n to=212.5n
meas tran boost avg i(v.xdut.vboost) from=12.5n to=212.5n
meas tran mdac avg i(v.xdut.vmdac) from=12.5n to=212.5n
meas tran comparators avg i(v.xdut.vcomparators) from=12.5n to=212.5n
meas tran dac avg i(v.xdut.vdac) from=12.5n to=212.5n
let p_total_uw = -total * supply_volts * 1e6
let p_clkgen_uw = clock * supply_volts * 1e6
let p_bias_replica_uw = bias * supply_volts * 1e6
let p_switch_boost_uw = boost * supply_volts * 1e6
let p_mdac_core_uw = mdac * supply_volts * 1e6
let p_strongarm_uw = comparators * supply_volts * 1e6
let p_subdac_uw = dac * supply_volts * 1e6
let p_rest_uw = p_total_uw - p_clkgen_uw - p_bias_replica_uw - p_switch_boost_uw - p_mdac_core_uw - p_strongarm_uw - p_subdac_uw
echo "p_total_uw = $&p_total_uw"
echo "p_mdac_core_uw = $&p_mdac_core_uw"
echo "p_switch_boost_uw = $&p_switch_boost_uw"
echo "p_strongarm_uw = $&p_strongarm_uw"
echo "p_subdac_uw = $&p_subdac_uw"
echo "p_bias_replica_uw = $&p_bias_replica_uw"
echo "p_clkgen_uw = $&p_clkgen_uw"
echo "p_bench_uw = $&p_rest_uw"
.endc
.end
