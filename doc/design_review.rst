Design review results
=====================

The plan was reviewed five times: once before any circuit (findings 1 to 8), once for two cases
of the model and the bench load (cases A and B), once after the first transistor-level landing
(findings 9 to 12), once after the drawn and modelled stage (findings 13 to 20 and 26) and once on
the converter's plan (findings 21 to 25). Case C, a limit of use of the calibration, and finding
33, the static fit's conditioning, were found after the converter's first cut. Each line keeps
the failing case, its severity, the fix or the reason for none, and the test or run that covers it with its result. Figures of findings 1 to 12 come from the CI run of
commit 69f96f1 and those of findings 13 to 26 from the CI run of commit 7af6828 (``make test`` in a
clean clone, ``signoff run`` of both configurations, both on 2026-12-20), unless another run is
named; the README's results table holds the second run's figures. The MDAC core is drawn and extracted; every other block is simulated as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - Residue gain misses 1.80 with Cs/Cf = 2: the inverter's gain is 20 to 30, the loop gain 6
       to 9, and Cgd and Cgg move the gain to 1.37 to 1.70.
     - High
     - Cs/Cf set to 7:3 from the sized loop, Cgd counted by simulation.
     - ``residue`` at every corner and over 30 mismatch samples, rows ``residue_gain``,
       ``residue_gain_mismatch`` and ``stage_tt``, on the extracted core: 1.849 at tt, 1.867 ss_cold, 1.839 ss_hot, 1.845 ff_cold; 1.843 to 1.853 over the mismatch run at tt (mean +/- 3 sigma). The crossed corners reach 1.802 (pending ``crossed_gain_margin``).
   * - 2
     - The model's gain omits the gate-to-output and wiring capacitance, so ``gain_diff`` would
       read 0.05 to 0.4 high.
     - High
     - The model takes G_inf and T from a low-frequency .ac of the extracted phi2 network.
     - ``model`` at every corner, row ``model_gain_agreement``: G_inf and T from a 1 MHz .ac of
       the extracted phi2 network (G_inf 2.324 to 2.325, T 3.88 to 4.16), tau from a 20 mV step,
       the cubic from a slow static sweep; the model's gain is within 0.0001 (ss_cold) to 0.0041
       (ff_cold) of the extracted transistors' residue gain from the same bench.
   * - 3
     - The loops bench can't measure the phase margin it reports (a gate broken with its sibling
       loop closed never crosses 0 dB).
     - High
     - Each side broken at the output (T_n + T_p), each gate loop with its sibling opened, gates
       held by 1 GH inductors, a loop with no crossover fails.
     - ``loops`` at every corner, row ``phase_margin``: at least 110.2 deg at every corner (schematic parts with the drawn core's extracted wiring and the sub-DAC's own switches). The planted
       ``slow_load_switch`` is not caught, because a resistive load switch adds phase lead
       (listed miss).
   * - 4
     - A plain transmission gate gives -49 to -58 dBc of HD3 at ss_cold, about 51 to 56 dB of
       SNDR.
     - High
     - Bootstrapped NMOS input switch; the project's row ``switch_hd3`` at -62 dBc.
     - ``switch`` at every corner: -98.1 dBc at tt, -90.7 ss_cold, -95.5 ss_hot, -97.3 ff_cold. The planted ``input_booster_on_vcm`` (boosters
       referenced to vcm) is caught by ``switch_hd3``.
   * - 5
     - Aperture skew of the sampled charge is missing and a bench could hide it.
     - High
     - Comparators on the Cs input plates, boosted gate-bias switches, thresholds referred to
       the islands' sampled charge with rising and falling crossings apart.
     - ``subadc``, 30 samples at every corner, rows ``threshold_error_high`` and
       ``threshold_error_low``: mean + 3 sigma at most 45.4 mV (upper, ss_hot) and 41.3 mV (lower, ss_hot) at every corner, with the magnitude of the worse crossing as the figure. The decision lands 30 to 100 ps after the opening
       (pending ``aperture_skew``).
   * - 6
     - The noise budget misses the gate capacitance in the sampled charge, the amplifier noise
       frozen across the reset switch and the reference switches.
     - High
     - All terms counted; reset switch about 60 ohm; phi1 charge integrated from the sensed
       current.
     - ``noise`` at 85 C at every corner, on the extracted core, each term printed: 234.3 uV at tt, 226.3 ss_cold and ss_hot, 245.0 ff_cold, stated as an estimate from kT/C plus .noise.
   * - 7
     - Calibration tables are biased at sub-range edges by a ramp that ends mid-bin.
     - Medium
     - Per-bin centroids, outer segments extended from inner neighbours, thin bins skipped.
     - ``calib`` with a full-scale ramp whose ends fill 44% and 70% of the outer bins (the bench
       fails outside 20 to 80%), row ``calibration_cubic``: 0.280 LSB at 12 bits with a cubic ten
       times the transistors'. The planted ``breakpoint_at_bin_middle`` (breakpoints at the bin's
       middle code) is caught at 10.4 LSB. ``logic``, row ``logic_bench``: 0 failures, unwritten
       words, unknown outputs and the thin-bin skip included. ``model``: a -1 dBFS conversion after the fill at every
       corner, 62.73 to 63.99 dB.
   * - 8
     - CI would not fit its time.
     - Medium
     - Per-run budgets, faults aimed at short benches.
     - CI duration: 31 minutes on 8 cores, 138 core-minutes of CPU, for pytest, both ``signoff run`` configurations with the model, logic and flow benches, and their faults (the first landing took 52 minutes). The flow takes 9.4 minutes of it, after the decks (pending ``flow_time`` and ``ci_wall_time``).
   * - A
     - The model applies switch distortion as a cubic of the sampled value, so the slow
       calibration ramp learns it and the calibrated SNDR reads about 12 dB optimistic.
     - High
     - Bootstrapped input switch; the model applies distortion as a tracking delay d(v) times
       each sample's slope, so it vanishes on the ramp.
     - ``switch`` as for finding 4. ``model`` fits d(v) at the switch deck's sampling instants and
       feeds the slope of each sample: the distortion term is 0.5 to 3.2 uV rms of the
       calibrated error at the four corners. The fitted d(v) reads 6 to 18 dB less HD3 than the
       switch deck's own figure (pending ``model_switch_hd3``). The planted
       ``input_booster_crossed`` (the n-side input booster on vinp) is caught by
       ``sndr_calibrated`` (36 to 49 dB).
   * - B
     - The bench reset the next-stage load to vcm, while a real next stage holds its previous
       sub-DAC level, so a slow loop's memory was never seen.
     - High
     - The load is held in phi1 at the next stage's previous sub-DAC level; the project's row
       ``load_memory`` holds the residue change to 50 uV for each 250 mV step.
     - ``memory`` at every corner, on the extracted core, with the stage's start-up drift taken
       out by the conversions either side: 6.2 uV at tt, 17.9 ss_cold, 41.4 ss_hot, 7.4 ff_cold.
       ``model`` measures the same memory signed and carries it (6.6, 19.1, 44.7 and -8.0 uV a
       step); near 39 MHz it leaves 10 to 68 uV rms in the calibrated error, within the
       calibrated SNDR of 62.73 dB or more.
   * - 9
     - The signed worse threshold crossing is bimodal, so its 3-sigma figure overstates the
       spread (91.9 mV at ss_hot).
     - High
     - Comparator clock moved to the gate-switch opening, systematic offset removed (reference
       pair 1.45 um), the figure is the magnitude of the worse crossing with both signed
       crossings printed.
     - ``subadc`` as for finding 5.
   * - 10
     - Slow transistors with the smallest MIM capacitance exceed the noise limit on the
       schematic (about 306 uV).
     - High
     - Unit cap 4.7 to 5.6 um, six-finger inverters, wider switches; the crossed corner is a
       recorded make target.
     - ``make crossed`` (doc/crossed_corners.md): 249.7 uV on the extracted core at ss, 1.14 V,
       85 C with cap bcs; residue gain 1.809 there (pending ``crossed_gain_margin``).
   * - 11
     - The phi1 noise term can't be sensed on the extracted core, which has no inner nodes.
     - High
     - Each gate-bias switch has its own bias port (four, joined in ``krevan_stage``); the noise
       bench instantiates ``mdac_core`` and senses the current there.
     - ``noise`` as for finding 6 (the bench reads the extracted netlist that signoff supplies).
   * - 12
     - The CI budget does not close on measured run times.
     - Medium
     - Reduced ``subadc`` deck, shorter ``residue`` deck, default solver options, time-outs set
       from measured times at the slowest corner.
     - Per-run times at the slowest corner: subadc 24 s (ff_cold), residue 45 s, power 49 s, the others
       under 30 s; CI duration as for finding 8.
   * - 13
     - The next-stage load is Cs and its switch alone, lighter than a real copy of the stage
       (about 0.93 against 0.68 pF a side), and without a plate reset a whole copy as load left
       322 uV of memory at ss_hot.
     - High
     - The bench load (``benches/nextload.spice``) is a copy of the next stage's whole input side:
       bootstrapped input switch, Cs, a ``subdac`` with its reference switches and two
       ``strongarm`` inputs on each plate, plates reset to vcm between its amplification and its
       tracking phase (the scaled stages reset theirs through the sub-DAC's mid switches,
       ``prst``). The small-signal benches take the same plate network with every switch off.
     - ``memory``, ``residue``, ``noise`` and ``loops`` with the new load at every corner (see
       the README's results for the CI run's figures); at tt while designing: memory 2.3 uV,
       residue gain 1.873, noise 240.1 uV, phase margin 108.4 deg. The converter bench drives the
       real stage 2.
   * - 14
     - The stage's common-mode gain equals its differential gain (1.83 to 1.84), so a common-mode
       error grows about 250 times through nine stages.
     - High
     - Stage 1 keeps its topology; every scaled stage has a common-mode servo that senses its
       output common mode late in amplification and drives its own PMOS gate-bias level vbpk.
     - ``make common_mode`` (stage 1's residue with the input common mode at vcm +/- 30 mV, tt,
       ss_hot, ff_cold): output common mode -89.5 to +50.3 mV, gain 1.850 to 1.874. The scaled
       stages' rows ``scaled_cm_gain_*`` and ``scaled_out_cm_*`` at tt (README).
   * - 15
     - The residue gain has no margin inside the supply and temperature range (1.802 at fast
       transistors, 1.14 V and 85 C; 3 sigma takes it under 1.80).
     - High
     - Inverter length 0.2 to 0.3 um in ``classab_amp``, the drawn core and the replica: loop gain
       up by about 15 %.
     - ``residue`` at every corner (README); ``make crossed_mismatch``: 1.829 to 1.835 (mean
       +/- 3 sigma of 30 samples) at ff, 1.14 V, 85 C, a margin of 0.029 over 1.80.
   * - 16
     - Wire loads are missing where the timing margins are tens of picoseconds, no row holds those
       margins, and a late decision drives the previous level first.
     - High
     - Wire-load estimates on the clock, latch, decision and plate nets; the comparators give
       return-to-zero decisions that the sub-DAC decodes directly, so no level is driven before a
       decision; clkc follows p1eb so that it lands after the freeze; the ``subadc`` runs print
       ``clkc_after_freeze_ps`` and ``decision_slack_ns``; the datasheet's timing table is
       corrected.
     - Rows ``clkc_after_freeze`` and ``decision_slack`` at every corner over 30 samples (README);
       without mismatch +17.7, +27.1 and +8.3 ps and 0.52, 0.26 and 0.64 ns at tt, ss_cold and
       ff_cold.
   * - 17
     - Booster devices see more than vdd at the clock edges.
     - High
     - A ``stress`` bench takes the worst gate-to-source, gate-to-drain and (without a channel)
       gate-to-bulk voltage of every booster and switch device over full-scale conversions; the
       boosters' bottom-plate hold is doubled and their hold node damped.
     - Row ``oxide_stress`` at every corner: 1.044 of vdd at ff_cold while designing, unmet and
       pending; the clock lines' own overshoot is what remains.
   * - 18
     - The flow's violation figure leaves out antenna violations.
     - Medium
     - ``flow/violations.py`` adds the last antenna check's net and pin violations to
       ``route_violations`` and prints them, failing when the report or a count is missing.
     - ``flow`` in CI (README); a run on four threads while designing: 0 route, 0 antenna net and
       0 antenna pin violations.
   * - 19
     - The noise estimate starts at 1 MHz, so flicker noise below it is in neither the row nor the
       model.
     - Medium
     - Both .noise runs start at 10 kHz; the band below 1 MHz is printed as its own term; the model
       takes the whole figure.
     - ``noise`` at 85 C, every corner (README); at tt while designing 48.4 uV (phi1) and 32.1 uV
       (phi2) below 1 MHz within 240.1 uV.
   * - 20
     - The model's largest error terms and the calibration bench's own checks are not tested.
     - Medium
     - Known-answer Icarus cases for the model's noise scale, its cubic term's sign and power and
       unequal thresholds; ``calib`` exits non-zero when any of its checks fails; the reset test
       makes ``cal_ramp`` unknown and checks ``x_out``.
     - pytest (tests/test_model.py) and the ``logic`` and ``calib`` benches; each model case
       failed with its error planted by hand while designing (noise halved, a square for the
       cube, a mirrored low threshold).
   * - 21
     - The back end resolves 9.1 bits, not 10.
     - High
     - A 3-bit flash of seven comparators after stage 10.
     - ``flash`` at tt (row ``flash_thresholds``) and the converter bench's flash codes against
       stage 10's residues (README); on the converter the residues still die out before the flash
       (pending ``converter_common_mode``).
   * - 22
     - The scaled stages' thresholds leave the redundancy: the StrongARM's trip follows the input
       common mode, and a full comparator kicks a quarter-scale plate by about 44 mV.
     - High
     - The scaled stages' comparator references ride on their plates' common mode (capacitors
       reset with the plates) with kick compensation from the comparator clock.
     - ``scaled_thr_half`` behind a real stage 1 and ``scaled_thr_quarter`` behind a real half
       stage, input common mode at the window's edges, at tt (README).
   * - 23
     - Comparators are still integrating when the previous stage lets go.
     - High
     - A scaled stage's input switches open about 50 ps after its islands freeze, on an early edge
       from trke, before the previous stage's amplification edge releases its references.
     - The scaled threshold benches with the real previous stage at tt, and
       ``scaled_residue_even_quarter`` (an even quarter stage behind an odd one): its input
       switches open 0.14 ns after the previous stage's amplification ends, 0.15 ns less than an
       odd stage has (pending ``even_input_timing``, slow corners not run). The flash reads stage
       10's output directly, and stage 10 releases at 6.25 ns while the flash regenerates until
       about 6.5 ns (pending ``flash_release_timing``).
   * - 24
     - The CI budget does not close with the converter.
     - High
     - The scaled stages' benches and the converter bench run at tt only; the stage's timing
       figures come from the threshold rows' existing runs.
     - CI's measured core-minutes on a clean clone (README).
   * - 25
     - The shared replica misses the locked start-up row with the whole chain's load.
     - High
     - Decaps of 7 pF a line, a 21 uA servo tail and a start-up assist that charges vbn until a
       replica sense trips, with vbp held at vcm meanwhile.
     - ``bias`` with the whole chain's switch and island load at every corner, rows
       ``bias_startup`` and ``bias_servo_margin`` (README).
   * - 26
     - The drawn array is mirrored between the sides but not common-centroid within a side.
     - Medium
     - Taken with the next drawn work.
     - Not done in this landing (pending ``common_centroid_side``).
   * - 33
     - The static fit's test reads a misfit of 1.61e-9 V against its 1e-9 bound on a clean clone
       of a27a02b: a rate column near 1e7 V/s beside a column of ones, condition number 2.3e9.
     - Medium
     - The model's linear fits scale each column by its largest magnitude before the solve
       (condition number 8 on the test's record); the test's bounds follow the conditioned fit.
     - pytest, passed in the CI run of a694715: ``test_static_transfer_of_a_known_cubic`` (condition under 100, misfit 2e-16 V
       against 1e-12, read while designing) and ``test_static_transfer_under_the_oldest_blas_kernel``
       (the same test on the Prescott kernel); both fail with the scaling taken out.
   * - C
     - Tables learnt at one temperature and supply are held after either changes; the residue
       gain moves with both.
     - Medium
     - Calibrate again after either changes (calibration notes, Limits of use).
     - None: each bench calibrates every corner alone.
