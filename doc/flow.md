# Calibration logic through the OpenROAD flow

The calibration logic (`rtl/krevan_calib.sv`, top `krevan_calib`) is taken from RTL to GDS by the
stock OpenROAD-flow-scripts for ihp-sg13g2 at 80 MHz. It holds one
RM_IHPSG13_1P_256x64_c2_bm_bist SRAM and about 7,700 standard cells after the flow. `make flow`
(or `flow/run.sh`) runs the flow in `build/flow/`, times the routed block with OpenSTA one corner
at a time and prints the figures that the rows `flow_setup_slack`, `flow_hold_slack` and
`flow_violations` judge. The bench `flow` in `signoff/krevan.toml` runs the same script.

## What the flow does
- Synthesis in Yosys with `read_slang`. The SRAM is a black box from its typical Liberty.
- Floorplan with a fixed die. The SRAM is placed at the top edge of the core, centred, with its
  signal pins (all on Metal2 along its lower edge) facing the logic. Ports stay off the top edge.
- Power grid: the platform's grid (Metal1 rails, TopMetal1 and TopMetal2 stripes and ring) and a
  macro grid of Metal5 stripes across the SRAM's Metal4 supply pins, tied to TopMetal1 above.
  VDD! and VDDARRAY! join VDD, VSS! joins VSS.
- Placement, clock tree and repair against both corners (`CORNERS = slow fast`), global routing,
  detailed routing, fill cells, OpenRCX extraction and the merged GDS.
- Sign-off timing: a separate openroad session for each corner reads `6_final.odb`, the
  extracted `6_final.spef`, that corner's Liberty (cells and SRAM) and `flow/krevan_calib.sdc`.
  The worst setup and hold slack over the two sessions and the detailed router's last violation
  count are printed. A failed step, a missing result, a cell without Liberty at a corner or a
  line that does not parse stops the script with a non-zero exit.

| corner | cells | SRAM |
|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | slow_1p08V_125C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | fast_1p32V_m55C |

## Constraints
| item | value |
|---|---|
| clock `clk` | 12.5 ns, propagated after the tree |
| uncertainty | 0.10 ns setup, 0.05 ns hold |
| inputs | 2.5 ns max, 0.5 ns min after `clk`, driven by sg13g2_buf_4 |
| outputs | 2.5 ns max, 0.0 ns min, 10 fF load |
| derate | 0.95 early and 1.05 late on cell and net delays, at both corners |

The derate is applied both ways at both corners, so the slow corner's setup paths and the fast
corner's hold paths carry it on launch and capture alike. The flow repairs with the same SDC.

## Settings that mattered
- **Die and core.** The die is 880.32 x 399.42 um and the core 830.4 x 347.76 um, set by the
  SRAM's 784.48 um width. A first core 238 um tall was 90% filled by the cells and the SRAM,
  and detailed placement failed during global routing.
- **SRAM grid.** Metal5 stripes 2.4 um wide at a 12 um pitch, placed so that no VDD stripe lies
  over the 6.6 um gap between the VDD! and VDDARRAY! pin segments (a stripe there got no vias).
  `check_power_grid` finds every shape of VDD and VSS connected.
- **Tracks.** Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, the cells' pin grid. With the
  platform's tracks, pin access on the same database took 3 min 17 s against 1 min 5 s.
- **Cell padding.** One free site each side of every cell (global and detailed placement) cut the
  router's pin access from about a minute to 11 to 15 s. With the layer adjustment below, the
  route step of the first RTL fell from 11 min 37 s to 4 min 23 s.
- **Layer adjustment.** 0.75 on Metal2, 0.6 on Metal3 and 0.2 on Metal4 and Metal5 moves routes up
  from the pin layers. On the clock-tree database of the first RTL, the first detailed pass fell
  from 1,971 to 1,288 violations and from 2 min 37 s to 1 min 38 s against 0.3 on every layer.
- **Clock tree.** The Liberty's fanout limit of 8 holds on the tree too: `CTS_CLUSTER_SIZE = 8` and
  `CTS_BUF_DISTANCE = 100`. Repair after the tree runs in `flow/post_cts.tcl`
  (`SKIP_CTS_REPAIR_TIMING = 1`), with the SDC read again against the built tree.
- **Hold margin.** The SRAM asks 0.3 to 0.4 ns of hold on its inputs at the fast corner and 0.7 to
  1.0 ns at the slow one, so delay cells sit on its address and data inputs. With
  `HOLD_SLACK_MARGIN = 0.10` the routed block kept 0.038 ns; 0.15 ns leaves about 0.1 ns.
- **Antenna diodes at the SRAM.** Before global routing, an sg13g2_antennanp is placed beside
  every SRAM input that is not driven by a tie cell and beside every gate the SRAM drives (206 in
  the run below). The flow's own repair added 2 more after global routing and found nothing to
  repair after detailed routing.
- `FILL_CELLS` holds fill cells only, because decap cells break rule M1.b. `OR_SEED = 1`.
- The RTL ties the SRAM's A_DLY to 1 and its BIST inputs to 0.
- Nothing of the platform is changed, so the flow reads it from `$FLOW_HOME` directly.

## Results
Run of `flow/run.sh` at commit 3df38f1 with `NUM_CORES=4`:

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 0.994 | 7.912 | 0.994 |
| hold slack (ns) | 0.193 | 0.090 | 0.090 |
| detailed-routing violations | | | 0 |

The worst setup path runs from the SRAM's output (5.46 ns access at the slow corner with the
derate) through the correction's subtraction into `delta[18]`. No slew, capacitance or fanout
limit is broken at either corner.

| area | value |
|---|---|
| die | 880.32 x 399.42 um (351,617 um2) |
| core | 288,780 um2 |
| SRAM | 784.48 x 118.78 um (93,180 um2) |
| standard cells | 7,727 (97,954 um2, 50% of the rows), of which 483 registers, 96 clock buffers, 835 repair buffers and 208 antenna diodes |
| synthesis | 179,631 um2 with the SRAM |

The same run took 10 min 59 s of wall time and 27.1 min of CPU time (user and system) on four
threads, with 1.36 GB of peak memory. Detailed routing took 5 min 44 s of it and synthesis 52 s.
The bench `flow` at commit ef69b58 (`signoff sim` at tt, four threads) printed the same figures
in 6 min 59 s of wall time and 17.1 min of CPU time, with 3 min 33 s of detailed routing. The
machine was shared with other work, which accounts for the spread.

## Limits of the check
- One extraction with the platform's OpenRCX rules serves both corners; the 5% net derate stands
  in for the RC corners.
- The flow's `make lvs` fails as installed and is not run. KLayout's DRC of the GDS is not part of
  the bench.
