# Drawn offset loop

The offset-cancellation loop (`malor_offset_loop`) is drawn by `layout/malor_offset_loop.tcl`, a Magic script that places the kit's device generators and wires them with straight metal. `make layout` writes `build/layout/malor_offset_loop.mag`, its generated device cells and a GDS, and `make layout-png` draws `doc/malor_offset_loop_layout.png` from that GDS. The layout is never committed.

![Layout of malor_offset_loop](malor_offset_loop_layout.png)

## Circuit

The OTA is a folded two-stage Miller amplifier whose output node and integrating capacitor are referenced to vss, like the sink they drive. The NMOS input pair (inputs at 1.26 to 1.40 V) folds into long PMOS current sources through PMOS cascodes whose gates sit on vss, and an NMOS mirror turns the two branches into a single-ended output at x. The second stage is an NMOS common-source driver on ctl with a PMOS current-source load, and 10 pF of MIM in series with Rz runs from x to ctl. Every bias is derived from vbo inside the block.

| part | size | reason |
|---|---|---|
| input pair | 2 x (2.5 / 5 um) a side, 0.55 uA a side in the high range | 25 um2 a side for the offset row |
| tail | 1.1 uA, and about 0.75 uA more (1 / 14 um) switched in by rng in the low range | sets the corner; the low range settles faster and its corner stays under 150 kHz at 250 uA |
| folding sources | 2 x (3 / 20 um) a side, 1.9 uA | strong inversion, so their mismatch reaches the input at about 0.76 |
| mirror | 2 x (2 / 20 um) a side | strong inversion, for the same reason |
| driver | 4 x (2 / 4 um), 12 uA | the mirror's current density keeps x near m; 1/gm near Rz |
| load | 4 x (10 / 1 um) | Vdsat near 0.1 V with ctl at 1.48 V at ss_hot |
| Rz | res_high_po 0.35 / 10 um, about 9.5 kOhm | close to 1/gm of the driver |
| integrating capacitor | 6 x MIM 29 x 29 um, 10.2 pF | the high-pass corner |
| ctl to vss | MIM 30 x 30 um, 1.8 pF | filters the second stage's noise at the sink gate |
| bfold to vdd | MIM 30 x 30 um, 1.8 pF | holds the folding sources' Vsg above the crossover |
| vbo to vss | 2 x MIM 30 x 30 um, 3.6 pF | holds every bias current above about 2 MHz |
| sink | 5 / 1 um | keeps ctl 0.1 V under the supply at ss_hot up to about 290 uA of mean in the low range |
| sink degeneration | res_high_po 0.35 / 3 um, about 3 kOhm | holds the loop's gain over the high range's span; 0.2 V at 65 uA |
| degeneration bypass | 3 / 0.15 um on rng | shorts the resistor in the low range |

The standing sink (5 uA, 20 uA in the low range) is unchanged from the signed-off front end. The sink's degeneration and the spans of mean photocurrent it serves are described in the note on the corner over the span.

## Floorplan

The block is 78 um wide and 389 um tall (30,382 um2). Every transistor is a single finger in its own guard ring, and all of them stand in one column, centred on x = 0, in this order from the bottom:

- the sink, its degeneration resistor and bypass switch, the standing sink and its range switch, the tail devices and the bias mirrors from vbo;
- the four driver fingers;
- the NMOS mirror as md mo mo md;
- the input pair as D P N N P D, with a dummy at each end;
- the two cascodes;
- the folding sources and their diode as D P N B B B B N P D, with a dummy at each end;
- the four load-bias diodes and the four load fingers, then Rz.

Each matched group keeps one orientation. The two PMOS groups each sit in one n-well drawn over the group.

Every net runs on one vertical metal3 spine left of the column, at x = -13 um and then every 1 um further left. Each terminal reaches its spine on its own metal2 stub: the left diffusion stripe just above the device's middle, the right one just below, the gate on a metal1 strap above the guard ring and the guard ring along its bottom side. The spines of x and m sit between vss and the folding nets, away from the supply-driven bias lines bload and bfold. The MIM capacitors are stacked right of the column and reach their spines on metal4.

## Pins

The pins are labelled on their metal3 spines in the top cell, in the schematic's order.

| pin | spine x (um) |
|---|---|
| `outp` | -13 |
| `outn` | -14 |
| `iin` | -15 |
| `idum` | -16 |
| `rng` | -17 |
| `vbo` | -18 |
| `vdd` | -19 |
| `vss` | -22 |
| `ctl` | -30 |

## Checks

`signoff/malor_offset_loop.toml` (kind analog) judges the block alone at tt, ss_cold and ff_hot. Its one row, `ota_offset`, reads the OTA's input offset with the loop closed through its own sink (`benches/ota_offset.sp`): the sink drains outp through 4.8 kOhm, both inputs are driven through 3 kOhm and loaded by the limiter input, and vbo comes from the project's bias cell with its 1 MOhm. The loop makes the front end's output offset equal to this offset, so the row asks for the specification's 6 mV at 3 sigma of 30 fixed-seed mismatch samples.

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | match |
| wiring capacitance | 2080 fF, most of it the MIM plates' own parasitics: 460 fF ctl to xz beside the 10.2 pF, 215 fF ctl to vss, 192 fF bfold to vdd |
| `ota_offset` | -4.02 to 3.16 mV at tt, -4.06 to 3.14 mV at ss_cold, -4.00 to 3.14 mV at ff_hot (within 6 mV) |

## Extracted against schematic

`signoff/malor.toml` gives the block its `layout` key, so every testbench of the front end simulates the extracted offset loop together with the other extracted blocks. The table compares the corner at the top of each span, from `signoff sim signoff/malor.toml ac --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`, run once as extracted and once with `--schematic` (which turns every block back into its schematic).

| corner | `hp_hi_khz` at 60 uA, schematic | extracted | `hp_lo_khz` at 250 uA, schematic | extracted |
|---|---|---|---|---|
| tt | 103.4 | 95.7 | 100.1 | 92.6 |
| ss_hot | 76.3 | 71.0 | 67.7 | 62.9 |
| ss_cold | 122.3 | 114.0 | 159.0 | 147.8 |
| ff_hot | 92.4 | 84.7 | 75.1 | 69.0 |
| ff_cold | 148.2 | 136.3 | 153.1 | 140.7 |

The wiring between the integrating capacitor's plates adds 4.5% to it, and with the other blocks' wiring the corner falls by about 7%.

## Front end with the drawn block

Every row below holds at the five corners with all four blocks extracted, from `signoff sim signoff/malor.toml BENCH --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` for each of `ac dcstep startup noise supply margins model`. The `offset`, `op`, `step` and `eye` testbenches were not rerun after the sink was degenerated.

| row | limit | worst | corner |
|---|---|---|---|
| `hp_hi` / `hp_lo`, over each range's span | at most 200 kHz | 136.3 / 147.8 | ff_cold / ss_cold |
| `offset_loop` (dcstep undershoot) | at most 15% | 0 | every corner |
| `pm_offset_hi` / `pm_offset_lo` | at least 45 degrees | 87.8 / 87.7 | ff_hot |
| `noise_hi` | at most 150 nA rms | 73.4 | ff_hot |
| `model_hp_hi` / `model_hp_lo` | at most 200 kHz | 94.0 / 114.6 | ff_cold / ss_cold |
| `model_bw` | within 10% | -2.83 | ff_cold |
| `startup` | at most 25 us | 14.2 | ss_hot |
| `supply_lf_db` | at most -30 dB | -35.7 | ss_hot |
| `supply_hf_db` | at most -10 dB | -10.6 | ss_cold |
| `supply_step_mv` | at most 3 mV | 2.72 | ss_cold |

The in-band supply floor and the step are set outside the offset loop. With ctl held by 1 uF in a copy of the schematic at ss_cold, `supply_hf_db` read -10.39 dB at 562 MHz and `supply_step_mv` 2.58 mV, with its peak 1 ns after the step (on the undegenerated sink).

## Crossings

The crossings were run on the earlier sink (3 / 1 um, not degenerated), and have not been rerun since. The `supply` and `startup` testbenches and the block's own `ota_offset` were run once at the crossings, with both blocks extracted (`signoff sim crossings/malor.toml supply startup --corner ...`, and `signoff sim signoff/malor_offset_loop.toml ota_offset --corner ss_cold,ff_hot --at vdd=1.89,1.71`). Every figure stays within its row.

| crossing | `supply_lf_db` | `supply_hf_db` | `supply_step_mv` | `startup_settled_us` |
|---|---|---|---|---|
| ss_cold at 1.89 V | -32.4 | -10.1 | 2.89 | 9.8 |
| ff_hot at 1.71 V | -36.8 | -17.7 | 0.93 | 13.6 |
| tt, high passives | -32.7 | -10.6 | 2.84 | 11.9 |
| tt, low passives | -36.6 | -16.8 | 0.95 | 11.3 |

`supply_hf_db` at ss_cold and 1.89 V keeps only 0.1 dB to its row. That band lies outside the offset loop (holding ctl at ss_cold moves it by 0.02 dB), and it is worst with high capacitors, as the dummy MIM against the photodiode's fixed 150 fF predicts. `ota_offset` reads -4.27 to 4.02 mV at 3 sigma over the four supply crossings of ss_cold and ff_hot.
