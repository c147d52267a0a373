# Drawn core

The TIA pair (`malor_tia_pair`) is drawn by `layout/malor_tia_pair.tcl`, a Magic script that places the kit's device generators and wires them with straight metal. `make layout` writes `build/layout/malor_tia_pair.mag`, its generated device cells and a GDS, and `make layout-png` draws `doc/malor_tia_pair_layout.png` from that GDS. The layout is never committed.

![Layout of malor_tia_pair](malor_tia_pair_layout.png)

## Floorplan

The core is 75 um wide and 94 um tall (7045 um^2). Every part of both TIAs is drawn in common centroid about the vertical centre line. Each part is split in two halves, one on each side, and each side holds the replica's half next to the centre line and the main TIA's half outside it, so every row reads main, replica, replica, main. The left half is the mirror image of the right half, with its cells flipped, so each TIA has one flipped and one unflipped copy of every part.

- The input row at the bottom is unchanged. It holds the 16 fingers in the order M R R M M R R M M R R M M R R M at a 1.6 um pitch, with a dummy finger at each end, gate buses on metal2 above and below the row and the drain buses across it.
- Each finger source is strapped on metal3 straight down to its own pin at the bottom edge. All 16 straps are 8 um long.
- The cascode row (y = 32 um) and the load row (y = 48 um) have the replica's halves at x = ±9 um, the main TIA's at ±27 um and a dummy at each end (±34.5 um). Each half is half the device (cascode W = 24 um, nf = 2, load W = 64 um, nf = 8). The dummy cascodes have every terminal on vss and the dummy loads every terminal on vdd.
- Above each TIA half sits its resistor group (y = 67 um), centred on its vertical output line: an R2 dummy, the R2 pair, the Rf pair and an Rf dummy. Each pair is two units of the full element in series, and the two sides are in parallel, so Rf and R2 keep their values at every corner.
- Each range switch half (W = 12 um) sits outside its resistor group in its own isolated p-well inside deep n-well, with the p-well tap tied to its R2 side and the deep n-well ring to vdd. The switches are at ±16 um (replica) and ±34 um (main).
- The C2 half sits over each group's mid line and the Cf half over its input line (y = 83 um). Their top plates are joined to the output line on metal4.
- The replica's 150 fF dummy photodiode is centred above the capacitors, on the centre line with the centroids of both TIAs.
- The two TIAs leave the input row on opposite sides, so metal2 wires cross the centre line to reach the halves on the far side: the cascode sources (mx at y = 27 um, rx at 26.3 um), the outputs (om at 39.3 um, or at 40.5 um) and the inputs (iin at 54.6 um, idum at 55.4 um).
- Substrate taps above and below the input row, under the main cascodes and across the resistor groups are tied to vss on metal1, with a vss spine on the centre line.

The sizes of Rf, Cf, R2 and C2 are set at the top of the script. Each Cf half is a 2.56 um square MIM and each C2 half a 4.33 um square, chosen so that the two halves give the full element's capacitance at tt (30.1 fF against 30.2 fF, and 81.6 fF against 81.6 fF). Two halves have more perimeter than one square of the same area, so at the low-capacitance corners the pair of Cf halves is 3.5% under the single square and at the high-capacitance corners 1.9% over it (C2, 2.0% under and 1.4% over).

## Pins

The pins are labelled on metal in the top cell, in the schematic's order.

| pin | layer | place |
|---|---|---|
| `iin`, `idum` | metal3 | vertical input lines from the row at x = -15 and +15 um |
| `om`, `or` | metal3 | output lines at x = -27 and +9 um |
| `rng`, `vbc`, `vbp`, `vdd` | metal2 | horizontal buses across the centre line |
| `vss` | metal1 | vertical spine on the centre line |
| `vpd` | metal3 | stub on the left of the dummy photodiode's bottom plate |
| `sm1`..`sm8`, `sr1`..`sr8` | metal3 | bottom ends of the source straps |

The drawn x of every source strap is the finger gate's x less 0.22 um. Numbered along the row, the main straps sit at -12.22, -7.42, -5.82, -1.02, 0.58, 5.38, 6.98 and 11.78 um and the replica straps at -10.62, -9.02, -4.22, -2.62, 2.18, 3.78, 8.58 and 10.18 um.

## Checks

`signoff/malor_core.toml` (kind analog) judges the core alone at tt, ss_hot and ff_cold. Its one row reads the main TIA's single-ended transimpedance from iin to om at 10 MHz in the high range (`benches/core_ac.sp`). The core sees a 150 fF photodiode on iin, the project's bias cell and the follower block with the limiter input as its load. The followers and the limiter input can only lose gain, so the row asks for the specification's 66 dBohm. The planted fault `strap_sources_together` joins the straps of sm4 and sm5.

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 67 devices and 26 ports match |
| wiring capacitance | 475 fF |
| `tz_core_hi` | 74.3 dBohm at tt, 75.6 at ss_hot, 72.9 at ff_cold (at least 66) |
| fault `strap_sources_together` | caught by LVS (sm4 and sm5 shorted) |

These figures come from `signoff run signoff/malor_core.toml` on the extracted layout (capacitance only).

The split adds wiring. Against the mirrored layout before it, the extraction puts 45 fF on iin (34 fF before), 52 fF on idum (43 fF), 64 fF on om and 60 fF on or (45 fF each), and 4.5 fF between iin and om (2.3 fF), most of it on the wires that cross the centre line.

## Extracted against schematic

`signoff/malor.toml` gives the core its `layout` key, so every testbench simulates the extracted core. The table compares it with the schematic at tt, from `signoff sim signoff/malor.toml ac --corner tt`, run once as extracted and once with `--schematic`, and from `... loops --corner tt` as extracted.

| figure | schematic | extracted |
|---|---|---|
| `tz_hi_dbohm` | 73.81 | 73.67 |
| `bw_hi_mhz` | 696 | 532 |
| `tz_lo_dbohm` | 57.98 | 57.85 |
| `bw_lo_mhz` | 1374 | 1056 |
| `hp_hi_khz` | 109.6 | 101.4 |
| `hp_lo_khz` | 75.2 | 69.6 |
| `finger_t` (largest) | | 1.8e-3 |
| `return_q` | | 29.3 to 31.5 |

The extracted wiring costs 24% of the high-range bandwidth and 23% of the low-range bandwidth against the schematic. The largest finger loop gain stays far below the 0.5 limit.

## Front end on the common-centroid core

The rows that rest on the core were run again on the new extraction, each at the corners named, and compared with the clean-clone CI run recorded in `doc/datasheet.md`, which had the mirrored core. Every row stays met.

| row | bound | corners | before, worst | after, worst |
|---|---|---|---|---|
| `finger_loops` | at most 0.5 | all five | 1.757e-3 (ff_hot) | 1.789e-3 (tt) |
| `node_q` | at most 5 | all five | 1.655 (ss_hot) | 1.650 (ss_hot) |
| `return_q` | 20 to 45 | all five | 29.29 to 31.46 | 29.29 to 31.46 |
| `kick` | at most 1 | all five | 2.0e-5 (ff_cold) | 6.6e-5 (ff_cold) |
| `kick_swing` | at most 5 mV | all five | 3.72 (ff_hot) | 3.71 (ff_hot) |
| `kick_over_tol` | at least 20 | all five | 69.1 (ff_cold) | 66.2 (ff_cold) |
| `tz_hi` | at least 66 dBohm | all five | 72.15 (ff_cold) | 72.15 (ff_cold) |
| `tz_lo` | at least 54 dBohm | all five | 56.19 (ff_cold) | 56.19 (ff_cold) |
| `bw_hi` | at least 200 MHz | all five | 434 (ss_hot) | 424 (ss_hot) |
| `bw_lo` | at least 300 MHz | all five | 898 (ss_hot) | 879 (ss_hot) |
| `hp_hi` | at most 200 kHz | all five | 147.3 (ff_cold) | 147.3 (ff_cold) |
| `hp_lo` | at most 200 kHz | all five | 112.4 (ss_cold) | 112.7 (ss_cold) |
| `step` | at most 15% | tt, ss_cold | 9.71 (ss_cold) | 10.39 (ss_cold) |
| `eye_hi`, `eye_lo` | at least 60% | tt, ss_cold | 98.78, 98.82 | 98.79, 98.81 |
| `pm_main_hi`, `pm_main_lo` | at least 45 degrees | all five | 59.8 (ff_cold), 52.9 (ss_cold) | 59.9 (ff_cold), 52.9 (ff_cold) |
| `pm_replica_hi`, `pm_replica_lo` | at least 45 degrees | all five | 60.0 (ff_cold), 51.6 (ss_cold) | 60.5 (ff_cold), 52.0 (ss_cold) |
| `offset` | within 6 mV | all five | 3.93 (ss_hot) | -3.27 (ss_hot) |
| `correction_lo` | within 15 uA | all five | 11.56 (ff_cold) | 13.89 (ff_cold) |

The runs were `signoff sim signoff/malor.toml loops --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`, the same for `kick` and `ac`, `step` and `eye` with `--corner tt,ss_cold -j 2`, and `margins` and `offset` (30 mismatch samples a corner) at the same five corners in two runs each, all on the extracted blocks. The main-loop overshoot rises by 0.7 points at both corners with the added capacitance on om.

`correction_lo` rises by about a fifth at every corner. The core now has more instances, so the fixed seeds hand out a different set of mismatch draws, and a 3 sigma taken from 30 samples moves by that much from one set to the next. To tell the draws from the design, `offset` was run with 300 samples at ff_cold (`--samples 300 -j 1`) on this core and on a copy of the mirrored one. The common-centroid core gives a sigma of 4.33 uA and a 3 sigma of 13.4 uA, and the mirrored core 4.56 uA and 13.7 uA, so the split does not worsen the correction current. The output offset's 3 sigma is 4.05 mV on both. The gate-feed faults patch the schematic below its input row, so each was applied to a copy and run at tt only, on the patched schematic: `gate_feed_oscillates` gives `finger_loops` 1 and `kick` 2, and `gate_feed_rings` gives `node_q` 158, so both are still caught there. The split-return rows (`finger_loops_split`, `node_q_split`), the other testbenches and the faults at the other corners were not run again here.
