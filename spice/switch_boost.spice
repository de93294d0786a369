* GATE BOOSTER
* While en is low the boost capacitor is charged to vdd (top to vdd, bottom to vss) and gate is
* held at vss. While en is high the capacitor sits between input a and gate, so gate = a + vdd
* less the share lost to the gate node's own capacitance. No oxide sees more than vdd once the
* edges have passed: the discharge path is cascoded by a device whose gate is at vdd, and the
* PMOS wells sit on the top plate. Port gate is brought out so that a small-signal bench can hold
* the on state at its DC level.
.subckt booster a gate en enb vdd vss cside=10u
xboost top bottom cap_cmim w={cside} l={cside}
xwiretop top vss cparasitic c=3f       ; estimate, top plate and the well of the PMOS pair
xwirebottom bottom vss cparasitic c=3f ; estimate, bottom plate to substrate

* precharge
* The precharge PMOS takes its gate from the switch gate and its well from the top plate, so it
* is off with vgs 0 while the gate is boosted and needs no clock doubler
xcharge top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1          ; refills the top plate within 0.5 ns
xbottom bottom hold vss vss sg13_lv_nmos w=8u l=0.13u ng=4        ; carries the gate's charging current; at 4 um the bottom plate fell 77 mV below vss as the gate charged
* The bottom plate is released late, so that it stays on vss while the gate charges
xholdup hold en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xholddown hold en vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1         ; slow fall
* The rising en kicks hold above vdd through the pair's overlap; about 4 fF halves the kick
xholdcap hold vss cap_cmim w=1.6u l=1.6u

* boost path
xinput a gate bottom vss sg13_lv_nmos w=2u l=0.13u ng=1       ; bottom plate follows a within 20 ps
xpass gate pass top top sg13_lv_pmos w=2u l=0.13u ng=1        ; top plate onto the gate
xpassoff pass gate top top sg13_lv_pmos w=0.5u l=0.13u ng=1   ; holds the pass device off while the gate is low
xpasson pass en bottom vss sg13_lv_nmos w=1u l=0.13u ng=1     ; starts the boost, outpulls passoff
xpasstrack pass gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; keeps pass on the bottom plate at the top of the range

* discharge
* The cascode must outpull the pass device, which stays on until the gate falls, so it is wider
xcascode gate vdd middle vss sg13_lv_nmos w=4u l=0.13u ng=2
xdischarge middle enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends booster

.subckt inputbooster a gate en enb vdd vss
xbooster a gate en enb vdd vss booster cside=13u   ; 253 fF against 37 fF on the gate: vgs 0.8 vdd
.ends inputbooster

* The gate-bias boosters take their reference from vcm, not from the bias line: referenced to
* vbn they would take C_boost vbn from the line every cycle, about 12 uA on each line, which
* pulled vbn and vbp down by 80 and 230 mV over 25 conversions. At ss_cold the bias levels are
* 0.45 and 0.57 V, at or below vcm, where the vcm reference gives the same drive or more.
.subckt biasbooster a gate en enb vdd vss
xbooster a gate en enb vdd vss booster cside=13u   ; 253 fF against 50 fF on the gate
.ends biasbooster

.subckt resetbooster a gate en enb vdd vss
xbooster a gate en enb vdd vss booster cside=13u   ; 253 fF against 50 fF on the gate
.ends resetbooster

* The eight boosters of mdac_core's switches. They stay outside the drawn core, so that every
* switch gate of the core is a port.
.subckt switch_boost vinp vinn vcm ginp ginn gbnp gbnn gbpp gbpn grstp grstn p1 p1b p1e p1eb vdd vss

* INPUT SWITCHES
xinputp vinp ginp p1 p1b vdd vss inputbooster
xinputn vinn ginn p1 p1b vdd vss inputbooster

* GATE-BIAS SWITCHES
xbiasnp vcm gbnp p1e p1eb vdd vss biasbooster
xbiasnn vcm gbnn p1e p1eb vdd vss biasbooster
xbiaspp vcm gbpp p1e p1eb vdd vss biasbooster
xbiaspn vcm gbpn p1e p1eb vdd vss biasbooster

* OUTPUT RESET
xresetp vcm grstp p1 p1b vdd vss resetbooster
xresetn vcm grstn p1 p1b vdd vss resetbooster
.ends switch_boost
