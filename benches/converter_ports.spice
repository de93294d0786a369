* SUPPLY, REFERENCES, BIAS
vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 10
vrefpsrc vrefps 0 {vdd/2+0.125}
rrefp vrefps vrefp 10
vrefnsrc vrefns 0 {vdd/2-0.125}
rrefn vrefns vrefn 10
ibias vdd ibias 10u

* CLOCKS (50 ps edges, 50 ohm drivers, 50% points at the converter's times)
* phi1 and phi1e start high, and phi2 and phi2e start high and fall at 25 ps, so that the operating
* point has the islands and outputs of odd and even stages held and every plate reset latch cleared.
* With phi2e high alone, the even stages' plate reset tied the previous stage's output to vcm
* through their open input switches, and the operating point failed. The even stages' first sample
* is a warm-up.
vphi1 phi1s 0 pulse({vdd} 0 6.225n 50p 50p 6.45n 12.5n)
rphi1 phi1s phi1 50
vphi1e phi1es 0 pulse({vdd} 0 5.975n 50p 50p 6.70n 12.5n)
rphi1e phi1es phi1e 50
vphi2 phi2s phi2p pulse(0 {vdd} 6.975n 50p 50p 4.95n 12.5n)
vphi2init phi2p 0 pwl(0 {vdd} 50p 0)
rphi2 phi2s phi2 50
vphi2e phi2es phi2ep pulse(0 {vdd} 6.975n 50p 50p 4.85n 12.5n)
vphi2einit phi2ep 0 pwl(0 {vdd} 50p 0)
rphi2e phi2es phi2e 50

* INPUT (differential source vdiff from the deck, 50 ohm a side, common mode offset incm)
.param incm=0
einp inps vcm_in vdiff 0 0.5
einn inns vcm_in vdiff 0 -0.5
vcmin vcm_in 0 {vdd/2 + incm}
rinp inps vinp 50
rinn inns vinn 50
