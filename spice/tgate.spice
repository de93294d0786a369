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
xn a gate b vss sg13_lv_nmos w=12u l=0.13u ng=2    ; 93 to 123 ohm at ss_cold over the swing, tracking pole near 2.5 GHz
.ends inputdevice

* GATE-BIAS SWITCH
* vbn and vbp sit between 0.45 and 0.72 V over the corners, so both gates take a bootstrapped
* NMOS, its gate lifted to about vcm + 0.8 vdd. It reached 91, 102 and 112 ohm at 0.45, 0.60 and
* 0.72 V at ss_cold (R C_gate 40 to 50 ps with the 0.44 pF of a PMOS gate island). Its channel
* charge lifts the islands when it opens, which mdac_core takes back (injection compensation).
.subckt biasdevice a b gate vss
xn b gate a vss sg13_lv_nmos w=16u l=0.13u ng=4    ; island on the drain, the smaller junction with even ng
.ends biasdevice

* OUTPUT RESET SWITCH
* vcm is DC, so the reset NMOS is bootstrapped as well, at an eighth of the plain device's width
.subckt resetdevice a b gate vss
xn b gate a vss sg13_lv_nmos w=16u l=0.13u ng=4    ; 90 ohm at ss_hot, gamma gm R about 0.45
.ends resetdevice
