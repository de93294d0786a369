Krevan noise: input-referred noise estimate from kT/C plus .noise, phi1 sampled charge and phi2
.include ../spice/classab_amp.spice
.include ../spice/capsplit.spice
.include switches.spice
.include nextload.spice

* The sampled noise of a clocked circuit is estimated here from two stationary .noise runs,
* since ngspice has no periodic noise analysis. Phi1: the charge that each gate island holds
* when its bias switch opens is the integral of the switch current, so the current into each
* island is sensed and the post script integrates its density over omega squared. Phi2: the
* differential output noise of the closed loop, divided by the residue gain.

* PHI1 NETWORK
* mdac_core in the sampling phase with its own switch subcircuits, and a 0 V sensor between each
* gate-bias switch and its gate island. The gates of the bootstrapped switches, which are on, are
* held through 1 GH inductors at the level that a transient of the same booster reaches (see the
* control block); their boost capacitors stay in circuit.
.subckt phase1 vinp vinn platep platen sense vbn vbp vcm inputgate biasngate biaspgate resetgate vdd vss
xinputboostp vinp inputgatep vdd vss vdd vss inputbooster
xinputboostn vinn inputgaten vdd vss vdd vss inputbooster
xinputp vinp platep inputgatep vss inputdevice
xinputn vinn platen inputgaten vss inputdevice
xarray platep ngatep pgatep voutp platen ngaten pgaten voutn vss capsplit
xampp ngatep pgatep voutp vdd vss classab_amp
xampn ngaten pgaten voutn vdd vss classab_amp
xbiasboostnp vcm biasgatenp vdd vss vdd vss biasbooster
xbiasboostnn vcm biasgatenn vdd vss vdd vss biasbooster
xbiasboostpp vcm biasgatepp vdd vss vdd vss biasbooster
xbiasboostpn vcm biasgatepn vdd vss vdd vss biasbooster
xbiasnp vbn switchnp biasgatenp vss biasdevice
xbiasnn vbn switchnn biasgatenn vss biasdevice
xbiaspp vbp switchpp biasgatepp vss biasdevice
xbiaspn vbp switchpn biasgatepn vss biasdevice
vsensenp switchnp ngatep 0
vsensepp switchpp pgatep 0
vsensenn switchnn ngaten 0
vsensepn switchpn pgaten 0
xcompensatenp ngatep vss cap_cmim w=2.3u l=2.3u   ; as in mdac_core, p1b low
xcompensatenn ngaten vss cap_cmim w=2.3u l=2.3u
xcompensatepp pgatep vss cap_cmim w=2.3u l=2.3u
xcompensatepn pgaten vss cap_cmim w=2.3u l=2.3u
xresetboostp vcm resetgatep vdd vss vdd vss resetbooster
xresetboostn vcm resetgaten vdd vss vdd vss resetbooster
xresetp vcm voutp resetgatep vss resetdevice
xresetn vcm voutn resetgaten vss resetdevice
xwireplatep platep vss cparasitic c=8f   ; estimate, as in mdac_core
xwireplaten platen vss cparasitic c=8f   ; estimate
xwirengatep ngatep vss cparasitic c=3f   ; estimate
xwirengaten ngaten vss cparasitic c=3f   ; estimate
xwirepgatep pgatep vss cparasitic c=3f   ; estimate
xwirepgaten pgaten vss cparasitic c=3f   ; estimate
xwirevoutp voutp vss cparasitic c=8f     ; estimate
xwirevoutn voutn vss cparasitic c=8f     ; estimate
lholdinputp inputgatep inputgate {hold}
lholdinputn inputgaten inputgate {hold}
lholdbiasnp biasgatenp biasngate {hold}
lholdbiasnn biasgatenn biasngate {hold}
lholdbiaspp biasgatepp biaspgate {hold}
lholdbiaspn biasgatepn biaspgate {hold}
lholdresetp resetgatep resetgate {hold}
lholdresetn resetgaten resetgate {hold}
* island charge: (Q_np + Q_pp - Q_nn - Q_pn), as the current of the four sensors
hsumnp sum1 0 vsensenp 1
hsumpp sum2 sum1 vsensepp 1
hsumnn sum3 sum2 vsensenn -1
hsumpn sense sum3 vsensepn -1
.ends phase1

* PHI2 NETWORK
* both sides in the amplification phase on the reference switches (sub-DAC level vcm) with
* the next-stage load connected; DC held through 1 GH inductors, open above 100 kHz
.subckt phase2 outp outn refp refn vbn vbp vcm inputgate vdd vss
xarray platep ngatep pgatep outp platen ngaten pgaten outn vss capsplit
xampp ngatep pgatep outp vdd vss classab_amp
xampn ngaten pgaten outn vdd vss classab_amp
xreferencep refp platep vdd vss vdd vss tgate wn=40u wp=40u ngn=10 ngp=10   ; sub-DAC switch, about 150 ohm at tt
xreferencen refn platen vdd vss vdd vss tgate wn=40u wp=40u ngn=10 ngp=10
xinputp vcm platep vss vdd vdd vss inputswitch
xinputn vcm platen vss vdd vdd vss inputswitch
xbiasnp vbn ngatep vcm vss vdd vdd vss biasswitch
xbiasnn vbn ngaten vcm vss vdd vdd vss biasswitch
xbiaspp vbp pgatep vcm vss vdd vdd vss biasswitch
xbiaspn vbp pgaten vcm vss vdd vdd vss biasswitch
xcompensatenp ngatep vdd cap_cmim w=2.3u l=2.3u   ; as in mdac_core, p1b high
xcompensatenn ngaten vdd cap_cmim w=2.3u l=2.3u
xcompensatepp pgatep vdd cap_cmim w=2.3u l=2.3u
xcompensatepn pgaten vdd cap_cmim w=2.3u l=2.3u
xresetp vcm outp vss vdd vdd vss resetswitch
xresetn vcm outn vss vdd vdd vss resetswitch
xwireplatep platep vss cparasitic c=8f   ; estimate, as in mdac_core
xwireplaten platen vss cparasitic c=8f   ; estimate
xwirengatep ngatep vss cparasitic c=3f   ; estimate
xwirengaten ngaten vss cparasitic c=3f   ; estimate
xwirepgatep pgatep vss cparasitic c=3f   ; estimate
xwirepgaten pgaten vss cparasitic c=3f   ; estimate
xwireoutp outp vss cparasitic c=8f       ; estimate
xwireoutn outn vss cparasitic c=8f       ; estimate

* next-stage load, connected: its input switch on, its hold switches off
xloadboostp outp loadgatep vdd vss vdd vss inputbooster
xloadboostn outn loadgaten vdd vss vdd vss inputbooster
xloadp outp loadp loadgatep vss loadswitch
xloadn outn loadn loadgaten vss loadswitch
xholdp vcm loadp vss vdd vdd vss tgate wn=8u wp=16u ngn=2 ngp=4
xholdn vcm loadn vss vdd vdd vss tgate wn=8u wp=16u ngn=2 ngp=4
xcsp loadp vss nextcs
xcsn loadn vss nextcs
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
vrefsource refsource 0 dc {vdd/2} ac 0.5
vrefbar refbar 0 dc {vdd/2} ac -0.5
rrefp refsource refp 10
rrefn refbar refn 10

* GATE BIAS
* Diode-connected copies of the amplifier carrying 230 uA
xbiasn vbnraw vdd vbnraw vdd 0 classab_amp
ibiasn vdd vbnraw 230u
xbiasp 0 vbpraw vbpraw vdd 0 classab_amp
ibiasp vbpraw 0 230u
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
clevelbiasn levelbiasnisland 0 400f
xlevelbiasp vcm levelbiasp boosten boostenb vdd 0 biasbooster
xlevelbiaspdevice vbp levelbiaspisland levelbiasp 0 biasdevice
clevelbiasp levelbiaspisland 0 400f
xlevelreset vcm levelreset boosten boostenb vdd 0 resetbooster
xlevelresetdevice vcm levelresetout levelreset 0 resetdevice
clevelreset levelresetout 0 700f
vinputgate inputgate 0 {vdd/2+vdd}
vbiasngate biasngate 0 {vdd/2+vdd}
vbiaspgate biaspgate 0 {vdd/2+vdd}
vresetgate resetgate 0 {vdd/2+vdd}

xsample vinp vinn platep platen sense vbn vbp vcm inputgate biasngate biaspgate resetgate vdd 0 phase1
xamplify outp outn refp refn vbn vbp vcm inputgate vdd 0 phase2

* UNIT CAPACITOR
* measured at the corner, to refer the island charge to the input
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=4.7u l=4.7u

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

noise v(sense) vrefsource dec 20 1meg 1t 1
setplot noise1
wrdata phase1.txt all
noise v(outp, outn) vrefsource dec 20 1meg 1t 1
setplot noise3
wrdata phase2.txt all
.endc
.end
