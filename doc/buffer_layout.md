# Drawn buffer

The follower block (`malor_buffer`) is drawn by `layout/malor_buffer.tcl`, a Magic script that places the kit's device generators and wires them with straight metal. `make layout` writes `build/layout/malor_buffer.mag`, its generated device cells and a GDS, and `make layout-png` draws `doc/malor_buffer_layout.png`. The layout is never committed.

![Layout of malor_buffer](malor_buffer_layout.png)

## Floorplan

The buffer is 196 um wide and 197 um tall (38484 um^2). The devices fill the left half in five rows, the sense and target resistors stand in columns beside them, and the capacitors fill the right half.

- The level-shift sinks are one pair of stacked nfet_01v8 devices (22.5 um fingers, L = 3 um) whose drains alternate between gn and gp in the order ABBAABBA. Their diode `xnd` sits beside them with its gate row on the same line.
- The followers are four cells placed ABBA (main, replica, replica, main), each half a follower in its own n-well, with the guard ring tied to the cell's source. Their current sources share one pfet_01v8 device whose drains alternate between outn and outp in the order ABBA, five times over. The source mirror's diode `xcsd` and its copy `xstp` sit next to it.
- The level-shift resistors (res_high_po w = 5.73 um) are each split into two halves in series and drawn in the order D A B B A D, with a shorted dummy at each end.
- The servo's fourth row holds the tail diode `xstd`, the tail `xst` and the input pair, four cells of one L = 8 um finger in ABBA order, with the target diode `xptr` (in its own n-well on rx) at its end. The fifth row, above the servo's tracks, holds the mirror loads, one device whose drains run da, db, db, da, and the sink driver `xps`.
- The capacitors are rows of three 28.5 um units. The rows of the level shift run xcbn, xcbp, xcbp, xcbn from the bottom, so both have their centroid on the same line. The servo's xcc takes the two top rows, the lower with its bottom plates on vdd and the upper on vss. The bottom plates of a row are one sheet of metal3, and the top plates meet in a metal4 comb above the row.
- Every nfet sits in its own p-tap guard ring and every pfet in its own n-tap ring. Device terminals are strapped on metal2 inside each device, and nets run on metal3 across the rows and on metal2 in the channels between them.

The sizes are those of `cells/malor_buffer.spice`, which lists the halves, the capacitor units and the two dummy resistors as drawn.

## Pins

The pins are labelled on metal2 in the top cell, in the schematic's order.

| pin | place |
|---|---|
| `om`, `or` | left ends of the tracks at y = 121.0 and 122.5 um |
| `outp`, `outn` | tracks at y = 78.5 and 77.0 um, above the followers |
| `vbs` | gate of `xcsm`, right of the current sources |
| `vdd` | track at y = 69 um across the current sources |
| `vss` | track at y = 5 um along the bottom edge |

## Checks

`signoff/malor_buffer.toml` (kind analog) judges the buffer alone at tt, ss_hot and ff_hot. Its testbench `benches/buffer_dc.sp` drives om and or from one diode-connected nfet_01v8 at the input device's Vgs, through 150 Ohm each, and loads the outputs with the limiter input. The row holds each output at 1.2 V or more, the specification's output common-mode row, because the buffer's own servo sets that level.

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 48 devices and 7 ports match |
| wiring capacitance | 2639 fF, of which 446 and 444 fF lie across the level-shift capacitors and 454 fF across xcc |
| `buffer_out_cm` | 1.334 V at tt, 1.261 V at ss_hot, 1.342 V at ff_hot (at least 1.2) |

These figures come from `signoff run signoff/malor_buffer.toml` on the extracted layout (capacitance only).

## Servo redrawn

The servo amplifier was redrawn without its degeneration resistors (see `doc/notes/buffer-servo-offset.md`), the followers run at 0.25 mA, and half of the servo capacitor returns to vss. With every block extracted, the rows read as follows at the five corners.

| row | bound | tt | worst |
|---|---|---|---|
| `out_cm` (`op`) | at least 1.2 V | 1.334 | 1.261 (ss_hot) |
| `source_headroom` | at least 0.15 V | 0.259 | 0.176 (ss_cold) |
| `sink_margin` | at least 0.1 V | 0.303 | 0.120 (ss_cold) |
| `follower_current` | at least 150 uA | 272 | 250 (ss_cold) |
| `servo_pair_margin` | at least 0.1 V | 0.274 | 0.159 (ss_cold) |
| `pm_servo_hi`, `pm_servo_lo` | at least 45 degrees | 71.3 / 71.5 | 60.0 / 60.0 (ss_cold) |
| `step` | at most 15% | 5.9 | 8.0 (ss_cold) |
| `startup` | at most 25 us | 11.4 | 15.3 (ss_hot) |
| `supply_lf`, `supply_hf`, `supply_step` | -30 dB, -10 dB, 3 mV | -34.8, -22.6, 0.76 | -32.4, -10.7, 2.77 (ss_cold) |

The `offset` testbench judges the output level and the margins on each of its 30 samples, every case on one instance, with the low-range one and zero levels taken with the offset loop's ctl and the servo output db held at their mean-case values. The worst samples are below.

| row | bound | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| `out_cm_samples` | at least 1.2 V | 1.324 | 1.252 | 1.319 | 1.331 | 1.399 |
| `source_headroom_samples` | at least 0.15 V | 0.246 | 0.198 | 0.163 | 0.324 | 0.294 |
| `sink_margin_samples` | at least 0.1 V | 0.291 | 0.270 | 0.109 | 0.471 | 0.306 |
| `servo_pair_margin_samples` | at least 0.1 V | 0.261 | 0.209 | 0.152 | 0.280 | 0.265 |

The offset row reads 4.44 mV at 3 sigma (ss_hot) and `correction_lo` 12.7 uA (ff_cold) on these samples.

The lower follower current costs some bandwidth. `bw_hi` reads 422 MHz and `bw_lo` 841 MHz at ss_hot (434 and 898 MHz before), while `tz_hi` reads 72.1 dBohm (ff_cold), `noise_hi` 79.9 nA rms and the eyes 98.0% (ff_hot), and the high-pass corners 147 kHz (ff_cold) and 112 kHz (ss_cold), as before.

Runs: `signoff sim signoff/malor.toml op margins step startup supply offset ac noise eye dcstep --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` and `signoff run signoff/malor_buffer.toml`, on the extracted layout. The figures in the rest of this section come from the first drawing of the buffer.

## Extracted against schematic

`signoff/malor.toml` gives the buffer its `layout` key, so every testbench now simulates the extracted buffer beside the extracted core. The table compares the two at tt.

| figure | buffer schematic | buffer extracted |
|---|---|---|
| `tz_hi_dbohm` | 73.78 | 73.64 |
| `bw_hi_mhz` | 584 | 549 |
| `tz_lo_dbohm` | 58.00 | 57.86 |
| `bw_lo_mhz` | 1320 | 1099 |
| `overshoot_pct` (largest) | 5.8 | 7.9 |
| `noise_hi_na` | 72.1 | 71.9 |

The core is extracted in both columns. The drawn buffer adds about 120 fF from each follower gate to vss, most of it the sinks' drains and the capacitors' bottom plates, and the bypass capacitor puts it on om. That costs 6% of the high-range bandwidth and 17% of the low range's, and adds 2 points of step overshoot. Each output carries 82 fF to vss, where 15 fF had been estimated for the n-well.

With the core, the buffer and the bias extracted, every row that the testbenches judge stays met at the five corners. The worst figures are a high-range bandwidth of 436 MHz and a low-range one of 907 MHz (ss_hot), a step overshoot of 10.2% (ss_cold), an eye of 98.1% (ff_hot), a noise of 79.1 nA rms (ff_hot), an offset of 4.8 mV at 3 sigma (ss_hot), a servo phase margin of 67.8 degrees (ss_cold) and a main-loop one of 53.1 degrees (low range, ss_cold). `loops`, `kick` and `model` were run at tt and ss_hot only, and met every row there (`model_bw` -2.6% at tt, `node_q` 1.66 at ss_hot).

The `op` testbench finds the buffer's devices by their terminals in the extracted netlist. It reads 7.32 mW at tt, outputs at 1.259 V or more (ss_hot), a source margin of 0.166 V and a sink margin on a low-range one of 0.108 V (both ss_cold), and a servo pair and tail margin of 0.142 V (ss_hot).

After the offset loop was drawn as well, the whole front end was run again at the five corners with every block extracted (`ac step margins supply op offset eye noise dcstep startup`). Every row stays met. The worst figures are 434 and 898 MHz of bandwidth (ss_hot), 9.7% of step overshoot and 67.9 degrees of servo phase margin (ss_cold), a 98.0% eye and 79.9 nA rms of noise (ff_hot), an offset of 3.9 mV at 3 sigma (ss_hot), and a sink margin of 0.109 V (ss_cold).

At the crossings of the ranges `op` and `step` stay met on the extracted buffer. The outputs come closest to their row at ff, 85 C and 1.71 V (1.225 V), the step overshoots by at most 8.7% there and 7.0% at ss, -40 C and 1.89 V, and with typical transistors and high or low passives every `op` row holds. These were run with `signoff sim crossings/malor.toml op step`, and `make crossings` was not rerun, so `doc/runs/crossings.txt` still records the schematic buffer.

Runs: `signoff sim signoff/malor.toml ac step eye noise dcstep startup supply margins offset` at the five corners, `... loops kick model --corner tt,ss_hot`, `... op` at the five corners, and the schematic column from a copy of the configuration without the buffer's `layout` key.
