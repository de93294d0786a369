* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0
.subckt clock_inverter in out vdd vss wn=1u wp=2.5u ng=1
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}   ; width set per instance below
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}   ; 2.5 times the NMOS for equal edges
.ends clock_inverter

* True phases take four stages and complements three. The complement chains start weaker and
* run at a higher fanout, so each true and complement pair crosses within 10 ps at tt.
.subckt clkgen phi1 phi1e phi2 p1 p1b p1e p1eb p2 p2b clkc vdd vss

* P1
* p1 drives the NMOS of both input TGs (2 x 48 um) and both output resets (2 x 128 um),
* p1b the PMOS of the input TGs (2 x 96 um)
xt1a phi1 t1a vdd vss clock_inverter wn=0.7u wp=1.75u
xt1b t1a t1b vdd vss clock_inverter wn=2u wp=5u
xt1c t1b t1c vdd vss clock_inverter wn=6u wp=15u ng=2
xt1d t1c p1 vdd vss clock_inverter wn=20u wp=50u ng=5        ; 66 ps edges into the 352 um of switch gates
xc1a phi1 c1a vdd vss clock_inverter wn=0.55u wp=1.375u
xc1b c1a c1b vdd vss clock_inverter wn=1.8u wp=5.5u          ; wider PMOS balances the rising and falling skew
xc1c c1b p1b vdd vss clock_inverter wn=14u wp=35u ng=4       ; 76 ps edges into 192 um of PMOS gates

* P1E
* p1e drives the four NMOS of the gate-bias switches (4 x 24 um), p1eb the two PMOS (2 x 24 um)
xt2a phi1e t2a vdd vss clock_inverter wn=0.5u wp=1.25u
xt2b t2a t2b vdd vss clock_inverter wn=1u wp=2.5u
xt2c t2b t2c vdd vss clock_inverter wn=2u wp=5u
xt2d t2c p1e vdd vss clock_inverter wn=5u wp=12.5u
xc2a phi1e c2a vdd vss clock_inverter wn=0.3u wp=0.75u
xc2b c2a c2b vdd vss clock_inverter wn=0.8u wp=2u
xc2c c2b p1eb vdd vss clock_inverter wn=3.5u wp=8.75u
xc2j c2a c2j vdd vss clock_inverter wn=0.8u wp=2u
xc2k c2j clkc vdd vss clock_inverter wn=2u wp=5u

* P2
* Sub-DAC reference switches and their drivers, about 0.3 pF on each phase
xt3a phi2 t3a vdd vss clock_inverter wn=0.7u wp=1.75u
xt3b t3a t3b vdd vss clock_inverter wn=2u wp=5u
xt3c t3b t3c vdd vss clock_inverter wn=5u wp=12.5u
xt3d t3c p2 vdd vss clock_inverter wn=15u wp=37.5u ng=5
xc3a phi2 c3a vdd vss clock_inverter wn=0.7u wp=1.75u
xc3b c3a c3b vdd vss clock_inverter wn=2.4u wp=6u
xc3c c3b p2b vdd vss clock_inverter wn=15u wp=37.5u ng=5
.ends clkgen
