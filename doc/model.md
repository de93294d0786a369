# Real-number model of the stage

`model/krevan_stage.sv` converts one sample a clock. The testbench hands it each sample's value at
the sampling instant and the input's slope there, and the model returns the coarse decision and a
14-bit back-end code of the residue. Every parameter is measured at the corner by block
simulations of the stage's own cells (the extracted `mdac_core` among them), so that the model's
gain and the transistor residue gain are two independent figures, and so that the calibration
meets the errors that the circuit makes.

## Equations
For a sample of value v and slope dv/dt (differential volts):

- sampled value: s = v - d(v) dv/dt + n, with d(v) = d0 + d1 v + d2 v^2 and n gaussian with the
  input-referred rms noise
- decisions: dhi = s > thr_hi, dlo = s > thr_lo, D = dhi + dlo - 1
- amplified value: a = G_inf T/(1 + T) (1 - exp(-t_amp/tau)) (s - D Vr/2 + m L), with
  t_amp = 4.95 ns from the rise of phi2 to the read-out, Vr = 0.5 V and L the next stage's
  decision on the previous residue (+1 above Vr/4, -1 below -Vr/4, else 0)
- residue: r = a + c3 a^3 + offset
- code: floor((r + Vr)/(2 Vr) 2^14), held within 0 and 16383

The switch term is the tracking delay times the slope, so it vanishes on the slow calibration
ramp just as in the circuit, and the calibration can't learn it. The memory term m L is the share
of the next stage's held level that reaches the residue. On the ramp L follows the sample's own
residue and the tables learn it; near 39 MHz successive levels differ and the rest stays.

| plusarg | term | unit |
|---|---|---|
| `g_inf`, `loop_gain` | G_inf, T | V/V |
| `tau_ns` | tau | ns |
| `cubic` | c3 | 1/V^2 of the residue |
| `offset_mv` | offset at the residue | mV |
| `delay_ps`, `delay_lin_ps`, `delay_quad_ps` | d0, d1, d2 | ps, ps/V, ps/V^2 |
| `noise_uv` | input-referred rms noise | uV |
| `thr_hi_mv`, `thr_lo_mv` | thresholds at the sampled value | mV |
| `memory_uv` | m, input-referred, per 250 mV step of the next stage's level, signed | uV |
| `seed` | noise seed | |

## Where each parameter comes from
The `model` bench (`model/bench.py`, a command bench listing mdac_core, switch_boost, strongarm,
subdac, bias_replica and clkgen) builds every deck from sign-off's header and cell netlist, so the
core is the extracted one. It drops the decks' own copies of the cells and runs ngspice on one
thread with the kit's OSDI models.

| parameter | deck | fit |
|---|---|---|
| G_inf, T | `model/phase2.sp`, .ac at 1 MHz | G_cl from the references to the output of mdac_core in phi2; T by Middlebrook's voltage and current injection; G_inf = G_cl (1 + T)/T |
| tau | `model/settling.sp`, conversion 1 | straight line through log of the distance to the final value, from 30% down to 0.3% of a 20 mV step |
| c3, offset | `model/settling.sp`, conversion 2 | cubic fit of the residue against the plates' ideal residue over a slow sweep |
| d0, d1, d2 | `benches/switch.sp` | least squares of source minus plate against d(v) dv/dt at the 24 sampling instants |
| thr_hi, thr_lo | `benches/subadc.sp` and its post script | nominal threshold plus the mean of the rising and falling crossing errors |
| noise | `benches/noise.sp` and its post script | `vn_in_uv` at the corner's own temperature |
| m | `benches/memory.sp` | signed residue change per step of the held level, over the closed-loop gain |
| transistor gain | `benches/residue.sp` and its post script | `krevan.gainfit` over the staircase |

The fits are in `krevan/modelfit.py` with known-answer and damaged-input cases in
`tests/test_model.py`.

### Gain and loop gain
The phi2 deck holds mdac_core as it stands in the amplification phase: sub-DAC switches with
decision +1, the next-stage load through its bootstrapped switch, every core switch off, and the
islands and outputs held at their DC point through 1 GH inductors. One copy has all four loops
closed and gives G_cl. In a second copy the bench moves each inverter's drains onto a port of
their own (`mdac_core_split`, made from the supplied netlist by `model/decks.py`), so each side
is broken between inverter and network as in the loops bench, while every Cgd and every wire of
the extracted core stays where it is. Both sides are driven in opposite phase, so T is the
differential loop gain. The split copy with its injection sources at zero must give the same G_cl
as mdac_core to 1e-4, or the bench fails. The model's product G_inf T/(1 + T) is then G_cl by
construction, whatever error T carries.

### Settling and static transfer
The settling deck runs the core with its boosters, sub-DAC and next-stage load on bench clocks,
and diode-connected amplifier copies for the bias. Conversion 0 starts the boosters, which need a
rising edge. Conversion 1 samples 20 mV and gives tau. Conversion 2 samples 250 mV with decision +1
and sweeps the references apart and back over 120 ns, so that the residue covers +/-0.55 V. The
fit takes the residue against 0.25 V minus the plate difference, with a term in its rate for the
amplifier's lag, and leaves out 3 ns after each corner of the sweep. It uses the plates rather
than the reference sources because the vrefp switch lags at the sweep's low end (see
doc/failures.md). The cubic leaves about 0.3 mV rms of higher-order residue at the output, which
is static and so taken out by the calibration.

### Switch
The switch deck runs with a control block of the bench's own that also writes the source. The
tracking error at the sampling instants fits d(v) with about 0.1 mV rms left, most of it a linear
memory of the previous sample (the plate's slow tail after each jump at the start of phi1), which
is a gain and phase change of the tone and no distortion. The modelled HD3 is 6 to 18 dB below
the switch deck's own figure (-104 against -98 dBc at tt, -100 against -91 dBc at ss_cold), both
far below the noise.

## Model gain and calibrated SNDR
We run the model in Icarus (`iverilog -g2012`, `model/stage_tb.sv`) with each corner's
parameters and seed 1.

- Gain: the residue deck's six levels, 64 samples each, the first four of each level left out
  and the rest averaged, fitted by `krevan.gainfit`. `gain_diff` is its distance from the residue
  deck's gain.
- Uncalibrated SNDR: 8192 samples of a -1 dBFS tone of 3989 cycles (38.955 MHz), read back as
  D Vr/2 + r/2.
- Calibrated SNDR: reset, 300 idle samples while the logic clears its SRAM, the ramp of one
  `ramp_x` step a clock from -0.5 V to +0.5 V less one step with `cal_ramp` high, then the tone for
  20,000 samples while the tables are finished (about 14,300 clocks) and 8192 more that make the
  record. Every sample of the record must have `x_valid` high. `rtl/krevan_calib.sv` runs with the
  kit's SRAM model, compiled with `FUNCTIONAL`, never copied.

Error terms, input-referred rms: the noise parameter; the distortion, from the tone through d(v)
alone; the memory, m times the rms change of L from one sample to the next; the quantization,
one 14-bit step of the residue over the square root of 12 and the gain. The calibration term is
what the calibrated tone's error holds beyond those four, and reads 0 where the record's noise
came out below its nominal rms.

## Figures
Runs of `signoff sim signoff/krevan.toml model --corner CORNER --samples 0 -j 1 --out
build/sim-model` at commit 610020c after `make layout`, one thread each (tt alone, the other
three two at a time):

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| G_inf | 2.3245 | 2.3253 | 2.3253 | 2.3236 |
| T | 3.957 | 4.156 | 3.882 | 3.940 |
| G_cl | 1.8556 | 1.8743 | 1.8490 | 1.8533 |
| tau (ns) | 0.490 | 0.583 | 0.615 | 0.408 |
| c3 (1/V^2) | -0.027 | -0.031 | -0.040 | -0.021 |
| offset (mV) | -0.085 | -0.066 | -0.083 | -0.085 |
| d0 (ps) | 60.4 | 74.2 | 78.1 | 49.5 |
| d1 (ps/V) | -0.12 | 0.02 | 0.02 | 0.00 |
| d2 (ps/V^2) | -0.51 | 0.82 | 0.69 | 0.14 |
| noise (uV, at the corner's temperature) | 213.9 | 197.6 | 226.3 | 213.0 |
| thr_hi, thr_lo (mV) | 125.1, -125.2 | 125.4, -125.2 | 125.4, -125.3 | 130.9, -131.0 |
| m (uV) | 6.6 | 19.1 | 44.7 | -8.0 |
| model gain | 1.8497 | 1.8671 | 1.8402 | 1.8486 |
| transistor gain | 1.8489 | 1.8672 | 1.8394 | 1.8445 |
| `gain_diff` (max 0.02) | 0.0008 | 0.0001 | 0.0008 | 0.0041 |
| `sndr_uncal_db` | 35.79 | 36.91 | 35.26 | 35.87 |
| noise, distortion, memory, quantization (uV) | 213.9, 2.9, 10.1, 9.5 | 197.6, 3.2, 29.1, 9.4 | 226.3, 2.7, 67.8, 9.5 | 213.0, 0.5, 12.1, 9.5 |
| calibration term (uV) | 15.3 | 0 | 0 | 18.9 |
| SFDR (dB) | 90.6 | 91.4 | 84.7 | 90.6 |
| `sndr_db` (min 56, stretch 59) | 63.32 | 63.99 | 62.73 | 63.35 |
| run time (s) | 112 | 143 | 132 | 135 |

The noise row's 85 C applies to `noise` alone: the model takes each corner's own temperature,
so tt reads 213.9 uV here against 234.3 uV in the noise row. At ss_hot (85 C) the two agree.
The thresholds are those at zero slope. The comparators decide 30 to 100 ps after the islands
freeze, so at the 39 MHz slope each crossing moves by about 3 to 12 mV (printed as
`thr_hi_rise_mv` and the like), which the model leaves out and the redundancy covers.

## Run time
The block decks take 89 to 114 s of a run and Icarus 6 to 11 s. The heaviest are the reused
residue and subadc decks (16 to 29 s each), which we run as they are. We cut our own settling
deck to a 200 ps step limit and a 120 ns sweep (9 to 12 s). The bench's time-out is 5 minutes,
about twice the slowest run (146 s of wall time at ss_cold).

## Planted fault
`input_booster_crossed` connects the n-side input booster to vinp, as a copy of the p-side line
would. The n-side switch's gate then follows the other input, its resistance moves with the
differential signal, and the fitted d1 and d2 grow to hundreds of ps/V and ps/V^2. It is caught
by `sndr_calibrated` at every corner. The same `signoff sim` on a copy under `build/fault-crossed`
with the patch applied (commit 801241a) read:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| switch deck HD3 (dBc) | -48.0 | -38.4 | -41.8 | -55.0 |
| model HD3 (dBc) | -48.0 | -41.0 | -42.6 | -54.7 |
| `sndr_db` | 42.91 | 36.12 | 37.77 | 48.82 |
| `gain_diff` | 0.0065 | 0.0895 | 0.0238 | 0.0090 |

The crossed booster also lowers the residue deck's gain at the slow corners (1.778 against 1.867
at ss_cold, 1.816 against 1.839 at ss_hot), so `model_gain_agreement` misses there as well.
