* mdac_core's switches with their boosters, for the benches that rebuild the phi2 network from
* the core's parts
.include ../spice/tgate.spice
.include ../spice/switch_boost.spice

.subckt inputswitch a b en enb vdd vss
xbooster a gate en enb vdd vss inputbooster
xdevice a b gate vss inputdevice
.ends inputswitch

.subckt biasswitch a b ref en enb vdd vss
xbooster ref gate en enb vdd vss biasbooster
xdevice a b gate vss biasdevice
.ends biasswitch

.subckt resetswitch a b en enb vdd vss
xbooster a gate en enb vdd vss resetbooster
xdevice a b gate vss resetdevice
.ends resetswitch
