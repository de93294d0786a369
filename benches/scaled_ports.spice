* SUPPLY, REFERENCES, BIAS
* The stage under test has its own supply branch, so its current is read apart from the rest
vdd vdd 0 {vdd}
vdut vdd vdddut 0
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 10
vrefpsrc vrefps 0 {vdd/2+0.125}
rrefp vrefps vrefp 10
vrefnsrc vrefns 0 {vdd/2-0.125}
rrefn vrefns vrefn 10

* CLOCKS (50 ps edges, 50 ohm drivers, 50% points at the plan's times)
* Every clock starts high for 0.1 ns, so that all gate islands of both stage kinds have a DC
* path at the operating point; conversion 0 is a warm-up and is not read.
vphi1 phi1s 0 pulse({vdd} 0 6.225n 50p 50p 6.45n 12.5n)
rphi1 phi1s phi1 50
vphi1e phi1es 0 pulse({vdd} 0 5.975n 50p 50p 6.70n 12.5n)
rphi1e phi1es phi1e 50
vphi2 phi2s 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 6.975n 0 7.025n {vdd} 11.975n {vdd} 12.025n 0 12.65n 0) r=0.15n
rphi2 phi2s phi2 50
vphi2e phi2es 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 6.975n 0 7.025n {vdd} 11.875n {vdd} 11.925n 0 12.65n 0) r=0.15n
rphi2e phi2es phi2e 50
