* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0
.subckt clock_inverter in out vdd vss wn=1u wp=2.5u ng=1
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}   ; width set per instance below
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}   ; 2.5 times the NMOS for equal edges
.ends clock_inverter

* True phases take four stages and complements three. The complement chains start weaker and
* run at a higher fanout, so each true and complement pair crosses close together at tt.
* The loads are the booster enables of switch_boost (about 7 fF on en and 3 fF on enb per
* booster), the injection-compensation caps of mdac_core and the comparator and sub-DAC gates.
* Each chain starts at the minimum inverter (0.3/0.75 um, a light load on the bench clock) and
* grows by about 2 a stage towards its last, which is sized for its load below.
.subckt clkgen phi1 phi1e phi2 p1 p1b p1e p1eb p2 clkc vdd vss

* P1
xt1a phi1 t1a vdd vss clock_inverter wn=0.3u wp=0.75u
xt1b t1a t1b vdd vss clock_inverter wn=0.5u wp=1.25u
xt1c t1b t1c vdd vss clock_inverter wn=0.9u wp=2.25u
xt1d t1c p1 vdd vss clock_inverter wn=1.8u wp=4.5u       ; en of the input and reset boosters, about 30 fF
xc1a phi1 c1a vdd vss clock_inverter wn=0.3u wp=0.75u
xc1b c1a c1b vdd vss clock_inverter wn=0.6u wp=1.8u        ; wider PMOS balances the rising and falling skew
xc1c c1b p1b vdd vss clock_inverter wn=2.4u wp=6u         ; enb of four boosters and the four 8 fF compensation caps, about 45 fF

* P1E
* The sampling edge's chains start at twice the others' widths: at ss_cold the freeze came 0.32 ns
* after phi1e, which left the comparators no decision time before phi2.
xt2a phi1e t2a vdd vss clock_inverter wn=0.6u wp=1.5u
xt2b t2a t2b vdd vss clock_inverter wn=1u wp=2.5u
xt2c t2b t2c vdd vss clock_inverter wn=1.8u wp=4.5u
xt2d t2c p1e vdd vss clock_inverter wn=2.4u wp=6u        ; en of the four gate-bias boosters, about 28 fF and the wire
xc2a phi1e c2a vdd vss clock_inverter wn=0.6u wp=1.5u
xc2b c2a c2b vdd vss clock_inverter wn=1.6u wp=4u
xc2c c2b p1eb vdd vss clock_inverter wn=3.5u wp=8.75u    ; sampling edge: enb of the four gate-bias boosters
* The comparator clock follows p1eb, which discharges the gate-bias boosters, through two small
* inverters. Their delay stands in for the boosters' discharge, so the comparators' tail edge kicks
* the plates just after the islands freeze at every corner: a kick before the freeze is held in
* the islands as a gain error of the sample (residue gain 1.80 at tt with clkc 70 ps ahead of the
* opening), and one much later costs decision time before phi2.
xc2j p1eb c2j vdd vss clock_inverter wn=0.6u wp=1.5u     ; fanout 5 into xc2k: at 1/2.5 um clkc led the freeze at ff_cold in the mismatch run
xc2k c2j clkc vdd vss clock_inverter wn=3u wp=7.5u         ; two comparator clock inputs and the wire, about 35 fF

* P2
xt3a phi2 t3a vdd vss clock_inverter wn=0.3u wp=0.75u
xt3b t3a t3b vdd vss clock_inverter wn=0.5u wp=1.25u
xt3c t3b t3c vdd vss clock_inverter wn=0.8u wp=2u
xt3d t3c p2 vdd vss clock_inverter wn=1.2u wp=3u         ; the sub-DAC decode gates, about 17 fF

* WIRE LOAD ESTIMATES
xwirep1 p1 vss cparasitic c=10f       ; estimate, route to two boosters
xwirep1b p1b vss cparasitic c=15f     ; estimate, route to four boosters and the core
xwirep1e p1e vss cparasitic c=10f     ; estimate, route to four boosters
xwirep1eb p1eb vss cparasitic c=10f   ; estimate
xwirep2 p2 vss cparasitic c=5f        ; estimate, route to the sub-DAC
xwireclkc clkc vss cparasitic c=8f    ; estimate, route to both comparators

.ends clkgen
