# Crossed corners

The locked corners pair slow transistors with the worst passives and fast transistors with the
best. We also run each block's shortest bench once at the crossings that the specification's
ranges allow, outside CI, with `make crossed` (configuration `benches/crossed.toml`, one run at
each corner, no mismatch). The figures below come from that run on 2026-12-20, on the drawn and
extracted MDAC core with every other block as schematic.

| Corner | Process | vdd | Temperature | res, cap, hbt |
|---|---|---|---|---|
| sf | sf | 1.20 V | 27 C | typical |
| fs | fs | 1.20 V | 27 C | typical |
| ff_hot_low | ff | 1.14 V | 85 C | bcs |
| ss_bcs | ss | 1.14 V | 85 C | wcs, bcs, wcs |
| ff_wcs | ff | 1.26 V | 0 C | wcs, wcs, bcs |

| Figure (bench) | Limit | sf | fs | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| residue gain (`residue`) | 1.80 to 2.00 | 1.853 | 1.847 | 1.802 | 1.809 | 1.874 |
| phi2 output common mode from vdd/2, mV (`residue`) | | -3.5 | -13.2 | -6.6 | -16.9 | -11.2 |
| noise at 85 C, uV (`noise`) | 300 | 234.3 | 234.3 | 247.3 | 249.7 | 222.3 |
| load memory, uV (`memory`) | 50 | 7.5 | 7.0 | 19.9 | 13.8 | 2.6 |
| least phase margin, deg (`loops`) | 60 | 111.2 | 110.5 | 112.0 | 113.2 | 109.2 |
| upper threshold error, no mismatch, mV (`subadc`) | 80 | 6.8 | 4.9 | 7.8 | 11.6 | 9.9 |
| lower threshold error, no mismatch, mV (`subadc`) | 80 | 6.4 | 4.8 | 7.6 | 11.5 | 10.2 |
| switch HD3, dBc (`switch`) | -62 | -96.4 | -99.1 | -99.7 | -100.8 | -98.0 |
| bias servo margin, deg (`bias`) | 60 | 91.6 | 91.7 | 91.5 | 91.4 | 91.2 |
| bias start-up, ns (`bias`) | 1000 | 358 | 347 | 300 | 393 | 324 |

Every row is met. The residue gain keeps almost no margin with fast transistors at the lowest
supply and hot (1.802), and with slow transistors and the smallest MIM capacitance (1.809), so
that case stays on the pending list.

The injection compensation (8 fF from p1b onto each island) scales with vdd while the switches'
channel charge does not. The phi2 output common mode stays within 17 mV of vdd/2 over the crossed
corners, and within 27 mV at the locked corners (-12.2 mV at 1.14 V and 0 C, -26.9 mV at 1.14 V and
85 C, +4.7 mV at 1.26 V and 0 C, `residue` in the CI run of 2026-12-20).

The first run of `make crossed` stopped at sf: the residue and memory benches' operating point
failed from their -0.45 V and 0.2 V starting inputs with the drawn core. Both benches now take
the operating point at zero input and step to their first level after 1 ns, before the warm-up
conversion samples.
