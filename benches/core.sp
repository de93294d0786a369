Krevan core: closed-loop gain of mdac_core alone in the amplification phase at 1 MHz
.include ../spice/classab_amp.spice
.include nextload.spice

* CORE IN PHI2
* Input, gate-bias and reset switches off; p1b at its phi2 level
xcore vinp vinn platep platen voutp voutn ngatep ngaten pgatep pgaten vbn vbn vbp vbp vcm
+ vss vss vss vss vss vss vss vss vdd vdd vss mdac_core

* PLATE DRIVE
* Differential source at vcm through 150 ohm a side, the sub-DAC switch's resistance at tt
vplatesource platesource 0 dc {vdd/2} ac 0.5
vplatebar platebar 0 dc {vdd/2} ac -0.5
rplatep platesource platep 150
rplaten platebar platen 150
rinputp vcm vinp 25
rinputn vcm vinn 25

* DC HOLD
* 1 GH from each island to its bias and from each output to vcm sets the operating point and is
* open at 1 MHz
lholdngp ngatep vbn 1g
lholdngn ngaten vbn 1g
lholdpgp pgatep vbp 1g
lholdpgn pgaten vbp 1g
lholdoutp voutp vcm 1g
lholdoutn voutn vcm 1g

* NEXT-STAGE LOAD
xloadp voutp vss nextcs
xloadn voutn vss nextcs

* GATE BIAS
* Diode-connected copies of the amplifier carrying 345 uA
xbiasn vbnraw vdd vbnraw vdd 0 classab_amp
ibiasn vdd vbnraw 345u
xbiasp 0 vbpraw vbpraw vdd 0 classab_amp
ibiasp vbpraw 0 345u
rbn vbnraw vbn 100
rbp vbpraw vbp 100
cbn vbn 0 10p
cbp vbp 0 10p

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}

.control
set num_threads=1
save voutp voutn
ac lin 1 1meg 1meg
let gain_value = abs(v(voutp) - v(voutn))
echo "gain = $&gain_value"
.endc
.end
