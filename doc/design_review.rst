Design review results
=====================

The plan was reviewed three times: once before any circuit (findings 1 to 8), once for two cases
of the model and the bench load (cases A and B), and once after the first transistor-level landing
(findings 9 to 12). Each line keeps the failing case, its severity, the fix or the reason for none,
and the test or run that covers it with its result. Figures come from the CI run of 2026-12-20
(``make test`` in a clean clone of commit 69f96f1, ``signoff run`` of both configurations) unless another run is
named. The MDAC core is drawn and extracted; every other block is simulated as its schematic.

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
