# Krevan datasheet

Krevan is a 1.5-bit, 80 MS/s front-end pipeline stage for the receive channels of a wearable
ultrasound patch chip, in IHP SG13G2 at 1.2 V. It samples a 1 Vpp differential input, resolves
one and a half bits with two StrongARM comparators, and amplifies the residue by about 1.85 with a
pseudo-differential class-AB inverter MDAC whose gates take their bias through switches. A
foreground calibration in SystemVerilog maps the coarse decision and a 14-bit back-end code back to
the input, so that gain error, offset and the amplifier's cubic term are removed. The topology
follows "A Low-Power Class-AB Residue Amplifier for a 12bit 500MS/sec Pipeline ADC with Digital
Calibration" (TU Delft, 2012), chapters 3 and 4.

We quote offsets and threshold errors before calibration and SNDR after it. Each figure names its
source: the model (the real-number model with parameters from block simulations at the corner),
the schematic, or the extracted MDAC core (capacitance only). Noise is an estimate from kT/C plus
.noise, since ngspice has no periodic noise analysis.

## Ports
| port | direction | meaning |
|---|---|---|
| `vinp`, `vinn` | in | differential input, 1 Vpp full scale about vcm |
| `voutp`, `voutn` | out | residue, to the next stage's sampling capacitors (a copy of Cs a side) |
| `dhi`, `dlo` | out | coarse decision, thermometer: D = dhi + dlo - 1 |
| `vrefp`, `vrefn` | in | references, vcm + 125 mV and vcm - 125 mV |
| `vcm` | in | common mode, vdd/2 |
| `ibias` | in | 10 uA bias current from the supply into the stage |
| `phi1`, `phi1e`, `phi2` | in | clocks, 1.2 V logic |
| `vdd`, `vss` | supply | 1.14 to 1.26 V |

The calibration logic (`krevan_calib`) takes `dhi`, `dlo` and the back-end code and returns the
calibrated input `x_out` four clocks later. Its ports, sequence and storage are described in the
calibration notes (doc/calibration.md, sections Ports, Sequence and Storage).

## Timing
The period is 12.5 ns. Edges are given at their 50% points from the start of a conversion.

| event | time |
|---|---|
| phi1 high (input tracks, gates biased, output reset) | 0.25 to 6.25 ns |
| phi1e falls: bench sampling edge | 6.00 ns |
| gate islands freeze (gate-bias switches under 0.4 V of gate drive) | 6.16 (ff_cold), 6.20 (tt), 6.27 ns (ss_cold) |
| comparator clock clkc rises | 8 to 29 ps after the freeze: 6.17, 6.22, 6.30 ns |
| comparator decisions reach the sub-DAC decode, 12 mV of overdrive or more | by 6.36 (ff_cold), 6.48 (tt), 6.75 ns (ss_cold) |
| sub-DAC level driven | from the buffered phi2 edge, about 7.1 ns; a later decision drives its level when it comes, never the previous one first |
| phi2 high (amplification, output drives the next stage) | 7.00 to 12.00 ns |
| residue taken by the next stage (its phi2e falls) | 11.90 ns |

The freeze, clock and decision times come from the `subadc` runs at each corner without mismatch
(`signoff sim signoff/krevan.toml subadc --corner tt,ss_cold,ff_cold --samples 0`, this landing);
the rows `clkc_after_freeze` and `decision_slack` hold both margins over the mismatch run. The
comparators decide on the plates after the freeze, so the aperture skew between the comparators and
the islands is the clock delay plus the comparator's integration (85 to 250 ps, pending
`aperture_skew`), which the 125 mV redundancy covers.

The next stage must have sampled the residue by 11.95 ns. The falling phi2 edge turns the
reference switches off, after which the gates lose Cs and the output moves. The next stage resets
its plates to vcm between its amplification and its tracking phase, so the residue carries almost
none of its previous sub-DAC level (`memory` bench, `load_memory` row).

## Results
The rows of the specification and the project's own rows, from the CI run of this landing
(`.ci/run` in a clean clone of commit 7af6828, `signoff run` of both configurations). The status
column names each figure's source. Threshold errors and offsets are before calibration, SNDR after
it. The converter's rows are in the README.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| `residue_gain` | >= 1.8, <= 2 | V/V | 1.874 | 1.886 | 1.857 | 1.873 | met, extracted core |
| `residue_gain_mismatch` | >= 1.8, <= 2, mean +/- 3 sigma of 30 | V/V | 1.871 to 1.878 |  |  |  | met, extracted core |
| `stage_tt` | >= 1.8, <= 2 | V/V | 1.874 |  |  |  | met, extracted core |
| `phase_margin` | >= 60 | deg | 108.4 | 109.7 | 109.4 | 108.0 | met, schematic parts with extracted wiring |
| `noise` | <= 300 | uV | 240.1 | 226.8 | 226.8 | 298.9 | met, extracted core |
| `threshold_error_high` | >= -80, <= 80, mean +/- 3 sigma of 30 | mV | 6.1 to 46.0 | 17.1 to 52.6 | 14.4 to 54.6 | -2.5 to 41.9 | met, extracted core |
| `threshold_error_low` | >= -80, <= 80, mean +/- 3 sigma of 30 | mV | 6.4 to 45.7 | 13.4 to 57.6 | 10.9 to 62.0 | -4.3 to 46.0 | met, extracted core |
| `power` | <= 1.2 | mW | 1.079 |  |  |  | met, extracted core |
| `bias_servo_margin` | >= 60 | deg | 86.8 | 84.5 | 89.5 | 86.0 | met, schematic, with the whole chain's load |
| `bias_startup` | <= 1000 | ns | 480.9 | 586.8 | 674.3 | 286.8 | met, schematic, with the whole chain's load |
| `sndr_calibrated` | >= 56 | dB | 63.15 | 63.98 | 62.82 | 62.56 | met, model with extracted-core parameters |
| `model_gain_agreement` | <= 0.02 | V/V | 0.0005 | 0.0013 | 0.0008 | 0.0017 | met, model against extracted core |
| `calibration_cubic` | <= 0.5 | LSB | 0.280 |  |  |  | met, model and RTL |
| `logic_bench` | 0 | count | 0 |  |  |  | met, RTL in Icarus |
| `flow_setup_slack`, `flow_hold_slack`, `flow_violations` | >= 0, >= 0, 0 | ns, ns, count | 0.994, 0.090, 0 |  |  |  | met, routed block (slow and fast corners, 5% derate; antenna violations counted) |
| `loop_gain_vs_baseline` | >= 2 (stretch) | dB | 2.81 | 2.68 | 2.56 | 3.04 | met, schematic (stretch) |
| `sndr_calibrated_stretch` | >= 59 (stretch) | dB | 63.15 | 63.98 | 62.82 | 62.56 | met, model (stretch) |
| `area_mdac_core` | reported (stretch) | um2 | 9467 |  |  |  | drawn (about 142 x 67 um) |
| `switch_hd3` | <= -62 | dBc | -100.4 | -94.3 | -96.5 | -107.5 | met, extracted core |
| `plain_tg_hd3` | reported (stretch) | dBc | -55.9 | -40.4 | -48.1 | -64.7 | plain TG into the same network, for comparison |
| `load_memory` | <= 50 | uV | 0.3 | 12.5 | 4.4 | 0.7 | met, extracted core |
| `oxide_stress` | <= 1 | V/V | 1.047 | 1.058 | 1.048 | 1.044 | missed, pending (schematic) |
| `clkc_after_freeze` | >= 0, mean - 3 sigma of 30 | ps | 30.2 to 50.3 | 45.1 to 79.7 | 48.2 to 80.4 | 18.5 to 30.8 | met, extracted core |
| `decision_slack` | >= 0, mean - 3 sigma of 30 | ns | 0.457 to 0.511 | 0.188 to 0.276 | 0.189 to 0.278 | 0.608 to 0.642 | met, extracted core |

The residue's offsets before calibration, from the gain fit of the `residue` bench on the extracted
core, were within 0.7 mV at every corner in the previous landing's CI run (commit 69f96f1); this
landing's runs print them beside each gain in the CI logs. The model's parameters at each corner (gain, loop gain, settling, cubic term, tracking delay,
thresholds, noise and memory) are printed by the `model` bench and described in the model notes
(doc/model.md).

## Power
The breakdowns in this section and the next predate this landing's repairs (inverter length, the
next-stage load, the replica for the whole chain) and were not rerun; this landing's totals are
under Results (1.079 mW, noise 226.8 to 298.9 uV).

At tt (1.2 V, 27 C) with a -1 dBFS input near 39 MHz, from `signoff sim benches/datasheet.toml
power_split --corner tt` (make datasheet at commit 33f4aea), schematic blocks with the extracted
core. The power row's total includes the bench's 10 uA bias current and the next-stage load's
switch boosters, which share the supply.

| block | power (uW) |
|---|---|
| MDAC core (both inverters) | 833.2 |
| switch boosters | 91.3 |
| clock generator | 47.5 |
| sub-DAC | 35.2 |
| bias replica | 19.6 |
| comparators (both) | 12.2 |
| bench bias current and next-stage load boosters | 33.2 |
| total | 1072.2 |

The power bench's own clock-generator figure (55 uW, a sum of the PMOS currents) differs from the
47.5 uW read here on the clock generator's supply branch, because the two methods count the
current into the clocked loads differently.

## Noise
Input-referred noise at 85 C, an estimate from kT/C plus .noise on the extracted core (`noise`
bench, CI run of commit 69f96f1). The phi1 terms are the charge sampled on the gate islands and
plates, the phi2 terms the output noise during amplification, both referred to the input by the
noise gain.

| term (uV rms) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| phi1 input switches | 97.3 | 93.0 | 93.0 | 101.2 |
| phi1 gate-bias switches | 125.6 | 118.5 | 118.5 | 135.9 |
| phi1 amplifier noise frozen at the opening | 36.2 | 36.2 | 36.2 | 37.1 |
| phi1 output reset switches | 52.9 | 50.6 | 50.6 | 54.8 |
| phi2 amplifier | 115.0 | 111.5 | 111.5 | 119.4 |
| phi2 reference switches | 58.3 | 61.6 | 61.6 | 56.8 |
| phi2 next-stage load switches | 93.2 | 90.5 | 90.5 | 95.8 |
| phi2 off switches and the rest | 15.4 | 15.0 | 15.0 | 16.0 |
| total | 234.3 | 226.3 | 226.3 | 245.0 |

ss_cold and ss_hot differ only in temperature, which the noise row fixes at 85 C, so their noise
is the same. The model takes the noise at its own corner's temperature (213.9 uV at tt, model bench in the same
CI run), and at
-1 dBFS the noise sets the calibrated SNDR: 20 log(0.315 V / 234 uV) is 62.6 dB.

## Calibration
The calibration learns one 64-breakpoint inverse table per sub-range from a slow full-scale ramp
and corrects each sample with one multiply. With a cubic error ten times the transistors' injected
into the model and its noise off, the worst calibrated error over 16384 static levels is 0.280 LSB
at 12 bits of 1 Vpp (114 LSB before calibration), at -120 mV where the sub-range's outer bin is
thin (`python3 tb/bench.py calib`, make datasheet at commit 33f4aea).
The tables hold only at the temperature and supply at which they were learnt, and a change of
either calls for a new calibration (calibration notes, Limits of use).

![calibration error](calibration_error.png)

The model in the loop gives a calibrated SNDR of 63.32 dB and an SFDR of 90.62 dB at tt, -1 dBFS
and 38.955 MHz over 8192 samples, against 35.79 dB uncalibrated (model bench at tt, make datasheet
at commit 33f4aea).

![residue transfer](residue_transfer.png)

![calibrated spectrum](calibrated_spectrum.png)

## SNDR against frequency and level
`make sweep` (commit 2e24860, tt parameters from the model bench) ran the model with the
calibration in the loop at eight frequencies at -1 dBFS and six levels near 39 MHz. Every point
ran. SNDR is flat with frequency, because the sampled noise (213.9 uV at 27 C) dominates, and
every point at -1 dBFS and above meets 56 dB. Below -3 dBFS the SNDR falls with the level, as
noise-limited SNDR does, and the points under 56 dB are recorded as such in doc/sweep_sndr.csv.

| sweep | frequency (MHz) | level (dBFS) | SNDR (dB) | SFDR (dB) |
|---|---|---|---|---|
| frequency | 1.006 | -1 | 63.33 | 90.76 |
| frequency | 9.971 | -1 | 63.31 | 90.59 |
| frequency | 21.982 | -1 | 63.33 | 90.66 |
| frequency | 38.955 | -1 | 63.32 | 90.62 |
| level | 38.955 | -40 | 24.35 | 51.43 |
| level | 38.955 | -20 | 44.34 | 71.81 |
| level | 38.955 | -10 | 54.30 | 79.20 |
| level | 38.955 | -3 | 61.32 | 88.21 |
| level | 38.955 | 0 | 64.37 | 91.33 |

![SNDR against frequency and level](sndr_frequency.png)

## Area
| part | area | source |
|---|---|---|
| MDAC core (drawn: inverters, split array with dummies, switch devices) | 9467 um2, about 142 x 67 um | `signoff run signoff/mdac_core.toml`, row `area_mdac_core` |
| calibration logic, die | 351,617 um2 (880.32 x 399.42 um) | `flow/run.sh` at commit 3df38f1 |
| of which the SRAM macro | 93,180 um2 | same run |
| of which 7,727 standard cells | 97,954 um2, 50% of the rows | same run |

The other analog blocks (boosters, comparators, sub-DAC, bias, clocks) are not drawn yet. The
calibration logic's die is set by the SRAM's 784 um width; its timing closes at 80 MHz over the
slow and fast corners with a 5% derate (0.994 ns of setup slack, 0.090 ns of hold slack, no
routing violation in that run), as the flow notes (doc/flow.md) describe.

![MDAC core layout](mdac_core_layout.png)

## Known limits
The open points stand in `signoff/pending`. Those that bear on use are the comparators' 30 to
100 ps decision after the sampling instant (the plan asked 50 ps, and the threshold rows are met
with it), the comparator's 837 ps decision at ss_cold with 5 mV of overdrive (the delay table
that `make tables` writes, sizing/tables/comparator_delay.csv), and the residue gain's small
margin (1.802) at the crossed corner of fast transistors, 1.14 V and 85 C (`make crossed`,
recorded in doc/crossed_corners.md).
