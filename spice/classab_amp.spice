* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0
.subckt classab_amp gn gp out vdd vss
* Six fingers at the first cut's finger width and current density (57 uA a finger, set by the
* replica), so gm follows the 1.4 times larger array and tau stays near 0.63 ns at ss_hot
xn out gn vss vss sg13_lv_nmos w=24u l=0.2u ng=6   ; 345 uA at vgs 0.53 V (ss_hot): gm/ID 10.4, gm 3.6 mS, gm/gds 18, Cgg 48 fF
xp out gp vdd vdd sg13_lv_pmos w=42u l=0.2u ng=6   ; 345 uA at vsg 0.62 V (ss_hot): gm/ID 8.5, gm 2.9 mS, gm/gds 30, Cgg 81 fF
.ends classab_amp
