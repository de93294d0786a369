Krevan noise: input-referred noise estimate from kT/C plus .noise, phi1 sampled charge and phi2
.include ../spice/mdac_core.spice
.include ../spice/classab_amp.spice
.include ../spice/switch_boost.spice
.include ../spice/subdac.spice
.include nextload.spice

* The sampled noise of a clocked circuit is estimated here from two stationary .noise runs,
* since ngspice has no periodic noise analysis. Phi1: the charge that each gate island holds
* when its bias switch opens is the integral of the switch current, so the current at each
* gate-bias switch's own bias port is sensed and the post script integrates its density over
* omega squared. Phi2: the differential output noise of the closed loop, divided by the residue
* gain. Both networks are mdac_core itself, so that an extracted core takes its place.

* PHI1 NETWORK
* mdac_core in the sampling phase with its boosters on, and a 0 V sensor between the bias line
* and each gate-bias port. The switch gates are held through 1 GH inductors at the level that a
* transient of the same booster reaches (see the control block); the boost capacitors stay in
* circuit.
.subckt phase1 vinp vinn sense vbn vbp vcm inputgate biasngate biaspgate resetgate vdd vss
xboost vinp vinn vcm ginp ginn gbnp gbnn gbpp gbpn grstp grstn vdd vss vdd vss vdd vss switch_boost
xcore vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten bnp bnn bpp bpn vcm
+ ginp ginn gbnp gbnn gbpp gbpn grstp grstn vss vdd vss mdac_core
vsensenp vbn bnp 0
vsensenn vbn bnn 0
vsensepp vbp bpp 0
vsensepn vbp bpn 0
lholdinputp ginp inputgate {hold}
lholdinputn ginn inputgate {hold}
lholdbiasnp gbnp biasngate {hold}
lholdbiasnn gbnn biasngate {hold}
lholdbiaspp gbpp biaspgate {hold}
lholdbiaspn gbpn biaspgate {hold}
lholdresetp grstp resetgate {hold}
lholdresetn grstn resetgate {hold}

* island charge: (Q_np + Q_pp - Q_nn - Q_pn), as the current of the four sensors
hsumnp sum1 0 vsensenp 1
hsumpp sum2 sum1 vsensepp 1
hsumnn sum3 sum2 vsensenn -1
hsumpn sense sum3 vsensepn -1
.ends phase1

* PHI2 NETWORK
* mdac_core in the amplification phase on the sub-DAC's reference switches (decision +1, so
* platep on vrefp and platen on vrefn), every
* switch of the core off with its gate port on vss, and the next-stage load connected. Islands
* and outputs sit at their DC point through 1 GH inductors, open above 100 kHz.
.subckt phase2 outp outn refp refn vbn vbp vcm inputgate vdd vss
xcore vcm vcm platep platen outp outn ngatep ngaten pgatep pgaten vbn vbn vbp vbp vcm
+ vss vss vss vss vss vss vss vss vdd vdd vss mdac_core
xdac vdd vss vdd vss vdd vss refp vcm refn platep platen vdd vss subdac

* next-stage load, connected: its input switch on, its reference switches off, its comparators
* in reset
xloadboostp outp loadgatep vdd vss vdd vss inputbooster
xloadboostn outn loadgaten vdd vss vdd vss inputbooster
xloadp outp loadp loadgatep vss loadswitch
xloadn outn loadn loadgaten vss loadswitch
xplates loadp loadn vcm vcm vcm vss vss vdd vss nextinput
lholdloadp loadgatep inputgate {hold}
lholdloadn loadgaten inputgate {hold}

lholdngp ngatep vbn {hold}
lholdpgp pgatep vbp {hold}
lholdngn ngaten vbn {hold}
lholdpgn pgaten vbp {hold}
lholdoutp outp vcm {hold}
lholdoutn outn vcm {hold}
.ends phase2

vdd vdd 0 {vdd}

* HOLD INDUCTORS
* 1 GH in the small-signal runs; the transient that finds the boost levels runs with 1 uH, since
* 1 GH stalls its first time step
.param hold=1u

* SOURCES
* input at vcm through 25 ohm a side (50 ohm differential); references and vcm through 10 ohm
vcmsource cmsource 0 {vdd/2}
rcm cmsource vcm 10
vinsource insource 0 {vdd/2}
rsourcep insource vinp 25
rsourcen insource vinn 25
vrefsource refsource 0 dc {vdd/2+0.125} ac 0.5
vrefbar refbar 0 dc {vdd/2-0.125} ac -0.5
rrefp refsource refp 10
rrefn refbar refn 10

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

* BOOST LEVELS
* Each kind of bootstrapped switch clocked once from its DC level: the gate level that its
* booster reaches sets the hold sources of the switches that are on
vboostclock boostclock 0 pulse(0 {vdd} 0.1n 50p 50p 5.95n 12.5n)
rboostclock boostclock boosten 50
vboostclockb boostclockb 0 pulse({vdd} 0 0.1n 50p 50p 5.95n 12.5n)
rboostclockb boostclockb boostenb 50
xlevelinput vcm levelinput boosten boostenb vdd 0 inputbooster
xlevelinputdevice vcm levelinputload levelinput 0 inputdevice
xlevelinputload levelinputload 0 nextcs
xlevelbiasn vcm levelbiasn boosten boostenb vdd 0 biasbooster
xlevelbiasndevice vbn levelbiasnisland levelbiasn 0 biasdevice
clevelbiasn levelbiasnisland 0 560f
xlevelbiasp vcm levelbiasp boosten boostenb vdd 0 biasbooster
xlevelbiaspdevice vbp levelbiaspisland levelbiasp 0 biasdevice
clevelbiasp levelbiaspisland 0 560f
xlevelreset vcm levelreset boosten boostenb vdd 0 resetbooster
xlevelresetdevice vcm levelresetout levelreset 0 resetdevice
clevelreset levelresetout 0 950f
vinputgate inputgate 0 {vdd/2+vdd}
vbiasngate biasngate 0 {vdd/2+vdd}
vbiaspgate biaspgate 0 {vdd/2+vdd}
vresetgate resetgate 0 {vdd/2+vdd}

xsample vinp vinn sense vbn vbp vcm inputgate biasngate biaspgate resetgate vdd 0 phase1
xamplify outp outn refp refn vbn vbp vcm inputgate vdd 0 phase2

* UNIT CAPACITOR
* measured at the corner, to refer the island charge to the input
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=5.6u l=5.6u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(levelinput) v(levelbiasn) v(levelbiasp) v(levelreset)
tran 10p 1.1n
meas tran input_gate_v find v(levelinput) at=1.0n
meas tran bias_n_gate_v find v(levelbiasn) at=1.0n
meas tran bias_p_gate_v find v(levelbiasp) at=1.0n
meas tran reset_gate_v find v(levelreset) at=1.0n
set input_level = $&input_gate_v
set bias_n_level = $&bias_n_gate_v
set bias_p_level = $&bias_p_gate_v
set reset_level = $&reset_gate_v
alterparam hold=1g
reset
alter vinputgate dc = $input_level
alter vbiasngate dc = $bias_n_level
alter vbiaspgate dc = $bias_p_level
alter vresetgate dc = $reset_level
save all

ac lin 1 1meg 1meg
let unit_cap = abs(i(vunit))/(2*pi*1e6)
let gain = abs(v(outp) - v(outn))
wrdata scale.txt unit_cap gain

noise v(sense) vrefsource dec 20 10k 1t 1
setplot noise1
wrdata phase1.txt all
noise v(outp, outn) vrefsource dec 20 10k 1t 1
setplot noise3
wrdata phase2.txt all
.endc
.end
