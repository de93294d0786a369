* Drain and source junction areas are left at 0: the kit computes them from w and ng

.subckt strongarm inp inn refp refn clk outp outn set rst vdd vss wref=1.45u

* TAIL
xtail tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=3    ; holds the tail near vss, so the pairs stay in strong inversion

* INPUT AND REFERENCE PAIRS
* x takes inp and refn, y takes inn and refp, so the pair currents balance near inp-inn = (refp-refn)/2
xin1 x inp tail vss sg13_lv_nmos w=3.2u l=0.5u ng=2    ; WL 1.6 um2, 4.4 mV pair sigma at 3.9 mV um; L 0.5 um keeps the 2:1 gm ratio linear
xin2 y inn tail vss sg13_lv_nmos w=3.2u l=0.5u ng=2   ; matched to xin1
xref1 x refn tail vss sg13_lv_nmos w={wref} l=0.5u ng=1   ; 1.45 um, under half the input pair: a 113 mV static trip, which the plates' kickback lifts to about 125 mV in the stage
xref2 y refp tail vss sg13_lv_nmos w={wref} l=0.5u ng=1   ; matched to xref1

* REGENERATION
xln1 on op x vss sg13_lv_nmos w=1u l=0.13u ng=1        ; small: latch offset is divided by the integration gain
xln2 op on y vss sg13_lv_nmos w=1u l=0.13u ng=1   ; matched to xln1
xlp1 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; equal to the NMOS: the PMOS only restores the winning side to vdd
xlp2 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; matched to xlp1

* RESET
xrx x clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; x and y reset to vdd within 5 ns
xry y clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; matched to xrx
xro1 on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; resets the latch outputs within 5 ns, small to load the latch little
xro2 op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; matched to xro1

* OUTPUT BUFFERS
* Equal inverters isolate on and op from the latch, whose input load depends on the held state
* and so gave 6 mV of hysteresis when on and op drove the latch directly
xbn1 set on vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; one NOR input and two decode gates, about 10 fF with the wire
xbp1 set on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; twice the NMOS for equal edges
xbn2 rst op vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; matched to xbn1
xbp2 rst op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; matched to xbp1

* set and rst return to zero in reset, so the sub-DAC decodes them directly and drives no level
* until the comparator has decided
xwireset set vss cparasitic c=3f       ; estimate, route to the sub-DAC decode
xwirerst rst vss cparasitic c=3f       ; estimate
xwireon on vss cparasitic c=0.5f       ; estimate, latch node
xwireop op vss cparasitic c=0.5f       ; estimate

* SR LATCH
* NOR pair: set rises when inp wins; both low in reset, so the pair holds
xs1a outn set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum NOR pull-down, one input each
xs1b outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum NOR pull-down
xs1c s1 set vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; series pair, 1.5 um each for a 50 ps edge into the decode
xs1d outn outp s1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; series pair with xs1c
xs2a outp rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; matched to xs1a
xs2b outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; matched to xs1b
xs2c s2 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; matched to xs1c
xs2d outp outn s2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; matched to xs1d

.ends strongarm
