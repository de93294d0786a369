* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0
.include ../spice/tgate.spice
.include ../spice/switch_boost.spice
.include ../spice/subdac.spice
.include ../spice/strongarm.spice

* A copy of the next stage's whole input side, so that the stage drives what a converter stage
* presents: the bootstrapped input switch, Cs, the sub-DAC's reference switches and two comparator
* inputs on each plate. The copy tracks in p2, holds the next stage's sub-DAC level in p1 and
* resets its plates to vcm in between (reset), as every converter stage from 2 on does.
.subckt nextload voutp voutn holdp holdn vcm p1 p1b p2 p2b reset vdd vss

* INPUT SWITCHES
xconnectboostp voutp connectgatep p2 p2b vdd vss inputbooster
xconnectboostn voutn connectgaten p2 p2b vdd vss inputbooster
xconnectp voutp loadp connectgatep vss loadswitch
xconnectn voutn loadn connectgaten vss loadswitch

* PLATES
xinput loadp loadn holdp vcm holdn p1 reset vdd vss nextinput
.ends nextload

* The next stage's own bootstrapped input switch. The loops and noise benches take it from here.
.subckt loadswitch a b gate vss
xdevice a b gate vss inputdevice
.ends loadswitch

* Both plates of the next stage behind its input switch. In amp the sub-DAC holds loadp on refp
* and loadn on refn (the bench sets the held level through refp and refn); reset ties both plates
* to vcm. With amp and reset low every reference switch is off and both comparators sit in reset,
* as in the next stage's tracking phase. The comparators are clocked by amp, after the driving
* stage's residue has been taken, and their decisions are not used.
.subckt nextinput loadp loadn refp vcm refn amp reset vdd vss
xcsp loadp vss nextcs
xcsn loadn vss nextcs
xdac vdd vss vss vss amp reset refp vcm refn loadp loadn vdd vss subdac
xhigh loadp loadn refp refn amp highp highn highset highrst vdd vss strongarm
xlow loadp loadn refn refp amp lowp lown lowset lowrst vdd vss strongarm
xwirep loadp vss cparasitic c=10f   ; estimate, plate route to the comparators and the sub-DAC
xwiren loadn vss cparasitic c=10f   ; estimate
.ends nextinput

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
.ends nextcs
