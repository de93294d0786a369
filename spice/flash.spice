* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0

* The flash takes its own comparator rather than strongarm. The comparators read stage 10's
* outputs directly, so each input device's channel charge, drawn from the output when the tail
* turns on, divides the input against the output's own capacitance. Seven strongarm input pairs
* (3.2/0.5 um, about 24 fF of channel each) on stage 10's output of about 85 fF moved the +/-125 mV
* trips to +/-288 mV at tt, with the input common mode falling 150 mV in the decision.
* The pairs here have a quarter of that gate area, and the flash loads stage 10 with a fixed
* capacitor besides. Each comparator is a StrongARM whose trip is its reference pair's share of the
* input pair's gm times the reference step.
.subckt flashcomparator inp inn refp refn clk out vdd vss wref=1u

* TAIL
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2     ; half strongarm's, for the smaller pairs

* INPUT AND REFERENCE PAIRS
* x takes inp and refn, y takes inn and refp
xin1 x inp tail vss sg13_lv_nmos w=2u l=0.2u ng=1        ; WL 0.4 um2: 8.7 mV pair sigma, 4 fF of gate
xin2 y inn tail vss sg13_lv_nmos w=2u l=0.2u ng=1        ; matched to xin1
xref1 x refn tail vss sg13_lv_nmos w={wref} l=0.2u ng=1  ; width per threshold, below
xref2 y refp tail vss sg13_lv_nmos w={wref} l=0.2u ng=1  ; matched to xref1

* REGENERATION
xln1 on op x vss sg13_lv_nmos w=1u l=0.13u ng=1         ; as strongarm's latch
xln2 op on y vss sg13_lv_nmos w=1u l=0.13u ng=1          ; matched to xln1
xlp1 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; restores the winning side only, as in strongarm
xlp2 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; matched to xlp1

* RESET
xrx x clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; resets x and y well within the 6 ns reset phase
xry y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xro1 on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; minimum, to load the latch little
xro2 op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* OUTPUT BUFFERS
* Equal inverters keep the latch's load independent of the held state
xbn1 set on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; minimum inverter: drives one NOR input
xbp1 set on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbn2 reset op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp2 reset op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SR LATCH
* Holds the decision through the reset phase, until the next decision
xs1a outb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; minimum NOR, as strongarm's SR latch
xs1b outb out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1c s1 set vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xs1d outb out s1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xs2a out reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2b out outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2c s2 reset vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xs2d out outb s2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* WIRE LOAD ESTIMATES
xwx x vss cparasitic c=1f        ; estimate
xwy y vss cparasitic c=1f        ; estimate
xwon on vss cparasitic c=1f      ; estimate
xwop op vss cparasitic c=1f      ; estimate
.ends flashcomparator

.subckt flash inp inn vrefp vrefn vcm trke f1 f2 f3 f4 f5 f6 f7 vdd vss

* CLOCK BUFFER
* One inverter, so clk rises about 50 ps after trke falls. Three stages from a minimum inverter
* set the sampling instant 220 ps after trke at tt, close to 6.25 ns where stage 10 ends its
* amplification; one inverter sets it about 120 ps after.
xclkn clk trke vss vss sg13_lv_nmos w=4u l=0.13u ng=2     ; seven tails and their reset gates, about 72 fF with the wire
xclkp clk trke vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2    ; 2.5 times the NMOS for equal edges, about 20 fF on trke
xwclk clk vss cparasitic c=20f                           ; estimate, clock route along the seven comparators

* INPUT LOAD
* The flash presents stage 10 with the input network of a scaled stage (about 0.23 pF a side), so
* stage 10 settles as stages 3 to 9 do and the comparators' channel charge is a small part
xloadp inp vss cap_cmim w=11.2u l=11.2u                  ; 190 fF
xloadn inn vss cap_cmim w=11.2u l=11.2u
xwinp inp vss cparasitic c=10f                           ; estimate, input route along the seven comparators
xwinn inn vss cparasitic c=10f                           ; estimate

* COMPARATORS
* Below zero the references are swapped, so that fk is high when the input is above threshold k.
* Each wref is set by the static trip at tt on the flash bench's source: the trips lie 1.14 to 1.22
* times wref/2 um of the 250 mV step; the channel charge, which takes about 6 % of the input in
* the decision, is part of that.
x1 inp inn vrefn vrefp clk f1 vdd vss flashcomparator wref=2.46u  ; -375 mV
x2 inp inn vrefn vrefp clk f2 vdd vss flashcomparator wref=1.66u  ; -250 mV
x3 inp inn vrefn vrefp clk f3 vdd vss flashcomparator wref=0.88u  ; -125 mV
x4 inp inn vcm vcm clk f4 vdd vss flashcomparator wref=1u       ; 0 mV, reference pair on vcm alone
x5 inp inn vrefp vrefn clk f5 vdd vss flashcomparator wref=0.88u  ; +125 mV
x6 inp inn vrefp vrefn clk f6 vdd vss flashcomparator wref=1.66u  ; +250 mV
x7 inp inn vrefp vrefn clk f7 vdd vss flashcomparator wref=2.46u  ; +375 mV

.ends flash
