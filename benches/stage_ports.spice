* SUPPLY, REFERENCES, BIAS
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 10
vrefpsrc vrefps 0 {vdd/2+0.125}
rrefp vrefps vrefp 10
vrefnsrc vrefns 0 {vdd/2-0.125}
rrefn vrefns vrefn 10
ibias vdd ibias 10u

* CLOCKS (50 ps edges, 50 ohm drivers, 50% points at the plan's times)
* phi1 and phi1e start high so that the gate islands have a DC path at the operating point
vphi1 phi1s 0 pulse({vdd} 0 6.225n 50p 50p 6.45n 12.5n)
rphi1 phi1s phi1 50
vphi1e phi1es 0 pulse({vdd} 0 5.975n 50p 50p 6.70n 12.5n)
rphi1e phi1es phi1e 50
vphi2 phi2s 0 pulse(0 {vdd} 6.975n 50p 50p 4.95n 12.5n)
rphi2 phi2s phi2 50

* INPUT (differential source vdiff from the deck, 50 ohm a side, common mode offset incm)
.param incm=0
einp inps vcm_in vdiff 0 0.5
einn inns vcm_in vdiff 0 -0.5
vcmin vcm_in 0 {vdd/2 + incm}
rinp inps vinp 50
rinn inns vinn 50

* STAGE
xdut vinp vinn voutp voutn dhi dlo vrefp vrefn vcm ibias vbn vbp phi1 phi1e phi2 vdd 0 krevan_stage
cdhi dhi 0 5f
cdlo dlo 0 5f

* NEXT-STAGE LOAD
* held in phi1 at the next stage's sub-DAC level for its decision d2 (a deck source, -1, 0 or +1),
* its plates reset to vcm between phi1 and phi2; on its own supply, so that the stage's power
* leaves it out
vddload vddload 0 {vdd}
bholdp holdps 0 v = v(vcms) + 0.125*v(d2)
bholdn holdns 0 v = v(vcms) - 0.125*v(d2)
rholdp holdps holdp 10
rholdn holdns holdn 10
vlp1 lp1 0 pulse({vdd} 0 6.225n 50p 50p 6.45n 12.5n)
vlp1b lp1b 0 pulse(0 {vdd} 6.225n 50p 50p 6.45n 12.5n)
vlp2 lp2 0 pulse(0 {vdd} 6.975n 50p 50p 4.95n 12.5n)
vlp2b lp2b 0 pulse({vdd} 0 6.975n 50p 50p 4.95n 12.5n)
vlreset lreset 0 pulse(0 {vdd} 6.325n 50p 50p 0.55n 12.5n)
xload voutp voutn holdp holdn vcm lp1 lp1b lp2 lp2b lreset vddload 0 nextload
