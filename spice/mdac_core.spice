* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0
.include tgate.spice
.include classab_amp.spice
.include capsplit.spice

* Every switch gate (driven by switch_boost), every gate island and each gate-bias switch's own
* bias terminal is a port: krevan_stage joins bnp and bnn to vbn and bpp and bpn to vbp, and a
* small-signal bench can hold the switches at their boosted level and sense each island's charge.
.subckt mdac_core vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten
+ bnp bnn bpp bpn vcm ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1b vdd vss

* INPUT SWITCHES
xinputp vinp platep ginp vss inputdevice
xinputn vinn platen ginn vss inputdevice

* CAPACITOR ARRAY
xarray platep ngatep pgatep voutp platen ngaten pgaten voutn vss capsplit

* AMPLIFIERS
xampp ngatep pgatep voutp vdd vss classab_amp
xampn ngaten pgaten voutn vdd vss classab_amp

* GATE BIAS SWITCHES
xbiasnp bnp ngatep gbnp vss biasdevice
xbiasnn bnn ngaten gbnn vss biasdevice
xbiaspp bpp pgatep gbpp vss biasdevice
xbiaspn bpn pgaten gbpn vss biasdevice

* INJECTION COMPENSATION
* The bias switches release their channel charge onto each island when they open (about 10 fC at
* 16 um, in proportion to width), which would lift the output common mode by 0.1 V in phi2 and
* compress the residue at full swing. Each island takes back a fixed charge from p1b rising at
* the end of phi1, when the islands already float. With the 24 um switches and the larger islands
* the 8 fF still holds the common mode, so it is kept.
xcompensatenp ngatep p1b cap_cmim w=2.3u l=2.3u   ; 8 fF: phi2 output common mode about 10 mV below vcm at tt
xcompensatenn ngaten p1b cap_cmim w=2.3u l=2.3u
xcompensatepp pgatep p1b cap_cmim w=2.3u l=2.3u
xcompensatepn pgaten p1b cap_cmim w=2.3u l=2.3u

* OUTPUT RESET
xresetp vcm voutp grstp vss resetdevice
xresetn vcm voutn grstn vss resetdevice

.ends mdac_core
