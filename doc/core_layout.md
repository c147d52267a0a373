# Drawn core

The TIA pair (`malor_tia_pair`) is drawn by `layout/malor_tia_pair.tcl`, a Magic script that places the kit's device generators and wires them with straight metal. `make layout` writes `build/layout/malor_tia_pair.mag`, its generated device cells and a GDS, and `make layout-png` draws `doc/malor_tia_pair_layout.png` from that GDS. The layout is never committed.

![Layout of malor_tia_pair](malor_tia_pair_layout.png)

## Floorplan

The core is 74 um wide and 80 um tall (5901 um^2). The main TIA is drawn in the left half and the replica in the right half as its mirror image. The input row is shared, and the resistors and capacitors of both TIAs keep one orientation.

- The input row at the bottom holds the 16 fingers in the order M R R M M R R M M R R M M R R M at a 1.6 um pitch, with a dummy finger at each end. Every finger has its poly contacted at both ends. Gate buses of both TIAs run on metal2 above and below the row, and the drain buses on metal2 across it.
- Each finger source is strapped on metal3 straight down to its own pin at the bottom edge. All 16 straps are 8 um long.
- Cascodes and PMOS loads sit above the row, one pair on each side of the centre line.
- Rf, R2 and a dummy segment of each TIA form one row of resistors in the same orientation (dummy, R2, Rf, Rf, R2, dummy from left to right), with a substrate tap strip above it.
- The MIM capacitors (C2 inside, Cf outside) sit above the resistors. The replica's 150 fF dummy photodiode is next to its Cf.
- Each range switch sits at the outer edge in its own isolated p-well inside deep n-well. The p-well tap is tied to the R2 side (mmid, rmid) and the deep n-well ring to vdd.
- Substrate taps above and below the input row, the cascode guard rings and the resistor tap strip are tied to vss on metal1.

The sizes of Rf, Cf, R2 and C2 are set at the top of the script. The committed layout has Rf of w = 0.69 um and l = 10.4 um, Cf of 3.7 by 3.7 um, R2 of l = 1.1 um and C2 of 6.2 by 6.2 um, as in `cells/malor_tia_pair.spice`.

## Pins

The pins are labelled on metal in the top cell, in the schematic's order.

| pin | layer | place |
|---|---|---|
| `iin`, `idum` | metal3 | vertical input lines at x = -15 and +15 um |
| `om`, `or` | metal3 | vertical output lines at x = -8 and +8 um |
| `rng`, `vbc`, `vbp`, `vdd` | metal2 | horizontal buses across the centre line |
| `vss` | metal1 | vertical strap on the centre line |
| `sm1`..`sm8`, `sr1`..`sr8` | metal3 | bottom ends of the source straps |

The drawn x of every source strap is the finger gate's x less 0.22 um. Numbered along the row, the main straps sit at -12.22, -7.42, -5.82, -1.02, 0.58, 5.38, 6.98 and 11.78 um and the replica straps at -10.62, -9.02, -4.22, -2.62, 2.18, 3.78, 8.58 and 10.18 um.

## Checks

`signoff/malor_core.toml` (kind analog) judges the core alone at tt, ss_hot and ff_cold. Its one row reads the main TIA's single-ended transimpedance from iin to om at 10 MHz in the high range (`benches/core_ac.sp`). The core sees a 150 fF photodiode on iin, the project's bias cell and the follower block with the limiter input as its load. The followers and the limiter input can only lose gain, so the row asks for the specification's 66 dBohm. The planted fault `strap_sources_together` joins the straps of sm4 and sm5.

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 35 devices and 25 ports match |
| wiring capacitance | 369 fF |
| `tz_core_hi` | 74.3 dBohm at tt, 75.6 at ss_hot, 72.9 at ff_cold (at least 66) |
| fault `strap_sources_together` | caught by LVS (sm4 and sm5 shorted) |

These figures come from `signoff run signoff/malor_core.toml` on the extracted layout (capacitance only).

## Extracted against schematic

`signoff/malor.toml` gives the core its `layout` key, so every testbench now simulates the extracted core. The table compares it with the schematic at tt, from `signoff sim signoff/malor.toml ac --corner tt` and `... loops --corner tt`, each run once as extracted and once with `--schematic`. The `loops` figures were run again after the source straps and bus of the testbenches were made to follow the drawn strap positions, and `doc/finger_loops.md` gives the extracted figures at every corner.

| figure | schematic | extracted |
|---|---|---|
| `tz_hi_dbohm` | 73.66 | 73.66 |
| `bw_hi_mhz` | 666 | 565 |
| `tz_lo_dbohm` | 57.86 | 57.86 |
| `bw_lo_mhz` | 1354 | 1303 |
| `hp_hi_khz` | 157.9 | 157.9 |
| `hp_lo_khz` | 66.6 | 66.6 |
| `finger_t` (largest) | 2.7e-6 | 1.7e-3 |
| `return_q` | 29.3 to 31.5 | 29.3 to 31.5 |

The extracted core adds about 34 fF of wiring on iin, 5 fF of it to idum where the two gate buses run side by side, and 45 fF on om, most of it between the drain and source stripes of the load. That costs 15% of the high-range bandwidth. The largest finger loop gain rises because the gate and drain buses now couple the fingers, and it stays far below the 0.5 limit.
