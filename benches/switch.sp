Krevan switch: input switch tracking distortion at -1 dBFS near 39 MHz
.include ../spice/mdac_core.spice
.include ../spice/switch_boost.spice

vdd vdd 0 {vdd}

* SOURCE
* 11 cycles in 24 samples at 80 MS/s: 36.67 MHz, 0.4456 V differential peak (-1 dBFS of 1 Vpp),
* 50 ohm differential. The record is 24 samples, since the clocked boosters cost a second a period.
vsourcep sourcep 0 sin({vdd/2} 0.2228 {80meg*11/24} 0 0 0)
vsourcen sourcen 0 sin({vdd/2} -0.2228 {80meg*11/24} 0 0 0)
rsourcep sourcep vinp 25
rsourcen sourcen vinn 25

* REFERENCES AND BIAS
vcmsource cmsource 0 {vdd/2}
rcm cmsource vcm 10
xbiasn vbnraw vdd vbnraw vdd 0 classab_amp
ibiasn vdd vbnraw 345u
xbiasp 0 vbpraw vbpraw vdd 0 classab_amp
ibiasp vbpraw 0 345u
rbn vbnraw vbn 100
rbp vbpraw vbp 100
cbn vbn 0 10p
cbp vbp 0 10p

* CLOCKS
* The bootstrapped switches need their clock, so the sampling phase runs as in the stage (50 ps
* edges, 50 ohm drivers); the post script takes the plates at the sampling instants (phi1e falling,
* 6.00 ns into each 12.5 ns period), where the gate islands freeze the plate voltage.
* The clocks start high, as in the stage benches: with the gate-bias and reset switches off at
* time zero the islands and outputs have no DC path, and the operating point fell back to a
* transient one.
vphi1 phi1s 0 pulse({vdd} 0 6.225n 50p 50p 6.45n 12.5n)
rphi1 phi1s p1 50
vphi1b phi1bs 0 pulse(0 {vdd} 6.225n 50p 50p 6.45n 12.5n)
rphi1b phi1bs p1b 50
vphi1e phi1es 0 pulse({vdd} 0 5.975n 50p 50p 6.70n 12.5n)
rphi1e phi1es p1e 50
vphi1eb phi1ebs 0 pulse(0 {vdd} 5.975n 50p 50p 6.70n 12.5n)
rphi1eb phi1ebs p1eb 50
xboost vinp vinn vcm ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1 p1b p1e p1eb vdd 0 switch_boost
xdut vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten vbn vbn vbp vbp vcm
+ ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1b vdd 0 mdac_core

* PLAIN TRANSMISSION GATE FOR COMPARISON
* A second core samples through a plain TG of the bootstrapped switch's on-resistance at
* mid-scale (about 50 ohm: 5.1 kOhm um of TG at 0.6 V at tt, so 100 um NMOS and 200 um PMOS), its
* own input switches held off. Its HD3 shows why the stage samples through bootstrapped NMOS.
rtgsourcep sourcep tginp 25
rtgsourcen sourcen tginn 25
xboosttg tginp tginn vcm tgoffp tgoffn tgbnp tgbnn tgbpp tgbpn tgrstp tgrstn p1 p1b p1e p1eb vdd 0 switch_boost
xtgp tginp tgplatep p1 p1b vdd 0 tgate wn=100u wp=200u ngn=20 ngp=40
xtgn tginn tgplaten p1 p1b vdd 0 tgate wn=100u wp=200u ngn=20 ngp=40
xduttg tginp tginn tgplatep tgplaten tgoutp tgoutn tgngatep tgngaten tgpgatep tgpgaten vbn vbn vbp vbp vcm
+ 0 0 tgbnp tgbnn tgbpp tgbpn tgrstp tgrstn p1b vdd 0 mdac_core

.control
set num_threads=1
save v(platep) v(platen) v(tgplatep) v(tgplaten)
tran 25p 312.5n 0 200p
set wr_singlescale
set wr_vecnames
wrdata switch.txt v(platep) v(platen) v(tgplatep) v(tgplaten)
.endc
.end
