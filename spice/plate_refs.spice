* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0

* Comparator references that ride on the plates' common mode. While the plates are reset to vcm,
* refp and refn are set to vrefp and vrefn; then they float, each on equal capacitors to both
* plates, so they follow the plates' common mode and keep the 250 mV between them. The
* comparator's input and reference pairs then sit at one common mode, and its trip keeps the
* pairs' width ratio for any input common mode of the stage.
.subckt plate_refs platep platen vrefp vrefn refp refn prst prstb clkc vdd vss

* LEVEL SHIFT
xpp refp platep cap_cmim w=3.6u l=3.6u   ; 20 fF: 40 fF a node against about 10 fF of gates and wire, so 0.8 of the common mode
xpn refp platen cap_cmim w=3.6u l=3.6u
xnp refn platep cap_cmim w=3.6u l=3.6u
xnn refn platen cap_cmim w=3.6u l=3.6u

* RESET
xsetp vrefp refp prst prstb vdd vss tgate wn=1u wp=2u ngn=1 ngp=1   ; settles 50 fF within the 0.75 ns plate reset
xsetn vrefn refn prst prstb vdd vss tgate wn=1u wp=2u ngn=1 ngp=1

* KICK COMPENSATION
* When the comparators start to evaluate, their reference pairs draw charge from these nodes as
* their input pairs do from the plates, but onto a fifth of the capacitance: the references fell
* twice as far as the plates (170 against 85 mV) and the thresholds closed in. The clock's rising
* edge puts back the difference, so both move alike.
xkickp refp clkc cap_cmim w=1.55u l=1.55u   ; 3.6 fF
xkickn refn clkc cap_cmim w=1.55u l=1.55u

* WIRE LOAD ESTIMATES
xwirep refp vss cparasitic c=3f   ; estimate
xwiren refn vss cparasitic c=3f   ; estimate

.ends plate_refs
