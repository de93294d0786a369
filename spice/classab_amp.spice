* Junction areas and perimeters are left to the kit, which computes them when as/ad are 0
.subckt classab_amp gn gp out vdd vss
* Six fingers at the first cut's finger width and current density (set by the replica), so gm
* follows the 1.4 times larger array. L went from 0.2 to 0.3 um to centre the residue gain: the
* PMOS's gm/gds rises by half and the loop gain by about 15 %, for 1.849 to 1.873 at tt (0.4 um
* gave no more at the hot, low-supply corners, where settling then cost what the loop gained).
xn out gn vss vss sg13_lv_nmos w=24u l=0.3u ng=6   ; gm/gds about 21 and Cgg about 75 fF (tt tables between L 0.25 and 0.5 um)
xp out gp vdd vdd sg13_lv_pmos w=42u l=0.3u ng=6   ; gm/gds about 45 and Cgg about 120 fF
.ends classab_amp
