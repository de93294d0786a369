* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0

* Clock buffers of a scaled stage, built from clkgen's clock_inverter. Odd stages take phi1, phi1e
* and phi2 as trk, trke and amp, even stages phi2, phi2e and phi1. The booster enables load each
* chain about as in stage 1, since the boosters' devices do not scale with their capacitor, so
* the sampling chains and the comparator clock keep stage 1's sizes and edge order.
.subckt scaled_clkgen trk trke amp t tb te teb ti tib clkc p2 prst prstb vdd vss

* TRACK
xt1a trk t1a vdd vss clock_inverter wn=0.3u wp=0.75u
xt1b t1a t1b vdd vss clock_inverter wn=0.5u wp=1.25u
xt1c t1b t1c vdd vss clock_inverter wn=0.9u wp=2.25u
xt1d t1c t vdd vss clock_inverter wn=1.2u wp=3u          ; en of the two reset boosters and the servo's reset, about 20 fF
xc1a trk c1a vdd vss clock_inverter wn=0.3u wp=0.75u
xc1b c1a c1b vdd vss clock_inverter wn=0.6u wp=1.8u
xc1c c1b tb vdd vss clock_inverter wn=1.5u wp=3.75u      ; enb of the reset boosters and the four compensation caps, about 25 fF

* ISLANDS
* Sizes as in clkgen, whose sampling chains start at twice the others' widths for an early freeze
xt2a trke t2a vdd vss clock_inverter wn=0.6u wp=1.5u
xt2b t2a t2b vdd vss clock_inverter wn=1u wp=2.5u
xt2c t2b t2c vdd vss clock_inverter wn=1.8u wp=4.5u
xt2d t2c te vdd vss clock_inverter wn=2.4u wp=6u         ; en of the four gate-bias boosters, about 28 fF and the wire
xc2a trke c2a vdd vss clock_inverter wn=0.6u wp=1.5u
xc2b c2a c2b vdd vss clock_inverter wn=1.6u wp=4u
xc2c c2b teb vdd vss clock_inverter wn=3.5u wp=8.75u     ; sampling edge: enb of the four gate-bias boosters

* COMPARATOR CLOCK
* As in clkgen it follows teb through two small gates, so the comparators' tail edge kicks the
* plates just after the islands freeze. It also falls when the plate reset starts: the
* comparators' reset edge kicks the floating reference nodes by about 100 mV, and that kick must
* land while prst still holds them.
xc2jn1 c2j teb c2jn vss sg13_lv_nmos w=2u l=0.13u ng=1    ; NAND of teb and not prst, series pair at twice clkgen's 1 um
xc2jn2 c2jn prstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xc2jp1 c2j teb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xc2jp2 c2j prstb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xc2k c2j clkc vdd vss clock_inverter wn=3u wp=7.5u        ; two comparator clock inputs and the wire, about 35 fF

* INPUT SWITCHES
* Two stages behind the island chains, so the input switches open about 50 ps after the islands
* freeze and before the previous stage lets its references go at its own amplification edge
xt4c t2b t4c vdd vss clock_inverter wn=0.3u wp=0.75u
xt4d t4c t4d vdd vss clock_inverter wn=0.5u wp=1.25u
xt4e t4d t4e vdd vss clock_inverter wn=0.9u wp=2.25u
xt4f t4e ti vdd vss clock_inverter wn=1.2u wp=3u         ; en of the two input boosters, about 15 fF
xc4b c2a c4b vdd vss clock_inverter wn=0.3u wp=0.75u
xc4c c4b c4c vdd vss clock_inverter wn=0.5u wp=1.25u
xc4d c4c c4d vdd vss clock_inverter wn=0.9u wp=2.25u
xc4e c4d tib vdd vss clock_inverter wn=1.5u wp=3.75u     ; enb of the two input boosters

* AMPLIFICATION
xt3a amp t3a vdd vss clock_inverter wn=0.3u wp=0.75u
xt3b t3a t3b vdd vss clock_inverter wn=0.5u wp=1.25u
xt3c t3b t3c vdd vss clock_inverter wn=0.8u wp=2u
xt3d t3c p2 vdd vss clock_inverter wn=1.2u wp=3u         ; the sub-DAC decode gates and the servo's delay, about 20 fF

* PLATE RESET
* High from the end of amp to the start of trk alone, not in the gap between trk and amp, where
* the comparators read the plates. A NOR latch is set by amp and cleared by trk, and prst is its
* output while amp is low.
xsetn1 after amp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; NOR latch: after is low from amp until the next trk
xsetn2 after before vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsetp1 set1 amp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsetp2 after before set1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclrn1 before trk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xclrn2 before after vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xclrp1 clr1 trk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclrp2 before after clr1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrstn1 rest amp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1      ; prst before its buffers: NOR of amp and the latch's other side
xrstn2 rest after vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xrstp1 rst1 amp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1       ; series pair, five times the NMOS
xrstp2 rest after rst1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xprstb rest prstb vdd vss clock_inverter wn=0.5u wp=1.25u  ; two reference switches
xprst prstb prst vdd vss clock_inverter wn=1u wp=2.5u      ; the sub-DAC's reset decode and two reference switches

* WIRE LOAD ESTIMATES
xwiret t vss cparasitic c=8f         ; estimate, to the reset boosters and the servo
xwiretb tb vss cparasitic c=8f       ; estimate
xwirete te vss cparasitic c=8f       ; estimate, to four boosters
xwireteb teb vss cparasitic c=8f     ; estimate
xwireti ti vss cparasitic c=5f       ; estimate, to two boosters
xwiretib tib vss cparasitic c=5f     ; estimate
xwireclkc clkc vss cparasitic c=10f  ; estimate, to both comparators
xwirep2 p2 vss cparasitic c=5f       ; estimate
xwireprst prst vss cparasitic c=5f   ; estimate
xwireprstb prstb vss cparasitic c=3f ; estimate

.ends scaled_clkgen
