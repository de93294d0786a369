# Krevan

Krevan is a 1.5-bit, 80 MS/s front-end pipeline stage for the receive channels of a wearable
ultrasound patch chip, in IHP SG13G2 at 1.2 V, and the 12-bit class pipeline converter that it
fronts. The stage's residue amplifier is a pseudo-differential class-AB inverter whose NMOS and
PMOS gates take their bias through switches during sampling, so the usual level-shift capacitors
are gone. Cs and Cf are split in halves, and each side closes one loop through each gate. The
residue is corrected by a foreground digital calibration, and the stage's target is a calibrated
SNDR of 56 dB within 1.2 mW. The topology follows the thesis "A Low-Power Class-AB Residue
Amplifier for a 12bit 500MS/sec Pipeline ADC with Digital Calibration" (TU Delft, 2012), chapters
3 to 5.

Behind the stage, a second stage at half scale, eight quarter-scale stages (3 to 10) and a 3-bit
flash form a 10-bit back end at transistor level, so that the stage is proven in a real pipeline.
Every stage from 2 on holds its output common mode with a slow servo onto its PMOS gate-bias level,
refers its comparator thresholds to its own plates' common mode, resets its plates to vcm before it
tracks and isolates them before the previous stage lets go. Even stages run on swapped phases. A
digital alignment and a weighted correction (`rtl/krevan_align.sv`, `rtl/krevan_correct.sv`) turn
the decisions into the back-end word that the calibration takes.

Every block is hand-written transistor-level SPICE (sg13_lv MOS and cap_cmim). The stage's MDAC
core is drawn by script, DRC and LVS clean, and every bench that uses it simulates its extracted
netlist (capacitance only). The other blocks are simulated as schematics. A real-number
SystemVerilog model of the stage takes its parameters from block simulations at each corner, and
the foreground calibration (SystemVerilog, one SRAM macro) runs behind it in Icarus and through the
kit's stock OpenROAD flow. The datasheet is `doc/datasheet.md`.

The specification asks for transmission-gate sampling switches. Here every sampling switch is a
bootstrapped NMOS, because a plain transmission gate's on-resistance swings about tenfold over the
input range: the `switch` bench samples through a plain TG of the bootstrapped switch's mid-scale
on-resistance into the same network beside the real one, and reads its HD3 (`tg_hd3_dbc`, under
Results) against the bootstrapped switch's (`hd3_dbc`).

## Block diagram
The stage:
```
 vinp,vinn ─┬─► mdac_core ─────────────────────────────► voutp,voutn ──► next stage (bench: a copy
            │   input switches, split Cs/Cf, class-AB  ▲                 of its whole input side,
            │   inverters, gate-bias and reset         │ vbn,vbp         plates reset to vcm)
            │   switches (drawn)                       │
            │      ▲ boosted switch gates               │
            └─► switch_boost ◄── p1, p1e                │
       platep,platen │ ▲ (Cs input plates)             │
                     ▼ │                               │
  strongarm x2 ──► subdac (decode of the return-    bias_replica ◄── ibias (10 uA), vcm
  (+/-125 mV) set,rst    to-zero decisions, 3-level        │ vbn, vbp to every stage
       ▲ clkc            reference switches) ▲ p2          ▼
  clkgen ◄── phi1, phi1e, phi2 (bench clocks); buffers, complements, comparator clock
```

The converter (`spice/krevan_converter.spice`):
```
 vin ─► stage 1 ─► stage 2 ─► stage 3 ─► ... ─► stage 10 ─► flash (3 b, 7 comparators)
        krevan_    scaled_     scaled_           scaled_
        stage      stage 1/2   stage 1/4         stage 1/4
        phi1,2     phi2,1      phi1,2            phi2,1
          │ D1        │ D2        │ D3              │ D10       │ F
          ▼           ▼           ▼                 ▼           ▼
        krevan_align: half-period delays, one word a conversion
          ▼
        krevan_correct: x_be = sum w_k D_k + w_f F (weights as inputs)
          ▼
        krevan_calib: stage 1's inverse tables ─► x_out
```

| block | file | content |
|---|---|---|
| mdac_core | `spice/mdac_core.spice`, drawn by `layout/mdac_core.py` | bootstrapped input switch devices, split array with its dummy ring (`capsplit`), two inverters (`classab_amp`), gate-bias and output-reset switch devices (`spice/tgate.spice`), injection compensation; every switch gate, gate island and gate-bias terminal is a port |
| switch_boost | `spice/switch_boost.spice` | the eight gate boosters of the core's switches |
| strongarm | `spice/strongarm.spice` | StrongARM comparator with a reduced reference pair, return-to-zero decision and NOR latch |
| subdac | `spice/subdac.spice` | decode of the return-to-zero decisions, plate reset, reference switches of both plates, scaled for the later stages |
| bias_replica | `spice/bias_replica.spice` | replica inverter held at vcm by a servo, vbn and vbp decoupling for the whole chain |
| clkgen | `spice/clkgen.spice` | clock buffers and complements, comparator clock |
| baseline_ls | `spice/baseline_ls.spice` | the level-shift-capacitor MDAC at equal current with the same switches (baseline, schematic only) |
| krevan_stage | `spice/krevan_stage.spice` | the stage's top level |
| scaled_stage | `spice/scaled_stage.spice` | stages 2 to 10 at a scale of 1/2 or 1/4: stage 1's boosters, comparators and sub-DAC with the blocks below |
| scaled_core | `spice/scaled_core.spice` | the scaled split array, inverters (L 0.3 um, stage 1's finger density) and switch devices; PMOS islands biased from vbpk |
| scaled_clkgen | `spice/scaled_clkgen.spice` | the scaled stage's own clock buffers, early input-switch edge, plate reset latch and comparator clock |
| cm_servo | `spice/cm_servo.spice` | output common-mode sense late in amplification, held error and OTA driving vbpk |
| plate_refs | `spice/plate_refs.spice` | comparator references on capacitors to both plates, reset with the plates |
| flash | `spice/flash.spice` | the 3-bit flash after stage 10 |
| krevan_converter | `spice/krevan_converter.spice` | the converter's top level |

![MDAC core layout](doc/mdac_core_layout.png)

## Results
Every figure below comes from one CI run, `.ci/run` (`make test`) in a clean clone of commit
7af6828 on 2026-12-20 with an empty HOME, which took 62 minutes on 8 cores (228 core-minutes of CPU, against
the 200 allowed: pending `ci_time`). `signoff run signoff/mdac_core.toml` ended SIGNOFF PASS
and `signoff run signoff/krevan.toml` ended SIGNOFF OPEN, with every failing item on
`signoff/pending`. A later clean clone of a27a02b on 2026-12-21 stopped at pytest, where
`test_static_transfer_of_a_known_cubic` failed on this host (design review finding 33); the
model's fits now scale their columns. The latest CI run, a clean clone of a694715 on 2026-12-21
(8 cores, empty HOME), passed pytest (238 tests), ended SIGNOFF PASS on the core and SIGNOFF
OPEN on the stage with the same failing items, and printed the same values as the rows below; it
took 34.6 minutes on 8 cores and 129 core-minutes of CPU (the run of d3b27b5 before it 38.2
minutes and 150 core-minutes). The MDAC core is extracted in every row that uses it (residue, noise, memory,
power, subadc, switch, model). The loops bench rebuilds the phi2 network from the core's schematic
parts with the drawn core's extracted wiring, the baseline bench from the schematic parts with
wire-load estimates, and every other block is schematic. The model rows come from the real-number
model, whose parameters the model bench measures at each corner on the same netlists, and the
calibration rows from the RTL in Icarus. Rows with samples give mean - 3 sigma to mean + 3 sigma of
30 fixed-seed mismatch samples. Noise is an estimate from kT/C plus .noise at 85 C from 10 kHz, not a
periodic noise analysis.

The stage (the specification's rows and the project's own):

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

`switch_hd3`, `plain_tg_hd3`, `load_memory`, `oxide_stress`, `clkc_after_freeze` and
`decision_slack` are the project's own rows. The drawn core's own configuration holds its
closed-loop phi2 gain (`core_gain`, 1.877 to 1.883 at tt, ss_hot and ff_cold, within 1.80 to
2.00) with DRC and LVS. The residue gain at fast transistors, 1.14 V and 85 C is 1.829 to 1.835 over
30 mismatch samples (`make crossed_mismatch`, run while designing). With the converter's input common
mode at vcm +/- 30 mV the stage's output common mode lies 89.5 mV below to 50.3 mV above vcm (`make
common_mode`, run while designing), the window that stage 2's common-mode rows take.

The converter, at tt (the project's own rows; the scaled stages' benches drive each stage from a
real previous stage or bench source and load it with a real next stage):

| Row | Limit | Unit | tt | Status |
|---|---|---|---|---|
| `scaled_gain_half` | >= 1.8, <= 2 | V/V | 1.869 | met |
| `scaled_gain_quarter` | >= 1.8, <= 2 | V/V | 1.824 | met |
| `scaled_residue_range_half` | <= 500 | mV | 373.8 | met |
| `scaled_residue_range_quarter` | <= 500 | mV | 365.4 | met |
| `scaled_gain_even_quarter`, `scaled_residue_range_even_quarter` | >= 1.8, <= 2; <= 500 | V/V, mV | 1.855, 102.0 | met (an even quarter stage behind an odd one) |
| `scaled_cm_gain_half` | <= 0.5 | V/V | -0.120 | met |
| `scaled_cm_gain_quarter` | <= 0.5 | V/V | -0.062 | met |
| `scaled_out_cm_lo_half` | >= -30, <= 30 | mV | 3.6 | met |
| `scaled_out_cm_hi_half` | >= -30, <= 30 | mV | -18.0 | met |
| `scaled_out_cm_lo_quarter` | >= -30, <= 30 | mV | 5.0 | met |
| `scaled_out_cm_hi_quarter` | >= -30, <= 30 | mV | -2.4 | met |
| `scaled_cm_settled_half` | <= 5 | mV | 2.66 | met |
| `scaled_cm_settled_quarter` | <= 5 | mV | 3.18 | met |
| `scaled_thr_hi_half` | <= 80 | mV | 5.2 to 25.3 | met |
| `scaled_thr_lo_half` | <= 80 | mV | 10.3 to 25.3 | met |
| `scaled_thr_hi_quarter` | <= 80 | mV | 6.3 to 26.7 | met |
| `scaled_thr_lo_quarter` | <= 80 | mV | 6.3 to 26.7 | met |
| `scaled_memory_quarter` | <= 50 | uV | 65.6 | missed, pending |
| `scaled_power_half` | <= 0.55 | mW | 0.599 | missed, pending |
| `scaled_power_quarter` | <= 0.31 | mW | 0.362 | missed, pending |
| `flash_thresholds` | <= 62.5 | mV | 15.5 | met |
| `converter_overrange` | 0 | count | 0 | met |
| `converter_error` | reported (stretch) | LSB | 40.6 | reported (stretch) |

The converter bench measures the gains on each scale's own deck (1.8739, 1.8695 and 1.8241),
reconstructs six static levels through all ten stages and the flash on transistors, and prints
every stage's residue. No residue leaves +/-Vr, but the residues die out beyond stages 5 to 7 on
every level, the stages meet 18 of their 30 sub-ranges, and the worst error is 40.6 LSB at 12 bits
(pending `converter_common_mode`: a scaled stage passes a common-mode step on within the conversion
at about twice its size, faster than its servo corrects it). The converter deck took 31.6 min of
the bench's 35.5 min on one thread in the CI run of 7af6828, 17.3 of 19.7 min in that of
d3b27b5 and 15.7 of 18.1 min in that of a694715, against the plan's 15 (pending
`converter_bench_time`).

Planted faults: `swapped_references` is caught by `residue_gain`, `input_booster_on_vcm` by
`switch_hd3`, `input_booster_crossed` (the n-side input booster on vinp) by `sndr_calibrated`,
the logic fault `breakpoint_at_bin_middle` by `calibration_cubic`, the scaled stages' fault
`cm_sense_reversed` (the common-mode servo's inputs swapped) by `scaled_out_cm_hi_quarter`, and the layout fault `feedback_unit_wrong_row` by LVS in `signoff/mdac_core.toml`.
`slow_load_switch` is not caught by `phase_margin` (a resistive load switch adds phase lead) and is
listed as a miss.

The datasheet (`doc/datasheet.md`) carries the timing, the power and noise breakdowns, the area, the
plots of the residue, the calibrated spectrum, the SNDR against frequency and level, and the
calibration's error.

## Commands
| command | what it does |
|---|---|
| `make sim` | the main job: draws the core and runs the converter on transistors and the whole stage at tt in one `signoff sim` call, printing the converter's reconstruction error and every stage's residues, the stage's residue gain, supply power and sub-ADC thresholds, and the model's calibrated SNDR |
| `make test` | the tests: pytest on the measurement code and the sizing look-up, `signoff run` of `signoff/mdac_core.toml` and `signoff/krevan.toml`, and the pending list (`.ci/run` calls this) |
| `make model`, `make logic`, `make flow` | the model bench at tt, the calibration's self-checking logic bench, and the calibration logic through the OpenROAD flow |
| `make datasheet`, `make sweep` | the datasheet's runs at tt and its plots in `doc/`, and the SNDR sweeps against frequency and level (`doc/sweep_sndr.csv`), outside CI |
| `make converter` | the converter bench alone at tt |
| `make crossed`, `make crossed_mismatch`, `make common_mode` | the crossed corners, 30 mismatch samples of the residue at fast transistors, 1.14 V and 85 C, and the stage's residue with the input common mode at vcm +/- 30 mV, outside CI |
| `make layout`, `make layout_plot` | draws the MDAC core into `build/layout`, and redraws `doc/mdac_core_layout.png` |
| `make tables` | regenerates the sizing tables in `sizing/tables` from ngspice sweeps |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python
module in `$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT` (its SRAM macro's views among them)
and Python 3 with the packages in `requirements.txt` (both make targets install them first). The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on `signoff/pending`, which lists each unmet figure and each part of the
specification not built yet. pygmid serves the gm/ID look-up (`sizing/lookup.py`).

## Layout of the repository
| folder | content |
|---|---|
| `spice/` | the blocks, one subcircuit a file |
| `layout/` | the MDAC core's layout script |
| `benches/` | ngspice decks, one a bench, their fixtures (`stage_ports.spice`, `nextload.spice`, `switches.spice`, `scaled_ports.spice`, `converter_ports.spice`), post scripts, the converter bench (`converter.py`) and the crossed-corner configuration |
| `model/` | the real-number model of the stage, its bench and the block decks that measure its parameters |
| `rtl/`, `tb/` | the calibration logic, the converter's alignment and correction, and their logic and calib benches |
| `flow/` | the OpenROAD flow of the calibration logic |
| `datasheet/` | the datasheet's plot generator and the long sweeps |
| `krevan/` | measurement code: residue gain fit, coherent tone analysis, threshold crossing, sampled charge, edge times, device stress, model fits, calibration error and the converter's reconstruction |
| `sizing/` | gm/ID, switch and delay tables with their generator (generated files) |
| `signoff/` | the sign-off configurations, the locked limits, the pending list and the planted faults |
| `doc/` | design failures, the design review table, crossed corners, the model's description, the layout picture |
