Krevan load memory: residue change when the next stage's held sub-DAC level flips
.include ../spice/krevan_stage.spice
.include nextload.spice
.include stage_ports.spice

* INPUT
* 200 mV differential (sub-range +1, residue about -100 mV) from 1 ns on, held for all five
* conversions; the operating point is taken at zero input, as in the residue bench
vdiff vdiff 0 pwl(0n 0 1n 0.2)

* NEXT-STAGE DECISIONS
* +1, then -1 for conversion 3 alone, as near 39 MHz where residues alternate
vd2 d2 0 pwl(0n 0 1n 1 34n 1 34.05n -1 46.5n -1 46.55n 1)

.control
set num_threads=1
save voutp voutn
tran 100p 62.5n
* read just before each falling phi2 edge, as in the residue bench
let vout = v(voutp) - v(voutn)
meas tran before find vout at=36.95n
meas tran flipped find vout at=49.45n
meas tran after find vout at=61.95n
* Conversions 2 and 4 hold the same level, so their mean takes out the stage's slow drift from
* its operating point. The held level moved by 500 mV differential: per 250 mV step, referred to
* the input by the ideal gain 2.
let error_uv = abs(flipped - (before + after)/2) / 2 / 2 * 1e6
let drift_uv = abs(after - before) / 2 * 1e6
echo "error_uv = $&error_uv"
echo "drift_uv = $&drift_uv"
.endc
.end
