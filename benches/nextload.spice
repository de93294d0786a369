* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0
.include ../spice/tgate.spice
.include ../spice/switch_boost.spice

.subckt nextload voutp voutn holdp holdn p1 p1b p2 p2b vdd vss

* LOAD SWITCHES
xconnectboostp voutp connectgatep p2 p2b vdd vss inputbooster
xconnectboostn voutn connectgaten p2 p2b vdd vss inputbooster
xconnectp voutp loadp connectgatep vss loadswitch
xconnectn voutn loadn connectgaten vss loadswitch

* HOLD SWITCHES
* In phi1 the load rests at the next stage's previous DAC level, not at vcm
xholdp holdp loadp p1 p1b vdd vss tgate wn=8u wp=16u ngn=2 ngp=4   ; settles 670 fF well within phi1
xholdn holdn loadn p1 p1b vdd vss tgate wn=8u wp=16u ngn=2 ngp=4

* NEXT STAGE CS
xcsp loadp vss nextcs
xcsn loadn vss nextcs
.ends nextload

* The next stage's own bootstrapped input switch. The loops and noise benches take it from here.
.subckt loadswitch a b gate vss
xdevice a b gate vss inputdevice
.ends loadswitch

* Cs of a copy of this stage, 14 units. Its gate nodes are held in this phase, so the far plates
* are an AC ground.
.subckt nextcs load vss
xunit1 vss load cap_cmim w=5.6u l=5.6u
xunit2 vss load cap_cmim w=5.6u l=5.6u
xunit3 vss load cap_cmim w=5.6u l=5.6u
xunit4 vss load cap_cmim w=5.6u l=5.6u
xunit5 vss load cap_cmim w=5.6u l=5.6u
xunit6 vss load cap_cmim w=5.6u l=5.6u
xunit7 vss load cap_cmim w=5.6u l=5.6u
xunit8 vss load cap_cmim w=5.6u l=5.6u
xunit9 vss load cap_cmim w=5.6u l=5.6u
xunit10 vss load cap_cmim w=5.6u l=5.6u
xunit11 vss load cap_cmim w=5.6u l=5.6u
xunit12 vss load cap_cmim w=5.6u l=5.6u
xunit13 vss load cap_cmim w=5.6u l=5.6u
xunit14 vss load cap_cmim w=5.6u l=5.6u
xwireload load vss cparasitic c=8f   ; estimate
.ends nextcs
