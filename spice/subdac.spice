* Drain and source junction areas are left at 0: the kit computes them from w and ng
* scale sizes the reference switches and their drivers for the scaled stages; the decode stays at
* minimum size. Finger counts are rounded (nint), so a scale keeps whole fingers.

.subckt subdac seth rsth setl rstl p2 prst vrefp vcm vrefn platep platen vdd vss scale=1

* DECODE GATED BY P2
* The comparators' set and rst return to zero in reset, so before a decision every level is off:
* hi = seth, mid = rsth setl, lo = rsth rstl. A late decision leaves the plates floating at their
* sampled level instead of driving the previous conversion's level first.
xh1 hib p2 h1 vss sg13_lv_nmos w=2u l=0.13u ng=1   ; two in series, so twice the width of a single pull-down
xh2 h1 seth vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; series partner of xh1
xh3 hib p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; a single PMOS pulls up, so minimum width does
xh4 hib seth vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; matched to xh3

* The plate reset joins the mid level: prst pulls midb low on its own and holds its PMOS off
xm1 midb p2 m1 vss sg13_lv_nmos w=3u l=0.13u ng=1   ; three in series, so three times the width of a single pull-down
xm2 m1 rsth m2 vss sg13_lv_nmos w=3u l=0.13u ng=1   ; series partner of xm1
xm3 m2 setl vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; series partner of xm1
xm7 midb prst vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; a single pull-down
xm8 mtop prst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; in series with the three below, so twice their width
xm4 midb p2 mtop vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; a single PMOS pulls up, so minimum width does
xm5 midb rsth mtop vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; matched to xm4
xm6 midb setl mtop vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; matched to xm4

xl1 lob p2 l1 vss sg13_lv_nmos w=3u l=0.13u ng=1   ; as xm1
xl2 l1 rsth l2 vss sg13_lv_nmos w=3u l=0.13u ng=1   ; series partner of xl1
xl3 l2 rstl vss vss sg13_lv_nmos w=3u l=0.13u ng=1   ; series partner of xl1
xl4 lob p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as xm4
xl5 lob rsth vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; matched to xl4
xl6 lob rstl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; matched to xl4

* DRIVERS
* en follows one inverter after the gate, enb two; the extra stage delays only the PMOS side
* hi: NMOS 46 um (platen to vrefn) on enh, PMOS 90 um (platep to vrefp) on enhb
xhen enh hib vss vss sg13_lv_nmos w={2u*scale} l=0.13u ng={max(1,nint(2*scale))}   ; about 90 fF of NMOS gate
xhep enh hib vdd vdd sg13_lv_pmos w={4u*scale} l=0.13u ng={max(1,nint(2*scale))}   ; twice the NMOS for equal edges
xhin hi hib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum inverter: drives only the enhb driver
xhip hi hib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; twice the NMOS for equal edges
xhbn enhb hi vss vss sg13_lv_nmos w={3u*scale} l=0.13u ng={max(1,nint(2*scale))}   ; about 170 fF of PMOS gate
xhbp enhb hi vdd vdd sg13_lv_pmos w={6u*scale} l=0.13u ng={max(1,nint(2*scale))}   ; twice the NMOS for equal edges

* lo: NMOS 46 um (platep to vrefn) on enl, PMOS 90 um (platen to vrefp) on enlb
xlen enl lob vss vss sg13_lv_nmos w={2u*scale} l=0.13u ng={max(1,nint(2*scale))}   ; as xhen
xlep enl lob vdd vdd sg13_lv_pmos w={4u*scale} l=0.13u ng={max(1,nint(2*scale))}   ; as xhep
xlin lo lob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as xhin
xlip lo lob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; as xhip
xlbn enlb lo vss vss sg13_lv_nmos w={3u*scale} l=0.13u ng={max(1,nint(2*scale))}   ; as xhbn
xlbp enlb lo vdd vdd sg13_lv_pmos w={6u*scale} l=0.13u ng={max(1,nint(2*scale))}   ; as xhbp

* mid: two TGs of 128 um NMOS and 128 um PMOS, about 480 fF on each of enm and enmb
xmen enm midb vss vss sg13_lv_nmos w={6u*scale} l=0.13u ng={max(1,nint(4*scale))}   ; drives the 480 fF of vcm TG gates on enm
xmep enm midb vdd vdd sg13_lv_pmos w={12u*scale} l=0.13u ng={max(1,nint(4*scale))}   ; twice the NMOS for equal edges
xmin mid midb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; drives the enmb driver only
xmip mid midb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2   ; twice the NMOS for equal edges
xmbn enmb mid vss vss sg13_lv_nmos w={6u*scale} l=0.13u ng={max(1,nint(4*scale))}   ; matched to xmen
xmbp enmb mid vdd vdd sg13_lv_pmos w={12u*scale} l=0.13u ng={max(1,nint(4*scale))}   ; matched to xmep

* REFERENCE SWITCHES
* vrefp: PMOS alone, 148 ohm at ss_cold; an NMOS at 0.7 V would add nothing
xsp1 platep enhb vrefp vdd sg13_lv_pmos w={90u*scale} l=0.13u ng={max(1,nint(18*scale))}
xsn1 platen enlb vrefp vdd sg13_lv_pmos w={90u*scale} l=0.13u ng={max(1,nint(18*scale))}
* vrefn: NMOS alone, 102 ohm at ss_cold
xsp2 platep enl vrefn vss sg13_lv_nmos w={46u*scale} l=0.13u ng={max(1,nint(8*scale))}
xsn2 platen enh vrefn vss sg13_lv_nmos w={46u*scale} l=0.13u ng={max(1,nint(8*scale))}
* vcm: TG, 159 ohm at ss_cold, where both devices are near threshold at 0.57 V
xsp3 platep enm vcm vss sg13_lv_nmos w={128u*scale} l=0.13u ng={max(1,nint(16*scale))}
xsp4 platep enmb vcm vdd sg13_lv_pmos w={128u*scale} l=0.13u ng={max(1,nint(16*scale))}
xsn3 platen enm vcm vss sg13_lv_nmos w={128u*scale} l=0.13u ng={max(1,nint(16*scale))}
xsn4 platen enmb vcm vdd sg13_lv_pmos w={128u*scale} l=0.13u ng={max(1,nint(16*scale))}

* WIRE LOAD ESTIMATES
xw1 enm vss cparasitic c=10f     ; estimate, route to four switches
xw2 enmb vss cparasitic c=10f    ; estimate
xw3 enh vss cparasitic c=5f      ; estimate
xw4 enhb vss cparasitic c=5f     ; estimate
xw5 enl vss cparasitic c=5f      ; estimate
xw6 enlb vss cparasitic c=5f     ; estimate

.ends subdac
