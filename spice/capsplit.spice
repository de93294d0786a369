* Unit cap_cmim 5.6 x 5.6 um, about 48 fF: kT/C at 85 C with the bcs corner's 0.9x MIM needs
* 1.4 times the first cut's 4.7 um unit. Each unit is its own instance so that mismatch draws apart.
* The top plate (PLUS) faces the gate node and the bottom plate (MINUS) the driven node.
.subckt capsplit platep ngatep pgatep voutp platen ngaten pgaten voutn vss

* SIDE P
* Cs/2 to the NMOS gate, 7 units (ratio 7:3 set by the loop gain for G about 1.9)
xcsnp1 ngatep platep cap_cmim w=5.6u l=5.6u
xcsnp2 ngatep platep cap_cmim w=5.6u l=5.6u
xcsnp3 ngatep platep cap_cmim w=5.6u l=5.6u
xcsnp4 ngatep platep cap_cmim w=5.6u l=5.6u
xcsnp5 ngatep platep cap_cmim w=5.6u l=5.6u
xcsnp6 ngatep platep cap_cmim w=5.6u l=5.6u
xcsnp7 ngatep platep cap_cmim w=5.6u l=5.6u
* Cs/2 to the PMOS gate, 7 units
xcspp1 pgatep platep cap_cmim w=5.6u l=5.6u
xcspp2 pgatep platep cap_cmim w=5.6u l=5.6u
xcspp3 pgatep platep cap_cmim w=5.6u l=5.6u
xcspp4 pgatep platep cap_cmim w=5.6u l=5.6u
xcspp5 pgatep platep cap_cmim w=5.6u l=5.6u
xcspp6 pgatep platep cap_cmim w=5.6u l=5.6u
xcspp7 pgatep platep cap_cmim w=5.6u l=5.6u
* Cf/2 from the NMOS gate, 3 units
xcfnp1 ngatep voutp cap_cmim w=5.6u l=5.6u
xcfnp2 ngatep voutp cap_cmim w=5.6u l=5.6u
xcfnp3 ngatep voutp cap_cmim w=5.6u l=5.6u
* Cf/2 from the PMOS gate, 3 units
xcfpp1 pgatep voutp cap_cmim w=5.6u l=5.6u
xcfpp2 pgatep voutp cap_cmim w=5.6u l=5.6u
xcfpp3 pgatep voutp cap_cmim w=5.6u l=5.6u

* SIDE N
* Cs/2 to the NMOS gate, 7 units
xcsnn1 ngaten platen cap_cmim w=5.6u l=5.6u
xcsnn2 ngaten platen cap_cmim w=5.6u l=5.6u
xcsnn3 ngaten platen cap_cmim w=5.6u l=5.6u
xcsnn4 ngaten platen cap_cmim w=5.6u l=5.6u
xcsnn5 ngaten platen cap_cmim w=5.6u l=5.6u
xcsnn6 ngaten platen cap_cmim w=5.6u l=5.6u
xcsnn7 ngaten platen cap_cmim w=5.6u l=5.6u
* Cs/2 to the PMOS gate, 7 units
xcspn1 pgaten platen cap_cmim w=5.6u l=5.6u
xcspn2 pgaten platen cap_cmim w=5.6u l=5.6u
xcspn3 pgaten platen cap_cmim w=5.6u l=5.6u
xcspn4 pgaten platen cap_cmim w=5.6u l=5.6u
xcspn5 pgaten platen cap_cmim w=5.6u l=5.6u
xcspn6 pgaten platen cap_cmim w=5.6u l=5.6u
xcspn7 pgaten platen cap_cmim w=5.6u l=5.6u
* Cf/2 from the NMOS gate, 3 units
xcfnn1 ngaten voutn cap_cmim w=5.6u l=5.6u
xcfnn2 ngaten voutn cap_cmim w=5.6u l=5.6u
xcfnn3 ngaten voutn cap_cmim w=5.6u l=5.6u
* Cf/2 from the PMOS gate, 3 units
xcfpn1 pgaten voutn cap_cmim w=5.6u l=5.6u
xcfpn2 pgaten voutn cap_cmim w=5.6u l=5.6u
xcfpn3 pgaten voutn cap_cmim w=5.6u l=5.6u

* DUMMY RING
* 32 units around the 4 x 10 core, both plates tied to vss
xcdummy1 vss vss cap_cmim w=5.6u l=5.6u
xcdummy2 vss vss cap_cmim w=5.6u l=5.6u
xcdummy3 vss vss cap_cmim w=5.6u l=5.6u
xcdummy4 vss vss cap_cmim w=5.6u l=5.6u
xcdummy5 vss vss cap_cmim w=5.6u l=5.6u
xcdummy6 vss vss cap_cmim w=5.6u l=5.6u
xcdummy7 vss vss cap_cmim w=5.6u l=5.6u
xcdummy8 vss vss cap_cmim w=5.6u l=5.6u
xcdummy9 vss vss cap_cmim w=5.6u l=5.6u
xcdummy10 vss vss cap_cmim w=5.6u l=5.6u
xcdummy11 vss vss cap_cmim w=5.6u l=5.6u
xcdummy12 vss vss cap_cmim w=5.6u l=5.6u
xcdummy13 vss vss cap_cmim w=5.6u l=5.6u
xcdummy14 vss vss cap_cmim w=5.6u l=5.6u
xcdummy15 vss vss cap_cmim w=5.6u l=5.6u
xcdummy16 vss vss cap_cmim w=5.6u l=5.6u
xcdummy17 vss vss cap_cmim w=5.6u l=5.6u
xcdummy18 vss vss cap_cmim w=5.6u l=5.6u
xcdummy19 vss vss cap_cmim w=5.6u l=5.6u
xcdummy20 vss vss cap_cmim w=5.6u l=5.6u
xcdummy21 vss vss cap_cmim w=5.6u l=5.6u
xcdummy22 vss vss cap_cmim w=5.6u l=5.6u
xcdummy23 vss vss cap_cmim w=5.6u l=5.6u
xcdummy24 vss vss cap_cmim w=5.6u l=5.6u
xcdummy25 vss vss cap_cmim w=5.6u l=5.6u
xcdummy26 vss vss cap_cmim w=5.6u l=5.6u
xcdummy27 vss vss cap_cmim w=5.6u l=5.6u
xcdummy28 vss vss cap_cmim w=5.6u l=5.6u
xcdummy29 vss vss cap_cmim w=5.6u l=5.6u
xcdummy30 vss vss cap_cmim w=5.6u l=5.6u
xcdummy31 vss vss cap_cmim w=5.6u l=5.6u
xcdummy32 vss vss cap_cmim w=5.6u l=5.6u
.ends capsplit
