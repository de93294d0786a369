# Design failures

Each entry is a failure met while designing the first cut, with its cause and its fix (or what
stays open). Figures name the bench and corner that gave them.

## MDAC core
- **Input switch distortion.** The plain 48/96 um transmission gate gave HD3 of -53 dBc at tt
  (`switch` bench), against -70 dBc planned. Its resistance rises 2.5 times at mid-scale; a linear
  480 fF load gives the same figure, so the switch sets it. Doubling the width reached -59 dBc and
  wider was worse, because the junction capacitance grows with it. Fix: a constant-Vgs
  bootstrapped NMOS gate (second pass, see below).
- **Loop gain below plan.** The loop gain T was 4.5 (13.1 dB, `loops` at tt) against the plan's 7
  to 9. Cause: switch junction capacitance on the gate nodes and the inverters' output conductance.
  The 7:3 capacitor ratio still gives a residue gain of 1.87 to 1.91.
- **Settling time constant over budget.** About 1.0 ns at tt and 1.2 ns at ss_hot (from the loop
  crossover) against 0.7 ns. Cause: the output carries the junctions of the reset switch and of
  the next stage's input switch. This shows as 324 uV of load memory at tt (`memory`), against 50 uV.
- **A resistive load switch raises the phase margin.** The load switch and the next stage's Cs form
  a zero below a pole, which adds phase lead, so the planted fault with a ten times too resistive
  load switch raised `pm_min_deg` from 106 to 125 deg at tt. The design was not weakened to catch
  it; the fault stays listed as a miss.
- **Operating point failed with the clocks starting low.** The gate islands floated between
  capacitors at t = 0. Fix: phi1 and phi1e start high in every bench.
- **Residue read on the falling phi2 edge.** Read at 12.00 ns, the residue at tt came out with a
  gain of 2.098. The reference switches' NMOS turns off early in the falling edge that starts at
  11.975 ns, the gates then lose Cs and the output moves towards the higher-feedback value. Fix:
  the residue is read at 11.95 ns; the next stage must sample before our phi2 falls.

Second pass (bootstrapped switches, faster loop):
- **Clocked PMOS beside the bootstrapped NMOS.** With a 10 um bootstrapped NMOS and the 20 um PMOS
  kept on the clock, `switch` gave -69.7 dBc at tt. The PMOS conductance moves with the level while
  the bootstrapped NMOS holds still, so the PMOS set the HD3. Fix: the bootstrapped NMOS alone
  (12 um), -97.7 dBc at tt and -92.9 dBc at ss_cold.
- **Booster oxide overstress at the edges.** The first booster let the bottom plate float while
  the gate charged, so it dipped to -0.4 V and a device saw 1.6 V; a clock doubler on the
  precharge device added 1.3 V at turn-off. Fix: the bottom plate is released late by a slow
  inverter, and the precharge is a PMOS with its gate on the switch gate and its well on the top
  plate. Left: up to vdd + 0.13 V for a few tens of ps at the clock edges (a development run
  outside the project, at tt, ss_cold and ff_cold).
- **Small-signal benches lost the booster's state.** With the switch clock static, the operating
  point of a bootstrapped switch that is on is not defined (its gate charge is held by a
  capacitor), and ngspice found it off at tt. Fix: the gate is brought out and held through a
  1 GH inductor at the level that a short transient of the same booster reaches in the bench.
  1 GH stalls the first time step of that transient, so it runs with 1 uH (`alterparam`).
- **Failed operating point in the noise bench.** Gate holds through 1 GOhm left the operating
  point to ngspice's transient fallback, and the residue gain inside the bench swung between 1.59
  and 1.86. Fix: inductor holds as above.
- **Output common mode 0.1 V high in phi2.** The boosted gate-bias switches release about 10 fC
  onto each gate island, so the outputs rose by 0.1 V and the residue compressed at full swing
  (G 1.76 at tt). A weaker discharge or a PMOS beside the switch did little. Fix: 8 fF from p1b to
  each island, which rises when the islands already float; the phi2 common mode is within 15 mV
  of vcm at tt, ss_hot and ff_cold.
- **Switch bench over its time budget.** 64 samples with eight clocked boosters took 140 s. Fix:
  24 samples (11 cycles, 36.7 MHz) and a 200 ps step limit, 20 to 28 s, HD3 unchanged.
- **Faster loop, more noise.** Smaller switches on the output and the gate islands widen the
  noise bandwidth: the phi2 amplifier term went from 111 to 141 uV and the total to 284 uV at tt,
  295 uV at ff_cold, against 300. The loop stays at tau 0.67 ns at ss_hot rather than faster.
- **The planted slow load switch still raises the margin.** With the bootstrapped load switch
  ten times too narrow, `pm_min_deg` rose from 110 to 130 deg at tt (111 to 133 at ss_hot), the
  crossover from 256 to 341 MHz, and the residue gain moved by 0.002. The design was not weakened.

- **Boosters drained the bias lines.** With each gate-bias booster referenced to its own bias
  line, the boost capacitors took C vbn from vbn and vbp every cycle (about 12 uA a line), which
  the replica can't supply: over 25 conversions of `subadc` at tt vbn fell from 0.518 to 0.437 V,
  vbp from 0.618 to 0.390 V, the output common mode rose to 1.0 V and the fitted gain fell to 1.59.
  Fix: the gate-bias boosters take vcm as their reference; vbn and vbp now hold within 1 mV after
  the first conversion and `subadc` fits 1.861 at tt.
- **Operating point of the stage failed in mismatch samples.** 4 of 30 `residue` samples at tt
  stopped with "Transient op failed", because an on-state booster's gate and top plate have no DC
  path. Fix: ngspice's rshunt of 1e12 ohm on every node, set for all benches in the sign-off
  configuration.

## Sub-ADC and sub-DAC
- **Comparator trip hysteresis.** The trip moved by about 20 mV with the previous decision. Cause:
  the NAND latch loaded the comparator's output nodes with a state-dependent capacitance. Fix: equal
  inverters between those nodes and the latch, and a NOR latch.
- **Residue fit at ss_cold.** A single gain fit against the nominal input gave G = 2.29 at ss_cold,
  because the tracking lag depends on the slope. Fix: rising and falling conversions are fitted
  apart and averaged.
- **Aperture skew at ss_cold.** The MDAC's sampled value lags the nominal instant by about 0.45 ns
  at ss_cold, so `subadc` gave +89.8 / -89.3 mV there without mismatch. Cause: the gate-bias
  switches' R C with the gate capacitance (about 1.2 kOhm at vbn 0.57 V). Open: boosted gate-bias
  switches.
- **Threshold search too narrow.** The first `subadc` search reached 56 mV either side of each
  nominal threshold. In 9 of 30 mismatch samples at ss_cold the low comparator's rising-slope trip
  lay beyond it (about -65 mV from nominal), so too few decisions fell on one side and the run gave
  no value. Fix: the search starts with a 64 mV step (reach 112 mV, 16 mV final bracket) and the
  anchors sit 150 and 130 mV beyond the threshold.
- **Signed worst-slope figure is bimodal.** `subadc` prints, for each comparator, the worse of the
  rising and falling crossings with its sign. The falling crossing of the high comparator sits
  near +30 mV and the rising one near -5 mV, so a sample whose rising crossing is worse flips the
  figure's sign. At ss_hot one of 30 samples did, sigma rose from about 11 to 21 mV and
  `threshold_error_high` missed (91.9 mV). Open: the figure's definition against a two-sided
  statistic.
- **Control commands wrote stray files.** `>` and `<` inside ngspice `let` are file redirection.
  Fix: `gt` and `lt`.

## Bias and clocks
- **Servo phase margin 50 deg.** A 4 x 1 um servo input pair loaded the replica output and put a
  second pole near 20 MHz. Fix: a smaller pair and a series resistor with the vbp decoupling.
- **Narrow replica devices tracked badly.** A 0.52 um wide replica left 55 uA of imbalance in the
  inverter at tt. Cause: narrow-width effect. Fix: five inverter fingers in series.
- **Servo tail in triode at ss_cold.** Fix: a 64 kOhm load to vcm and a weak-inversion pair.
- **Slow start-up.** 700 to 900 ns with a 2 uA tail slewing 2 pF. Fix: a 6 uA tail.
- **Clock generator over its budget.** 263 uW at tt (a development run outside the project)
  against 0.22 mW, because the switch gates themselves take about 195 uW. The stage stays within
  1.2 mW (`power`) because the bias takes less than planned.

## Third pass: corners, extraction and the CI budget
- **Noise over the 270 uV schematic target.** The first cut's 283.4 uV at tt and 294.4 uV at
  ff_cold (85 C) left no room for the drawn core's island wiring, and slow transistors with the
  smallest MIM capacitance (ss, 1.14 V, 85 C, cap bcs) read 307.9 uV on the rebuilt noise bench.
  Fix: the unit grew from 4.7 to 5.6 um (about 48 fF) and the inverters from four to six fingers
  at the same finger width and current density, with the switches widened to keep their RC.
  On the schematic the noise is 240.8 to 256.7 uV over the corners and 264.4 uV at the crossed
  corner (`noise`, `signoff sim` at each corner).
- **Larger array, slower loop.** A 5.6 um unit with five-finger inverters gave 124.6 uV of load
  memory at ss_hot, since tau follows C/gm and the capacitance grew 1.42 times against 1.25 times
  the gm. Six fingers with the 12 um input switch gave 46.0 uV, the input (and next-stage load)
  switch's RC having grown with Cs; an 18 um switch brought it to 37.0 uV. A 5.8 um unit gave
  56.4 uV. All on the schematic at ss_hot (`memory`).
- **Noise bench could not see the extracted core.** It rebuilt the core from its children, so the
  layout key never reached it. Fix: both phase networks instantiate `mdac_core`, hold the switch
  gates at their boosted level through the ports, and sense the phi1 charge at each gate-bias
  switch's own bias port. On the old sizes at tt it read 287.8 uV against the old bench's 283.4 uV.
  About 3.7 uV of the difference is the sensing point: the bias-port sensor also sees the current
  through the switch's gate overlap, since the boosted gate floats on its boost capacitor.
- **Extraction slowed the loop.** The first drawn core coupled 29.9 fF from each plate to its
  output (narrow Metal4 straps under units of the other net) and put 21.3 fF on each output and
  16.8 fF on each PMOS gate island. At ss_hot the residue gain fell from 1.846 (schematic) to
  1.832 and the load memory rose from 36.8 to 67.4 uV. Fix: each side's six Cf units form one
  Metal5 island with its own exit, and the inverters and reset switch sit under the array next to
  it. Plate to output fell to 4.3 fF and output to ground to 9.8 fF; the gain is 1.840 and the
  load memory 56.3 uV at ss_hot, still over 50 uV (pending).
- **Wider input switch.** A 24 um input (and next-stage load) switch brought the load memory at
  ss_hot to 67.3 uV on the extracted core, against 56.3 uV with 18 um: the junction capacitance
  it adds to the output outweighs its lower resistance. Kept at 18 um.
- **Layout rule and match failures.** The ntap1 PCell's buried layer conflicted with the one
  derived from the drawn NWell (NBL.a), so the n-well tie is drawn by hand, with the NWell 0.5 um
  lower (NW.d, NW.e). With an odd finger count the last strip is a drain, so the PMOS source bar
  missed its via (LVS). Via1 pads centred on source and gate bars came within 0.1 um of the
  finger strips (M1.b). The p1b drop first stopped short of the compensation caps (LVS).
- **Residue deck over its budget.** 97 s a run at tt with nine levels and the tight solver
  options. Fix: two levels a sub-range with the warm-up conversion, and ngspice's default reltol
  with trapezoidal integration: about 31 s at tt on the schematic, gain 1.8566 against 1.8569.
- **Switch bench operating point.** With phi1 and phi1e low at time zero the gate islands and
  outputs had no DC path, and at ff_cold the operating point fell back to a transient one. Fix:
  the clocks start high as in the stage benches; ff_cold now converges by source stepping.
- **Memory bench read the stage's start-up drift.** It compared conversions 1 and 2, so the
  settling of the bias lines and comparators from the operating point counted as load memory
  (56 uV at tt with one clock generator, 4 uV with another, where tt settles fully). Fix: the
  held level flips for conversion 3 alone, and the figure is its residue against the mean of
  conversions 2 and 4; their difference is printed as `drift_uv` (30 to 50 uV).
- **Operating point at sf.** With the drawn core the residue and memory benches' operating point
  failed at sf from their starting inputs of -0.45 and 0.2 V (`make crossed`). Fix: both take the
  operating point at zero input and step to the first level at 1 ns, inside the warm-up
  conversion.

## Sub-ADC timing, third pass
- **Reduced deck without the sub-DAC.** The plates then lacked the open reference switches'
  junctions, so the skew read about 37 ps and the thresholds about 4 mV off. Fix: the reduced deck
  keeps `subdac` with its switches open, `mdac_core` and `switch_boost` whole, the comparators and
  the clock generator, and takes the sampled value from the islands' charge sensed at the four
  gate-bias ports.
- **Reduced deck at 35 s at ff_cold.** The operating point failed Newton and gmin stepping before
  source stepping. Fix: the deck goes straight to source stepping, with ngspice's default reltol
  and trapezoidal integration (thresholds moved by at most 1.3 mV at tt), and four search
  conversions a group: 21 to 24 s a run.
- **Systematic offset of +12 mV.** The plates' kickback during integration lifted the upper trip.
  Fix: reference pair 1.45 um (113 mV static trip, about 125 mV in the stage).
- **Comparator clock against the sampling instant.** With the decision at the gate-switch
  opening the comparators' tail edge kicked the plates before the islands froze, and that
  signal-dependent charge stayed in the sample: residue gain 1.798 at tt. With clkc 20 to 55 ps
  after the opening the gain was 1.828 at tt and 1.807 at ff_cold on the drawn core. Fix: clkc
  30 to 100 ps after the opening (gain 1.849 at tt), at the cost of about 12 mV of aperture error
  at ss (pending `aperture_skew`). Widening the clkc inverter on c2b delayed p1eb as well, so
  clkc branches from c2a.
- **Comparator speed-ups.** A tail twice as wide saved 15 ps, 2 um latch devices cost 22 ps and
  smaller reset and buffer devices changed 3 ps or less. None was adopted (837 ps at ss_cold with
  5 mV of overdrive, pending `comparator_delay`).

## Planted faults, third pass
- **Zero resistor with w and l swapped.** A first candidate for a new circuit fault, the bias
  servo's zero resistor drawn 2 x 0.5 um instead of 0.5 x 2 um, left the servo margin at 68.9 deg
  or more (`bias` at every corner), so it would not be caught; it was not kept. The kept fault,
  the input boosters referenced to vcm, gives -50.3 to -61.99 dBc of HD3 against at most -62 dBc, so every corner fails.
- **Stand-ins in the loops and noise benches.** Both rebuilt the phi2 reference path with a
  40/40 um transmission gate in place of the sub-DAC, and the loops bench kept the first cut's
  wire estimates (3 fF on a gate island, 8 fF on a plate or output) after the core was drawn with
  11 to 25 fF a net. Fix: both instantiate `subdac` with decision +1 held, and the loops bench
  carries each side's extracted wiring from the drawn core. At tt the noise moved from 240.2 to
  234.3 uV (reference term 68 to 58 uV) and the least phase margin from 111.5 to 110.9 deg.

## Calibration logic
- **Fill path from the SRAM output back to its input.** Reading a bin's word and writing back
  the sum on the next clock put the SRAM's 5.4 ns access, a 29-bit adder and the input setup in
  one cycle: 1.75 ns of slack at the slow library (1.08 V, 125 C, 5% late derate, no wires) in a
  trial synthesis with Yosys and OpenSTA, before placement across a 784 um wide macro. Fix: the
  word is read, held in a register and written back over three clocks, one sample in three, and
  the finishing pass registers a word before it adds to it. The same trial then gave 3.5 ns of
  slack, on the correction's subtraction.
- **Ramp short of full scale.** A calibration ramp from -0.4925 V (calib bench, noise off, cubic
  -0.2) left the codes of the last 7.5 mV to the extended outer segment, and the worst error was
  0.63 LSB at -0.5 V against 0.5. Fix: the ramp covers the full scale, and its ends still fall
  inside the outer bins (44% and 70% filled), which the bench checks.

## Model bench
- **First conversion not sampled.** The settling deck's first conversion sampled 0.4 mV of a
  20 mV input, because a booster that starts on at the operating point has no boost until its
  enable rises. Fix: conversion 0 only starts the boosters, as in the stage benches.
- **Static transfer against the reference sources.** Fitted against the swept references, the
  cubic left 2.4 mV rms at the output and read -0.060 /V^2 at tt. The vrefp switch is a PMOS alone,
  and near the sweep's low end (0.575 V) it lags the plates by several ns. Fix: the fit takes the
  plates' own difference and leaves out 3 ns after each corner of the sweep: 0.32 mV rms left,
  -0.027 /V^2.
- **Switch delay fitted over the tracking window.** Fitted from 3.5 to 6.0 ns of every period, d(v)
  left 0.42 mV rms at tt, because each jump of the plates at the start of phi1 leaves a tail of
  about 3 ns, a linear memory of the previous sample. Fix: the fit takes the 24 sampling instants,
  where that memory is a gain and phase of the tone, orthogonal to the d(v) terms over a coherent
  record.
- **Static-fit test red on another host.** `test_static_transfer_of_a_known_cubic` read a misfit
  of 1.61e-9 V rms against its 1e-9 bound on a clean clone of a27a02b (numpy 2.4.6), where an
  earlier host passed it. Cause: the fit puts the sweep's rate (about 1e7 V/s) beside a column of
  ones, a design matrix of condition number 2.3e9, so its round-off follows the BLAS kernel. Fix:
  both linear fits of the model (static transfer and tracking delay) now solve through one
  helper that divides each column by its largest magnitude (condition number 8 on the test's
  record), the test's bounds follow the conditioned fit (condition under 100, misfit under
  1e-12 V), and a second test runs it again under the Prescott OpenBLAS kernel; both fail with
  the scaling taken out.

## Logic flow
- **SRAM stripe without vias.** The first Metal5 stripes of the SRAM grid put a VDD stripe over
  the 6.6 um gap between the VDD! and VDDARRAY! pin segments, and pdngen placed no via there
  (PDN-0110). Fix: the stripes start 11 um up, so that every VDD stripe lies over one segment.
- **Detailed placement failed.** A core 238 um tall, sized on a trial top of 3,000 cells, was 90%
  filled by the calibration logic and the SRAM, and detailed placement failed during global routing
  (DPL-0036). Fix: a core 347.76 um tall, 50% of its rows under cells.
- **Flow over its time.** The first closed run took 16 min 40 s on four threads, 11 min 10 s of it
  in detailed routing: pin access took about a minute at each of its three calls, the first pass
  left 1,960 violations, most on Metal2, and a second route after antenna repair took about 2.5 min.
  Fix: a free site beside every cell and the global router's capacity cut on Metal2 and Metal3,
  after which the flow took 9 min. With the three-clock fill of the later RTL it took 11 min
  (the run under Results in "Calibration logic through the OpenROAD flow"), against the plan's 10.
- **Flow on one thread in CI.** The first CI run with the flow bench ran OpenROAD on one thread:
  detailed routing alone took over 15 min and the bench ran past 20 min of its 27, after every
  deck had finished. signoff sets OMP_NUM_THREADS=1 for its runs, and `nproc` obeys it. Fix:
  `flow/run.sh` counts the cores without that variable.

## Review repairs of the stage, fourth pass
Figures from `signoff sim signoff/krevan.toml BENCH --corner C --samples 0` runs while designing.
- **Comparator clock ahead of the freeze.** With wire-load estimates on the clock nets (10 fF on
  p1eb, 8 fF on clkc), the new `clkc_after_freeze_ps` read -27 ps at tt: clkc rose while the
  gate-bias switches still had 0.65 V of gate drive, so the comparators' kick reached the islands.
  Two more minimum inverters in the clkc branch gave +23 ps but cost 100 to 130 ps of decision time
  (0.046 ns of slack at ss_cold); clkc taken from p1eb through two small inverters gave +44 ps and
  0.006 ns. Fix: clkc from p1eb through a 1/2.5 um and a 3/7.5 um inverter, with the p1e and p1eb
  chains' first stages doubled, so the freeze itself comes earlier at ss_cold: +17.7, +27.1 and
  +8.3 ps at tt, ss_cold and ff_cold, with 0.52, 0.26 and 0.64 ns of decision slack.
- **Decision slack read at a metastable decision.** Taken over every conversion, the slack was set
  by the search's closest level to a trip (0.65 ns of comparator delay at about 6 mV at ss_cold).
  The search brackets each trip to 12 mV only, so the figure is taken over decisions with at least
  12 mV of overdrive.
- **Oxide stress.** The first `stress` figure counted gate-to-bulk while the channel was formed,
  where the bootstrapped input switch's gate stands vin + vdd over the substrate (1.86 V at
  ff_cold); a formed channel shields the oxide, so gate-to-bulk now counts only without a channel.
  Then 1.048 of vdd at ff_cold: the boost capacitor's bottom plate fell 77 mV below vss while the
  gate charged, and the hold node was kicked to 1.32 V. Attempt 1, xbottom 4 to 8 um and about
  4 fF on hold: 1.044 (1.315 V). What is left is the clock lines' own overshoot (p1e reaches
  1.314 V at ff_cold) and the gate's undershoot when enb falls; the row stays pending.
- **Residue gain off centre.** 1.849 at tt, 1.802 at fast transistors, 1.14 V and 85 C. The inverter
  length went from 0.2 to 0.3 um (PMOS gm/gds up by half): 1.873 at tt, 1.856 ss_hot, 1.873
  ff_cold, 1.832 at that crossed corner and 1.829 to 1.835 over 30 mismatch samples there. At
  0.4 um, ss_hot fell to 1.852 and the crossed corner stayed at 1.832, because settling then cost
  what the loop gained.
- **Model settling fit after an overshoot.** With the copy of the next stage's whole input side as
  load, the phi2 step overshoots by about a quarter and settles from above (0.71 ns at tt), and the
  fit took the first crossing as settled and refused. Fix: the fit starts at the overshoot's peak.
- **Load on the stage's own supply.** The next-stage copy's comparators, sub-DAC and boosters drew
  from vdd, so `power` would have counted them. The bench load now has its own supply.

## Scaled stages
- **Plate reset in the wrong gap.** prst as NOR(trk, amp) was also high between trk and amp, which
  tied the plates to vcm while the comparators read them. Fix: a NOR latch set by amp and cleared
  by trk.
- **Floating references kicked.** The comparators' reset edge kicked the plate-referred reference
  caps by 100 to 190 mV after their release. Fix: the comparator clock also falls at the start of
  the plate reset.
- **References moved twice as far as the plates.** At evaluation the references fell 170 mV
  against the plates' 85 mV, pulling both thresholds inward. Fix: 3.6 fF from the comparator clock
  to each reference.
- **Common-mode servo read the phase edges.** The servo took the output's +130 mV excursion between
  trk and amp as error. Fix: the sense window opens late in amp, with the caps on vcm outside it.
- **Standing common-mode error.** With drive only in the window, the islands' charge (about 8 fC
  per 50 mV of correction) left 20 to 30 mV. Fix: the error is held over the whole period, with
  0.9 pF on vbpk.
- **Switch charge on the sense node.** Without a dummy sense network the servo settled 26 mV low.
  Fix: an identical dummy network on the OTA's other input.
- **Servo ringing.** At 14 uA the quarter stage's loop rang for four conversions and the half stage
  overshot 10 mV. Fix: OTA current set by scale (10 uA at 1/2, 6 uA at 1/4).
- **Follower servo dropped.** An integrator with a PMOS follower floored vbpk near 0.55 V and its
  offset held the output 30 to 45 mV low.
- **Uncharged boosters at the start.** An odd stage tracks from t = 0 with its reset switch off in
  that first phase, which swung the servo 80 mV over four conversions. Fix: the benches start the
  odd stages' booster plates charged.
- **Decision read while resolving.** The quarter threshold search read its decision at 6.5 ns while
  the latch still resolved. Fix: read at 6.9 ns.
- **Density after the length change.** The scaled inverters at L 0.2 um no longer matched the
  replica's 0.3 um. Fix: L 0.3 um in scaled_core as in classab_amp.

## Flash, bias and clocks of the converter
- **strongarm in the flash.** Seven strongarm input pairs (3.2/0.5 um) on stage 10's output moved
  the +/-125 mV trips to +/-288 mV at tt and dipped the common mode by 150 mV, through their channel
  charge. Fix: a smaller comparator (2/0.2 um pairs) and 190 fF of MIM load a side; about 6 %
  compression remains, absorbed in each reference pair's width.
- **Slow flash clock.** Three inverters set the sampling 220 ps after trke and a 30 mV error; one
  inverter gives 120 ps and 15.5 mV at tt.
- **Bias start-up with the chain's load.** With 7 pF a line and a 21 uA tail, start-up still took
  931 ns at tt, because the 10 uA bench current charging vbn's 11 pF set it. Fix: a start-up assist
  (50 uA into vbn until a replica sense trips, vbp held at vcm meanwhile). A first assist with a
  long-PMOS pull-up tripped 55 to 110 mV early (756 ns at ss_hot); a rhigh pull-up with a double
  replica sense gives 674 ns.
- **Start-up against a rippling level.** The clocked load makes the lines ripple, so start-up is
  read at the sampling instants against the lines' level at the end of the run, with a drift guard.
- **m= one level deep.** An instance's m= multiplied only one subcircuit level, so the first chain
  load was unscaled. Fix: a scale parameter on each device.
- **Converter operating point.** With phi2e high and phi2 low at t = 0, the even stages' plate
  reset tied the previous stage's output to vcm through their open input switches, and every
  operating-point method failed after 5.5 min. Fix: both phi2 clocks start high and fall at 25 ps,
  and the servos and the odd stages' boosters start from their working levels.

## The converter on transistors
- **Decisions read while resolving.** The converter bench first read each decision 2 ns after its
  sampling instant, and stage 5's high decision, 6 mV or so from its trip, was still crossing then
  (it resolved 1.9 ns after sampling at tt). Fix: decisions are read 6.75 ns after sampling, where
  krevan_align captures them.
- **Residues die out along the chain.** At tt the residues of stages 5 to 10 shrank on every level
  and the flash read mid-scale. A short chain of stages 1 to 5 showed the cause: a scaled stage
  passes a common-mode step at its input on within the conversion at 1.5 to 2.3 times its size,
  and its servo corrects it over several conversions, so a start-up disturbance grows stage by
  stage (stage 5's output common mode 580 mV off in conversion 0) and the later stages decide
  wrongly and lose gain. The even quarter stage alone, behind an odd one, works (gain 1.855 on its
  own bench). The bench now starts the servos at their chain level (0.575 V) and stage 1's boosters
  charged, which leaves 300 mV at stage 5 in conversion 2. The design fix, a common-mode gain under
  1 within a conversion, stays open (pending `converter_common_mode`).
- **Converter deck time-out.** The deck took 15 min on an idle machine and 21.6 min beside other
  runs, past the 900 s that the model's deck runner allows by default. Fix: 2400 s for this deck
  within the bench's 45 min.
- **Converter bench at every corner.** A stretch row without a corner list ran the 15-minute
  converter bench at all four corners in CI (about 60 core-minutes). Fix: the row is held at tt, as
  the bench's own row.
- **Model at ss_cold.** The sub-ADC deck went straight to source stepping for its operating point,
  which failed at ss_cold with the replica's start-up assist, and the model bench, which reuses the
  deck, gave no figure there. Fix: the deck keeps gmin stepping.
- **Comparator clock within 3 sigma of the freeze.** Over 30 samples at ff_cold, clkc led the
  freeze by 0.6 ps at mean - 3 sigma with the 1/2.5 um first inverter. Fix: a 0.6/1.5 um first
  inverter, which moves clkc about 17 ps later at ff_cold.

## Digital correction
- **Even stages one tap late.** The first alignment read the even stages one tap too late, which
  would have taken the next conversion's decision; it had counted from the falling capture edge
  instead of the rising edge that feeds the delay line. Fix: taps (9 - k)/2 for odd k and 5 - k/2
  for even k. The testbench fails a tap moved by one.
- **One-bit decisions in the testbench.** D computed as a difference of comparisons was 1-bit, so
  -1 came out as +1. Fix: D as an int.
