Krevan model: small-step settling and static transfer of the phi2 network after a phi1 reset
.include ../spice/mdac_core.spice
.include ../spice/classab_amp.spice
.include ../spice/switch_boost.spice
.include ../spice/subdac.spice
.include ../benches/nextload.spice

* Conversion 0 starts the boosters. Conversion 1 samples 20 mV and amplifies it with decision 0
* through a 15 ns phi2: the settling time constant comes from the differential output's approach
* to its final value. Conversion 2 samples 250 mV and holds decision +1 through a 125 ns phi2, in
* which the references are swept apart and back, so the plates move slowly over the residue
* range: the static transfer.

vdd vdd 0 {vdd}

* REFERENCES
* vrefp - vrefn = 0.25 + sweep, so the ideal residue of conversion 2 is -G sweep
vcmsource cmsource 0 {vdd/2}
rcm cmsource vcm 10
vsweep sweep 0 pwl(0 0 48.5n 0 78.5n 0.3 138.5n -0.3 168.5n 0)
brefp refpsource 0 v = {vdd/2} + 0.125 + v(sweep)/2
brefn refnsource 0 v = {vdd/2} - 0.125 - v(sweep)/2
rrefp refpsource vrefp 10
rrefn refnsource vrefn 10

* GATE BIAS
* Diode-connected copies of the amplifier carrying its 345 uA
xbiasn vbnraw vdd vbnraw vdd 0 classab_amp
ibiasn vdd vbnraw 345u
xbiasp 0 vbpraw vbpraw vdd 0 classab_amp
ibiasp vbpraw 0 345u
rbn vbnraw vbn 100
rbp vbpraw vbp 100
cbn vbn 0 10p
cbp vbp 0 10p

* CLOCKS
* 50 ps edges and 50 ohm drivers, 50% points at the stage's times within each conversion.
* phi1 and phi1e start high, so the islands and outputs have a DC path at the operating point.
.param hi={vdd}
vphi1 phi1s 0 pwl(0 {hi} 6.225n {hi} 6.275n 0 12.725n 0 12.775n {hi} 18.725n {hi} 18.775n 0
+ 37.725n 0 37.775n {hi} 43.725n {hi} 43.775n 0)
rphi1 phi1s p1 50
vphi1b phi1bs 0 pwl(0 0 6.225n 0 6.275n {hi} 12.725n {hi} 12.775n 0 18.725n 0 18.775n {hi}
+ 37.725n {hi} 37.775n 0 43.725n 0 43.775n {hi})
rphi1b phi1bs p1b 50
vphi1e phi1es 0 pwl(0 {hi} 5.975n {hi} 6.025n 0 12.725n 0 12.775n {hi} 18.475n {hi} 18.525n 0
+ 37.725n 0 37.775n {hi} 43.475n {hi} 43.525n 0)
rphi1e phi1es p1e 50
vphi1eb phi1ebs 0 pwl(0 0 5.975n 0 6.025n {hi} 12.725n {hi} 12.775n 0 18.475n 0 18.525n {hi}
+ 37.725n {hi} 37.775n 0 43.475n 0 43.525n {hi})
rphi1eb phi1ebs p1eb 50
vphi2 phi2s 0 pwl(0 0 19.475n 0 19.525n {hi} 34.475n {hi} 34.525n 0 44.475n 0 44.525n {hi})
rphi2 phi2s p2 50
vphi2b phi2bs 0 pwl(0 {hi} 19.475n {hi} 19.525n 0 34.475n 0 34.525n {hi} 44.475n {hi} 44.525n 0)
rphi2b phi2bs p2b 50

* DECISIONS
* 0 for conversion 1, +1 for conversion 2, changed while phi2 is low
vdhi dhi 0 pwl(0 0 35.5n 0 35.55n {hi})
vdhib dhib 0 pwl(0 {hi} 35.5n {hi} 35.55n 0)
vdlo dlo 0 {hi}

* INPUT
* 50 ohm a side; the operating point is taken at zero input
vdiff vdiff 0 pwl(0 0 1n 0.02 35.5n 0.02 35.55n 0.25)
einp inps vcmin vdiff 0 0.5
einn inns vcmin vdiff 0 -0.5
vcmin vcmin 0 {vdd/2}
rinp inps vinp 50
rinn inns vinn 50

* STAGE WITHOUT ITS SUB-ADC
xboost vinp vinn vcm ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1 p1b p1e p1eb vdd 0 switch_boost
xcore vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten vbn vbn vbp vbp vcm
+ ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1b vdd 0 mdac_core
xdac dhi dhib dlo 0 p2 0 vrefp vcm vrefn platep platen vdd 0 subdac

* NEXT-STAGE LOAD
* held at vcm in phi1, connected in phi2
xload voutp voutn vcm vcm vcm p1 p1b p2 p2b 0 vdd 0 nextload

.control
set num_threads=1
save v(voutp) v(voutn) v(sweep) v(platep) v(platen)
tran 10p 170n 0 200p
let vout = v(voutp) - v(voutn)
let plate = v(platep) - v(platen)
let sweep = v(sweep)
set wr_singlescale
set wr_vecnames
wrdata settling.txt vout plate sweep
.endc
.end
