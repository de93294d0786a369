* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0
.include tgate.spice
.include switch_boost.spice
.include classab_amp.spice

* One side of the capacitor-level-shifted class-AB MDAC, as in "A Low-Power Class-AB Residue
* Amplifier for a 12bit 500MS/sec Pipeline ADC with Digital Calibration", section 4.1.1 and
* figures 4.1 and 4.2, here as a charge amplifier. Cs and Cf share one summing node, which
* drives both gates through level-shift capacitors. In phi1 the summing node goes to vcm and
* the gates to vbn and vbp, which charges the level shifters to the gate bias.
* The level shifters equal Cs (14 units each), the choice that section makes when it compares
* the two amplifiers (level shifters, Cs and Cf all equal). Larger ones would shrink their own
* kT/C terms but add parasitics and area. Cs and Cf totals are those of the split array.
* amp is the inverter output, out the feedback and load node; baseline_ls ties them.
.subckt baseline_side vin plate amp out vbn vbp vcm ginput gbias grst vdd vss

* INPUT SWITCH
xinput vin plate ginput vss inputdevice   ; as in mdac_core

* SAMPLING CAPACITOR CS, 14 units
xcs1 sum plate cap_cmim w=5.6u l=5.6u
xcs2 sum plate cap_cmim w=5.6u l=5.6u
xcs3 sum plate cap_cmim w=5.6u l=5.6u
xcs4 sum plate cap_cmim w=5.6u l=5.6u
xcs5 sum plate cap_cmim w=5.6u l=5.6u
xcs6 sum plate cap_cmim w=5.6u l=5.6u
xcs7 sum plate cap_cmim w=5.6u l=5.6u
xcs8 sum plate cap_cmim w=5.6u l=5.6u
xcs9 sum plate cap_cmim w=5.6u l=5.6u
xcs10 sum plate cap_cmim w=5.6u l=5.6u
xcs11 sum plate cap_cmim w=5.6u l=5.6u
xcs12 sum plate cap_cmim w=5.6u l=5.6u
xcs13 sum plate cap_cmim w=5.6u l=5.6u
xcs14 sum plate cap_cmim w=5.6u l=5.6u

* FEEDBACK CAPACITOR CF, 6 units
xcf1 sum out cap_cmim w=5.6u l=5.6u
xcf2 sum out cap_cmim w=5.6u l=5.6u
xcf3 sum out cap_cmim w=5.6u l=5.6u
xcf4 sum out cap_cmim w=5.6u l=5.6u
xcf5 sum out cap_cmim w=5.6u l=5.6u
xcf6 sum out cap_cmim w=5.6u l=5.6u

* LEVEL SHIFTER TO THE NMOS GATE, 14 units, bottom plates on the summing node
xlsn1 ngate sum cap_cmim w=5.6u l=5.6u
xlsn2 ngate sum cap_cmim w=5.6u l=5.6u
xlsn3 ngate sum cap_cmim w=5.6u l=5.6u
xlsn4 ngate sum cap_cmim w=5.6u l=5.6u
xlsn5 ngate sum cap_cmim w=5.6u l=5.6u
xlsn6 ngate sum cap_cmim w=5.6u l=5.6u
xlsn7 ngate sum cap_cmim w=5.6u l=5.6u
xlsn8 ngate sum cap_cmim w=5.6u l=5.6u
xlsn9 ngate sum cap_cmim w=5.6u l=5.6u
xlsn10 ngate sum cap_cmim w=5.6u l=5.6u
xlsn11 ngate sum cap_cmim w=5.6u l=5.6u
xlsn12 ngate sum cap_cmim w=5.6u l=5.6u
xlsn13 ngate sum cap_cmim w=5.6u l=5.6u
xlsn14 ngate sum cap_cmim w=5.6u l=5.6u

* LEVEL SHIFTER TO THE PMOS GATE, 14 units
xlsp1 pgate sum cap_cmim w=5.6u l=5.6u
xlsp2 pgate sum cap_cmim w=5.6u l=5.6u
xlsp3 pgate sum cap_cmim w=5.6u l=5.6u
xlsp4 pgate sum cap_cmim w=5.6u l=5.6u
xlsp5 pgate sum cap_cmim w=5.6u l=5.6u
xlsp6 pgate sum cap_cmim w=5.6u l=5.6u
xlsp7 pgate sum cap_cmim w=5.6u l=5.6u
xlsp8 pgate sum cap_cmim w=5.6u l=5.6u
xlsp9 pgate sum cap_cmim w=5.6u l=5.6u
xlsp10 pgate sum cap_cmim w=5.6u l=5.6u
xlsp11 pgate sum cap_cmim w=5.6u l=5.6u
xlsp12 pgate sum cap_cmim w=5.6u l=5.6u
xlsp13 pgate sum cap_cmim w=5.6u l=5.6u
xlsp14 pgate sum cap_cmim w=5.6u l=5.6u

* AMPLIFIER
xamp ngate pgate amp vdd vss classab_amp

* PHI1 SWITCHES
* The same bootstrapped devices as mdac_core, so that the loop-gain comparison sees the amplifiers
* alone. The summing node sits at vcm, the gate-bias switches' own reference.
xbiasn vbn ngate gbias vss biasdevice
xbiasp vbp pgate gbias vss biasdevice
xsum vcm sum gbias vss biasdevice
xreset vcm out grst vss resetdevice

* WIRE LOAD ESTIMATES
xwireplate plate vss cparasitic c=8f   ; estimate, as in mdac_core
xwiresum sum vss cparasitic c=8f       ; estimate, summing node route to 48 units
xwirengate ngate vss cparasitic c=3f   ; estimate, as in mdac_core
xwirepgate pgate vss cparasitic c=3f   ; estimate
xwireout out vss cparasitic c=8f       ; estimate
.ends baseline_side

.subckt baseline_ls vinp vinn platep platen voutp voutn vbn vbp vcm p1 p1b p1e p1eb vdd vss
xsidep vinp platep voutp voutp vbn vbp vcm ginputp gbiasp grstp vdd vss baseline_side
xsiden vinn platen voutn voutn vbn vbp vcm ginputn gbiasn grstn vdd vss baseline_side

* BOOSTERS
* one a switch gate, as in switch_boost; each gate-bias booster drives three switches here
xboostinputp vinp ginputp p1 p1b vdd vss inputbooster
xboostinputn vinn ginputn p1 p1b vdd vss inputbooster
xboostbiasp vcm gbiasp p1e p1eb vdd vss biasbooster
xboostbiasn vcm gbiasn p1e p1eb vdd vss biasbooster
xboostresetp vcm grstp p1 p1b vdd vss resetbooster
xboostresetn vcm grstn p1 p1b vdd vss resetbooster
.ends baseline_ls
