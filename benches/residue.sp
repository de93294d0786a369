Krevan residue: static staircase over the three sub-ranges, whole stage with its next-stage load
.include ../spice/krevan_stage.spice
.include nextload.spice
.include stage_ports.spice

* INPUT STAIRCASE
* two levels a sub-range, one a conversion, each changed just after the sampling instant;
* conversion 0 lets the bias lines settle from the operating point and is not read. The operating
* point is taken at zero input: with the drawn core it failed at sf from -0.45 V.
vdiff vdiff 0 pwl(0n 0 1n -0.45 19n -0.45 19.05n -0.22 31.5n -0.22 31.55n -0.08 44n -0.08 44.05n 0.08
+ 56.5n 0.08 56.55n 0.22 69n 0.22 69.05n 0.45)

* NEXT-STAGE DECISIONS
* on a slow ramp the previous residue equals the present one, so the load holds the level
* that the next stage takes for this level's ideal residue
vd2 d2 0 pwl(0n 0 1n -1 21.5n -1 21.55n 0 34n 0 34.05n -1 46.5n -1 46.55n 1 59n 1 59.05n 0 71.5n 0
+ 71.55n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vinp vinn voutp voutn dhi dlo vdd
tran 100p 87.5n
let vin = v(vinp) - v(vinn)
let vout = v(voutp) - v(voutn)
let voutcm = (v(voutp) + v(voutn))/2
let hi = v(dhi)
let lo = v(dlo)
let supply = v(vdd)
wrdata residue.txt vin vout voutcm hi lo supply
.endc
.end
