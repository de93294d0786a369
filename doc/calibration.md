# Foreground calibration

The calibration logic (`rtl/krevan_calib.sv`, module `krevan_calib`) turns the stage's coarse
decision and the 14-bit back-end code into a calibrated input. The coarse decision D picks one of
three sub-ranges, and each sub-range has its own inverse table of 64 breakpoints over the back-end
code (bin = code[13:8]). We learn the tables from a slow full-scale ramp whose input is known
(`ramp_x`), and then correct every sample with one multiply:

x = x_k + s_k (code - c_k)

where k is the sample's bin, c_k and x_k are the bin's centroid (mean code, mean input) and s_k is
the slope to the next centroid. Gain error, offset, the cubic term, comparator thresholds and the
next stage's held level are all learned, because the table is a map from code to input. Switch
distortion is not, because the ramp's slope is near zero, as the description of the model explains.

## Ports
| port | direction | meaning |
|---|---|---|
| `clk` | in | 80 MHz conversion clock |
| `rst_n` | in | synchronous reset, active low |
| `cal_ramp` | in | high while the calibration ramp is driven |
| `ramp_x[15:0]` | in | signed, the ramp's known input, 1 V/65536 a step (+/-0.5 V is +/-32768) |
| `dhi`, `dlo` | in | coarse decision of this sample (D = dhi + dlo - 1) |
| `code[13:0]` | in | back-end code of this sample |
| `x_out[15:0]` | out | signed calibrated input, same scale as `ramp_x` |
| `x_valid` | out | low in reset and until the tables are finished |

`ramp_x` and `cal_ramp` belong to the same sample as `dhi`, `dlo` and `code`. The parameter
`LEAST_COUNT` (default 32) sets the thin-bin limit. No port was added.

## Sequence
1. Reset. While `rst_n` is low, `x_valid` and `x_out` are 0 from the first clock edge on.
2. Clear. After reset every one of the 256 words is written with zero (256 clocks), so that no
   word read later is unknown. Samples are ignored meanwhile, so the ramp must start at least 258
   clocks after reset is released.
3. Fill. While `cal_ramp` is high, one sample in three clocks is accumulated into the word of its
   bin. The word is read on the first clock, held in the finishing pass's bin registers on the
   second and written back on the third, so that the adders stay off the path from the SRAM output
   to its input.
4. Finish. When `cal_ramp` falls, the finishing pass turns the accumulators into tables. It took
   about 14,500 clocks (181 us) in the benches.
5. Run. `x_valid` rises and stays high until the next reset. A new calibration always starts
   from reset.

The latency is the localparam `LATENCY` = 4: the sample whose (dhi, dlo, code) is taken at rising
edge n appears on `x_out` after edge n + 4.

| stage | edge | work |
|---|---|---|
| input registers | n | code, sub-range, ramp input |
| SRAM read | n + 1 | word of {sub-range, bin} |
| difference | n + 2 | code - c_k, with x_k and s_k |
| multiply | n + 3 | s_k (code - c_k) |
| output | n + 4 | add x_k, round and saturate to 16 bits |

## Storage
One single-port RM_IHPSG13_1P_256x64_c2_bm_bist holds both tables and accumulators, at address
{sub-range, bin} with sub-range 0, 1 and 2 for D = -1, 0 and +1. Words 192 to 255 are cleared and
never used. A_DLY is tied to 1, the BIST inputs are off and A_BM is all ones. The same tables in
flops would take about 12,000 of them, so the macro is used.

Fill layout (one word a bin while `cal_ramp` is high):

| bits | field | format |
|---|---|---|
| 12:0 | count | unsigned, stops at 8191 |
| 33:13 | sum of code[7:0] | unsigned, 21 bits |
| 62:34 | sum of `ramp_x` | signed, 29 bits |
| 63 | zero | |

A bin that reaches 8191 samples keeps them and ignores the rest. Its centroid is then that of the
first samples, which is still a point of the transfer, so a slow ramp does no harm.

Finished layout:

| bits | field | format |
|---|---|---|
| 17:0 | s_k | signed, input steps a code, 15 fraction bits (2.14 at the typical gain) |
| 37:18 | x_k | signed, input steps, 4 fraction bits |
| 55:38 | c_k | unsigned, codes, 4 fraction bits |
| 63:56 | zero | |

## Finishing pass
Each sub-range is walked from bin 0 to bin 63.

- A bin with fewer than `LEAST_COUNT` samples is skipped. With 235 uV of noise a centroid of 32
  samples still carries about 40 uV, and a thinner bin can sit so close to its neighbour that the
  slope between them is noise.
- For every other bin a sequential divider (one quotient bit a clock, 36 clocks) gives the mean
  code c_k and the mean input x_k, both rounded to 1/16.
- From the second valid bin on, the slope from the previous valid centroid to this one is
  divided out, and every word from the last one written up to this bin gets the previous
  centroid with that slope. Skipped bins between two valid ones are thus covered by the segment
  that spans them, and the bins below the first valid one get the first segment, extended down.
- After bin 63 the last valid centroid, with the slope from its inner neighbour, is written up to
  bin 63. The outer segment at each end is thus the line through the two innermost centroids.
- A sub-range with fewer than two valid bins gets the ideal transfer of gain 2 in all its words.
  The logic has no output that flags this.

Codes in bin k below c_k are extrapolated from segment k over up to half a bin. With the bench's
cubic this costs less than 0.3 LSB at 12 bits, and it keeps the correction at one SRAM read.

## Sub-range edges (design review, finding 7)
The finding showed three ways in which plain bin averages fail at an edge. Each is handled as
follows.

- A bin cut by a comparator threshold or by the ramp's end is only partly filled, so its mean
  input lies up to half a bin (about 8 mV) from the bin's middle. We pair that mean input with
  the bin's own mean code, so the breakpoint stays on the transfer wherever it falls.
- Codes above the last filled bin, or below the first, have no neighbour. The outer segments
  are extended from the two innermost centroids.
- Unwritten SRAM words read unknown. Every word is cleared after reset, and `x_valid` stays low
  until all 192 words of the tables are written.

The calib bench keeps a ramp whose span ends inside the outer bins (44% of the lowest bin of
D = -1 and 70% of the highest bin of D = +1 are filled) and fails if either share leaves 20 to 80%.
The comparator thresholds cut the lowest bin of D = 0 and D = +1 at 7% (skipped as thin) and the
highest bin of D = -1 and D = 0 at 48%.

## Verification
Both benches drive the real-number model of the stage (`model/krevan_stage.sv`) into the logic in
Icarus, with the kit's Verilog model of the SRAM (compiled with `FUNCTIONAL`). The stage takes the
project's typical parameters from `tests/cases/stage_typical.toml`. The ramp moves one step of
`ramp_x` (15.3 uV) a clock from -0.5 V to +0.5 V, which gives about 180 samples to a full bin.
`tb/bench.py` compiles and runs `tb/krevan_calib_tb.sv` and reads its log.

The logic bench (`make logic`, or `python3 tb/bench.py logic`) counts one failure for each failed
check.

| check | what it shows |
|---|---|
| `sram_pattern` | the kit's SRAM model, on a macro of its own, reads back two patterns in all 256 words, holds its output while idle and returns a word written on the clock before |
| `tables_at_valid` | when `x_valid` is first seen high, all 192 table words are known and finished |
| `valid_after_ramp` | `x_valid` stays low in reset, clear and fill, rises after the ramp's end and stays high |
| `static_sweep` | 4096 levels over the full scale track the input within 1.5 mV |
| `sine` | a -1 dBFS sine of 41 cycles in 4096 samples tracks within 1.5 mV, and within 0.4 mV rms |
| `reset_in_operation` | reset during operation, with unknown data inputs for 300 clocks, drops `x_valid` on the first edge and keeps it low for 2000 clocks without a ramp |
| `second_tables_at_valid`, `valid_after_second_ramp`, `second_sweep` | a second calibration after that reset starts from cleared words |
| `thin_bins` | a third calibration leaves bins under `LEAST_COUNT`, and they carry the segment of their valid neighbours |
| `unknown_outputs` | no X or Z on `x_out` or `x_valid` at any time after the first release of reset |

The tolerances sit well above the stage's noise (235 uV rms) and well below the error of a slope
of the wrong sign or twice its size. Trial runs of the logic bench with the RTL changed that way
read 8.9 mV and 4.1 mV on the static sweep.

For `thin_bins` the third ramp crosses -30 to +28 mV at 64 steps of `ramp_x` a clock, so bins 29 to
34 of D = 0 collect 2 or 3 samples each while their neighbours stay full. The counts are read from
the accumulators just after the ramp, with a limit of 32 held in the testbench. Every bin under
that limit must then hold the word of the nearest valid bin below it, or of the first valid bin
where none lies below. Codes 6912 to 9471 (bins 27 to 36 of D = 0) are also driven straight into
the logic after the first and the third calibration, and the two outputs must agree within
0.1 mV for every code. Driving codes keeps the stage's noise out of this figure. With the thin
bins skipped the outputs agreed within 0.061 mV in the runs below, while a centroid of 2 or 3
samples carries 140 to 170 uV of noise.

The calib bench (`python3 tb/bench.py calib`) injects a cubic of -0.2 /V^2 (ten times the
typical -0.02) with the noise off, so that the figure is the table's own error. It calibrates
over the full scale and then steps a static sweep of 16384 levels over +/-0.5 V. It prints the
worst |x_out - input| in LSB at 12 bits of 1 Vpp (244.1 uV), `cubic_err_lsb`, and beside it the
error of reading the codes back with the ideal gain of 2 and no table, `uncal_err_lsb`.

Figures from `signoff sim signoff/krevan.toml logic --corner tt --samples 0 -j 1 --out
build/sim-logic` and the same for calib, on one thread:

| bench | figure | value | limit | wall time |
|---|---|---|---|---|
| logic | `failures` | 0 | 0 | 25 to 33 s |
| calib | `cubic_err_lsb` | 0.280 | 0.5 | 16 s |
| calib | `uncal_err_lsb` | 114.06 | | |

The worst calibrated error lies at -120 mV, in the thin lowest bin of D = 0, whose codes are
extrapolated from the next two centroids. Full bins stay within 0.2 LSB. In the logic bench the
static sweep's worst error was 0.94 mV and the sine's 0.79 mV, with 0.235 mV rms. The thin-bin
check found 6 bins of 2 to 31 samples, all inside the stretch and none unlike its neighbour, and a
worst difference of 0.046 mV.

`python3 tb/bench.py logic` on a copy of commit 7c99e3e under build/ with `LEAST_COUNT` set to 2 in
the RTL counted 1 failure (`thin_bins`). The six thin bins held their own words, and the outputs
differed from the first tables by up to 0.351 mV. Copies with the stage's seed set to 2 and 3 read
0.061 and 0.046 mV as built, and 0.259 and 0.183 mV with `LEAST_COUNT` at 2.

The planted fault `breakpoint_at_bin_middle` puts each breakpoint at its bin's middle code
instead of the bin's mean code. Full bins stay within 0.3 LSB, but the bins cut by an edge move
by up to half a bin. The same `signoff sim` of calib on a copy with the patch applied read 10.4 LSB
(row `calibration_cubic` missed), and the logic bench counted 4 failures (static sweep 2.4 mV,
sine 2.7 mV, second sweep 2.2 mV, and 3.3 mV in `thin_bins`, whose stretch cuts bins 28 and 35
of D = 0). The thin-bin figure is from `python3 tb/bench.py logic` on a copy of commit 7c99e3e.

## Limits of use
- The ramp must cover the full scale. A ramp from -0.4925 V left 7.5 mV below it to the
  extended segment, and the calib bench read 0.63 LSB at -0.5 V.
- Every bin must collect at least `LEAST_COUNT` samples at one in three clocks, so the ramp
  must move less than about 87 uV a clock (5.7 steps of `ramp_x`). A slower ramp is always fine.
- The tables hold at the temperature and supply of the ramp. The residue gain moves with both
  (1.886 at ss_cold against 1.857 at ss_hot, which differ only in temperature; `residue_gain` row,
  CI run of commit 7af6828). Tables learnt at a gain G_cal and used at G_run leave each sample an
  error of (G_run / G_cal - 1)(s - D Vr/2), with s, D and Vr as in the model notes, which can
  take the calibrated SNDR under 56 dB. No bench of the project runs this case. The calibration
  must be run again after either the temperature or the supply changes.
