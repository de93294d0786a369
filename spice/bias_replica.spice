* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0

* Each replica device is five fingers of the inverter's own device in series: 1/30 of the W/L of
* the six-finger inverter, so the bench's 10 uA sets about 345 uA a side. A single narrow device
* would track the inverter's fingers badly (55 uA of imbalance in the inverter at tt with the
* first cut's 3 um fingers).
.subckt replica_nmos d g s b
x1 d g m1 b sg13_lv_nmos w=4u l=0.3u ng=1    ; one finger of the inverter NMOS
x2 m1 g m2 b sg13_lv_nmos w=4u l=0.3u ng=1
x3 m2 g m3 b sg13_lv_nmos w=4u l=0.3u ng=1
x4 m3 g m4 b sg13_lv_nmos w=4u l=0.3u ng=1
x5 m4 g s b sg13_lv_nmos w=4u l=0.3u ng=1
.ends replica_nmos

.subckt replica_pmos d g s b
x1 d g m1 b sg13_lv_pmos w=7u l=0.3u ng=1    ; one finger of the inverter PMOS
x2 m1 g m2 b sg13_lv_pmos w=7u l=0.3u ng=1
x3 m2 g m3 b sg13_lv_pmos w=7u l=0.3u ng=1
x4 m3 g m4 b sg13_lv_pmos w=7u l=0.3u ng=1
x5 m4 g s b sg13_lv_pmos w=7u l=0.3u ng=1
.ends replica_pmos

* sense and feed are the two ends of the servo loop, tied together in bias_replica
.subckt bias_core ibias vcm vbn vbp sense feed vdd vss

* NMOS BIAS
xdiode ibias ibias vss vss replica_nmos
xfilter ibias vbn vss rppd w=0.5u l=5u            ; 2.7 kOhm, with the decap a 30 MHz low-pass on the bench current's noise
xcn vbn vss cap_cmim w=36.5u l=36.5u               ; 2 pF, against the kick of two 120 fF gates

* REPLICA INVERTER
xrepn sense vbn vss vss replica_nmos
xrepp sense servo vdd vdd replica_pmos
* Carries no current once the servo holds sense at vcm. It lowers the replica's output
* resistance, so the replica's output pole sits above the servo's crossover.
xrload sense vcm vss rhigh w=0.5u l=20u           ; 64 kOhm

* SERVO
xtail tail vbn vss vss sg13_lv_nmos w=0.5u l=0.6u ng=1    ; 6 uA, slews the vbp decap at 3 V/us in start-up
xinp mirror feed tail vss sg13_lv_nmos w=4u l=0.5u ng=1   ; weak inversion, so the tail keeps 0.19 V at ss_cold
xinm servo vcm tail vss sg13_lv_nmos w=4u l=0.5u ng=1   ; matched to xinp
xload mirror mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1   ; 1/1 um: long L for mirror matching and output resistance at 6 uA
xout servo mirror vdd vdd sg13_lv_pmos w=1u l=1u ng=1   ; matched to xload

* PMOS BIAS
xzero servo vbp vdd rppd w=0.5u l=2u              ; 1.2 kOhm, zero at 65 MHz for phase at crossover
xcp vbp vdd cap_cmim w=36.5u l=36.5u               ; 2 pF to vdd, so vsg holds through supply steps
.ends bias_core

.subckt bias_replica ibias vcm vbn vbp vdd vss
xcore ibias vcm vbn vbp sense sense vdd vss bias_core
.ends bias_replica
