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
xfilter ibias vbn vss rppd w=0.5u l=5u            ; 2.7 kOhm, with the decap an 8 MHz low-pass on the bench current's noise
xcn vbn vss cap_cmim w=68.5u l=68.5u               ; 7 pF for the chain's islands, 3.5 times stage 1's: 12 mV of kick peak to peak at tt

* REPLICA INVERTER
xrepn sense vbn vss vss replica_nmos
xrepp sense servo vdd vdd replica_pmos
* Carries no current once the servo holds sense at vcm. It lowers the replica's output
* resistance, so the replica's output pole sits above the servo's crossover.
xrload sense vcm vss rhigh w=0.5u l=20u           ; 64 kOhm

* SERVO
* Every servo device and the decap are 3.5 times the single stage's, so the zero stays where it
* was and the vbp decap still slews at 3 V/us in start-up; with the chain's load the crossover is
* 16 MHz at tt
xtail tail vbn vss vss sg13_lv_nmos w=1.75u l=0.6u ng=1    ; 21 uA
xinp mirror feed tail vss sg13_lv_nmos w=14u l=0.5u ng=2   ; weak inversion, so the tail keeps 0.19 V at ss_cold
xinm servo vcm tail vss sg13_lv_nmos w=14u l=0.5u ng=2   ; matched to xinp
xload mirror mirror vdd vdd sg13_lv_pmos w=3.5u l=1u ng=1   ; long L for mirror matching and output resistance
xout servo mirror vdd vdd sg13_lv_pmos w=3.5u l=1u ng=1   ; matched to xload

* PMOS BIAS
xzero servo vbp vdd rppd w=1.75u l=2u             ; 340 Ohm, zero at 65 MHz with the 7 pF for phase at crossover
xcp vbp vdd cap_cmim w=68.5u l=68.5u               ; 7 pF to vdd, so vsg holds through supply steps; 13 mV of kick at tt

* START-UP
* The bench current alone charges vbn's 7 pF and the chain's islands (about 11 pF) in 0.5 us, and
* the servo's tail waits for vbn, so the lines took 0.93 us to settle at tt. While vbn is below
* its trip, xassist charges it with about 50 uA and vbp is held at vcm, within about 0.1 V of its
* level at every corner. The sense is two replica NMOS in series against a resistor, so the trip
* follows vbn's level: 49, 66, 66 and 27 mV below it at tt, ss_hot, ss_cold and ff_cold.
xsense1 startsense vbn sensemid vss replica_nmos
xsense2 sensemid vbn vss vss replica_nmos
xpull vdd startsense vss rhigh w=0.5u l=70u                    ; 220 kOhm, about 3 uA at the trip
xstartn startgate startsense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xstartp startgate startsense vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xassist vbn startgate vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1    ; 50 uA: vbn rises 5 mV/ns, so it passes the trip by little
xholdn vbp startsense vcm vss sg13_lv_nmos w=4u l=0.13u ng=1   ; sinks the vbp decap's 40 uA while the supply ramps
xholdp vbp startgate vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends bias_core

.subckt bias_replica ibias vcm vbn vbp vdd vss
xcore ibias vcm vbn vbp sense sense vdd vss bias_core
.ends bias_replica
