# Range detector

`malor_range_detect` tells the range controller when the mean photocurrent crosses the two thresholds of the
automatic range mode. `up` is asserted in the high range when the mean photocurrent is above I_up, and `down` in
the low range when it is below I_down. It is the last instance of `malor_afe`, and its two flags are pins of the
front end placed after `ctl`.

| Port | Direction | Use |
|---|---|---|
| `ctl` | input | offset loop's sink gate |
| `rng` | input | range pin, high for the low range |
| `vbo` | input | bias line of the offset loop (the standing sink's gate) |
| `up` | output | full swing, high when the mean photocurrent is above I_up |
| `down` | output | full swing, high when the mean photocurrent is below I_down |
| `vdd`, `vss` | supply | |

## Design

The offset loop's sink carries the mean photocurrent, the replica's standing sink and the correction current. The
detector copies the sink at a fifth of its current with a device on `ctl` that is five times narrower, its own
degeneration resistor and its own bypass switch on `rng`, so the copy follows the sink in both ranges. A PMOS
mirror feeds the copy to two comparison nodes. At each node it meets a reference current and a fifth of the
standing sink for the range in force (1 uA in the high range, 4 uA in the low range), all mirrored from `vbo`.
The node swings nearly rail to rail about the point where the two currents balance, and a chain of inverters
gives the full-swing flag. The standing sink is subtracted at both nodes, so both thresholds are referred to the
photocurrent in either range.

The references are 1 um wide units of the 2 um long `vbo` diode scaled by width, at 5 uA per um. A threshold in
mean photocurrent is five times its reference:

| Threshold | Device | Width | Reference | Threshold moves by |
|---|---|---|---|---|
| I_up | `xrefu` | 1.8 um | 9 uA | 2.5 uA for each 0.1 um |
| I_down | `xrefd` | 0.93 um | 4.65 uA | 2.5 uA for each 0.1 um |

`xrefd` is wider than its nominal 0.8 um because the copy reads about 5% low against the sink in the low range at
tt (`range-detector-copy-ratio.md`).

At power-up in strong light the high range's loop rails and `ctl` sits at vdd. The copy then carries 22 uA at tt
and 16 uA at ss_cold (schematic, 300 uA of mean photocurrent), against the 10 uA at which `up` trips, so `up` is
asserted and the controller can leave the high range. A threshold moved up must keep the up reference under that.

## Trip points

From `signoff sim signoff/malor.toml detect --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`, with the TIA pair,
buffer, offset loop and bias extracted and the detector from its schematic. Each trip point is read from a `.dc`
sweep of the mean photocurrent with the offset loop closed, on parts without mismatch.

| Corner | `detect_up_ua` | `detect_down_ua` | `detect_hyst_ua` | `ctl` at 300 uA, high range (V) | `detect_up_railed` |
|---|---|---|---|---|---|
| tt | 45.15 | 19.65 | 25.5 | 1.80 | 1 |
| ss_hot | 45.35 | 20.05 | 25.3 | 1.71 | 1 |
| ss_cold | 44.75 | 21.85 | 22.9 | 1.71 | 1 |
| ff_hot | 45.15 | 18.55 | 26.6 | 1.89 | 1 |
| ff_cold | 44.95 | 19.85 | 25.1 | 1.89 | 1 |

The rows `detect_up` (40 to 50 uA) and `detect_down` (15 to 25 uA) hold these until the thresholds are placed
from the model runs.

With mismatch each part's trip points also move by its own correction current, which the copy cannot tell from
photocurrent. The offset testbench's correction current has a 3-sigma spread of about 4 uA in the high range and
12 to 14 uA in the low range, so the low range's window must be placed around that spread.

## Load on ctl

The detector adds the copy's gate (1.19 by 1 um) and an estimated 4 fF of wiring to `ctl`, against the loop's
1.8 pF at `ctl` and 10 pF of integrating capacitor. The copy's drain does not reach the input, so the loop's gain
is unchanged. Before the detector the figures come from the sign-off run in the README, and after it from
`signoff sim signoff/malor.toml ac --corner tt,ss_cold -j 2` and the same for `margins`, all on the extracted
blocks.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| `hp_hi` at dark / 10 / 60 uA (kHz) | 41.84 / 68.61 / 95.53 | 41.84 / 68.60 / 95.52 | 49.58 / 82.17 / 113.76 | 49.58 / 82.17 / 113.75 |
| `hp_lo` at 15 / 100 / 250 uA (kHz) | 45.89 / 73.79 / 92.54 | 45.89 / 73.79 / 92.53 | 70.20 / 116.63 / 147.97 | 70.21 / 116.62 / 147.96 |
| `pm_offset_hi` / `pm_offset_lo` (degrees) | 88.34 / 88.00 | 88.34 / 88.00 | 89.29 / 88.72 | 89.30 / 88.71 |
| offset loop crossover, high / low (kHz) | 71.53 / 77.44 | 71.54 / 77.44 | 78.86 / 112.98 | 78.86 / 112.98 |

Every figure moves by less than 0.1%.

## Current

The copy carries a fifth of the sink current and the mirror repeats it into each node until the node rails, after
which the node's output device carries only its reference. The `op` testbench's supply power rises from 7.098 to
7.114 mW in the high range at 10 uA and from 7.104 to 7.188 mW in the low range at 100 uA at tt, against the
specification's 15 mW. The low range's 47 uA is the copy's 24 uA and the two references with their standing sink
copies.
