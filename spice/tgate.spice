* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0

* PLAIN TRANSMISSION GATE
.subckt tgate a b en enb vdd vss wn=48u wp=96u ngn=12 ngp=24
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}   ; minimum L for the least R per width
xp a enb b vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}  ; PMOS at twice the NMOS width flattens R over the swing
.ends tgate

* INPUT SWITCH
* Bootstrapped NMOS alone (its booster is in switch_boost). A PMOS on the clock beside it set HD3
* near -70 dBc at tt, since its conductance moves with the level while the bootstrapped NMOS
* holds nearly still.
.subckt inputdevice a b gate vss
xn a gate b vss sg13_lv_nmos w=18u l=0.13u ng=3    ; 2/3 of the 12 um device's 93 to 123 ohm at ss_cold, for the 1.4 times larger Cs
.ends inputdevice

* GATE-BIAS SWITCH
* vbn and vbp sit between 0.45 and 0.72 V over the corners, so both gates take a bootstrapped
* NMOS, its gate lifted to about vcm + 0.8 vdd. At 16 um it reached 91, 102 and 112 ohm at 0.45,
* 0.60 and 0.72 V at ss_cold (R C_gate 40 to 50 ps with the 0.44 pF of a PMOS gate island); the
* 5.6 um array and the six-finger inverter make that island 0.6 pF, so the device is 1.5 times
* wider. Its channel charge lifts the islands when it opens, which mdac_core takes back
* (injection compensation).
.subckt biasdevice a b gate vss
xn b gate a vss sg13_lv_nmos w=24u l=0.13u ng=6    ; island on the drain, the smaller junction with even ng
.ends biasdevice

* OUTPUT RESET SWITCH
* vcm is DC, so the reset NMOS is bootstrapped as well. Its width follows the inverter's gm, so
* that the amplifier noise frozen across it in phi1 stays within its share.
.subckt resetdevice a b gate vss
xn b gate a vss sg13_lv_nmos w=24u l=0.13u ng=6    ; about 60 ohm at ss_hot, gamma gm R about 0.45 with 6.5 mS
.ends resetdevice
