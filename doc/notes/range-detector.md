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
| I_up | `xrefu` | 1.96 um | 9.8 uA | 2.5 uA for each 0.1 um |
| I_down | `xrefd` | 1.4 um | 7 uA | 2.5 uA for each 0.1 um |

The widths are set by simulation at tt for the placed thresholds of 50 and 31 uA (`range-thresholds.md`). The
first cut had 1.8 and 0.93 um for 45 and 20 uA, and its figures follow in the tables marked as such.

At power-up in strong light the high range's loop rails and `ctl` sits at vdd. The copy then carries 19.6 uA at tt,
16.2 uA at ss_hot and 14.1 uA at ss_cold (schematic, 300 uA of mean photocurrent), against the 10 uA at which
`up` trips in the first cut and 11 uA at the placed 50 uA, so `up` is asserted and the controller can leave the
high range. A threshold moved up must keep the up reference under that, and near it the copy's spread grows: at
I_up = 52 uA the up trip point's sigma at ss_cold was 3.44 uA against 2.92 uA at 50 uA.

## Trip points at the placed thresholds

From `signoff sim signoff/malor.toml detect --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 4`, with the search
interval halved nine times (to within 0.13 uA), nominal parts and 30 samples at each corner:

| Corner | up (uA) | down (uA) | hysteresis (uA) | up over 30 samples, range and sigma | down over 30 samples, range and sigma | smallest hysteresis of a sample |
|---|---|---|---|---|---|---|
| tt | 49.92 | 31.81 | 18.11 | 45.89 to 56.30, 2.08 | 23.06 to 40.69, 4.24 | 10.61 |
| ss_hot | 50.67 | 32.94 | 17.73 | 46.73 to 56.67, 1.97 | 25.31 to 40.56, 3.63 | 11.39 |
| ss_cold | 51.14 | 34.56 | 16.58 | 45.89 to 60.33, 2.92 | 25.69 to 43.06, 4.16 | 9.55 |
| ff_hot | 49.83 | 30.19 | 19.64 | 45.80 to 55.55, 1.95 | 21.06 to 39.19, 4.46 | 10.86 |
| ff_cold | 49.55 | 31.06 | 18.48 | 44.77 to 56.86, 2.42 | 20.69 to 41.44, 5.06 | 9.58 |

`up` is asserted with the loop railed at every corner and on every sample. The rows hold the nominal trip points
to 48 to 56 uA and 29.6 to 36 uA with a hysteresis of at least 15 uA at every corner, and the samples' 3-sigma
spread within the high range's span (at most 65 uA, 60.6 uA read) and the low range's (at least 15 uA, 17.5 uA
read) at ss_cold and ff_cold, where it is widest.

## Trip points of the first cut

From `signoff sim signoff/malor.toml detect --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 2`, with
the TIA pair, buffer, offset loop and bias extracted and the detector from its schematic, on parts without
mismatch. The testbench finds each trip point by halving an interval of mean photocurrent twelve times with the
offset loop closed at every step, to within 15 nA. A `.dc` sweep in 0.1 uA steps read the same points within its
step (45.5 and 20.1 uA at tt on the schematic, against 45.48 and 20.02 uA), but took four times as long, because
every point of a sweep with the loop closed falls back to gmin stepping.

| Corner | `detect_up_ua` | `detect_down_ua` | `detect_hyst_ua` | `ctl` at 300 uA, high range (V) | `detect_up_railed` |
|---|---|---|---|---|---|
| tt | 45.48 | 20.02 | 25.46 | 1.80 | 1 |
| ss_hot | 45.85 | 20.38 | 25.46 | 1.71 | 1 |
| ss_cold | 45.48 | 22.14 | 23.34 | 1.71 | 1 |
| ff_hot | 45.60 | 19.04 | 26.56 | 1.89 | 1 |
| ff_cold | 45.20 | 20.21 | 25.00 | 1.89 | 1 |

## Trip points of the first cut over mismatch

With mismatch each part's trip points also move by its own correction current, which the copy cannot tell from
photocurrent, and by the detector's own mismatch. From `signoff sim signoff/malor.toml detect -j 2`, 30 samples
at each corner, each sample one part:

| Corner | up, range (uA) | up, sigma | up outside 40 to 50 | down, range (uA) | down, sigma | down outside 15 to 25 |
|---|---|---|---|---|---|---|
| tt | 41.61 to 51.35 | 1.95 | 1 | 11.90 to 28.54 | 4.08 | 8 |
| ss_hot | 42.26 to 51.22 | 1.78 | 1 | 13.34 to 27.69 | 3.47 | 6 |
| ss_cold | 40.97 to 52.95 | 2.39 | 1 | 14.08 to 30.21 | 3.93 | 11 |
| ff_hot | 41.82 to 51.02 | 1.85 | 1 | 10.48 to 28.16 | 4.35 | 7 |
| ff_cold | 40.68 to 52.06 | 2.28 | 1 | 10.58 to 30.20 | 4.87 | 11 |

`up` stays asserted with the loop railed on every sample. In the low range the correction current (sigma 3.0 to
4.3 uA in the `offset` testbench) sets the down trip point's spread. In the high range the correction current's sigma is only 0.5 to 0.7 uA, so the up trip point's spread
is the detector's own: the copy against the sink, the mirror, and the reference against the `vbo` diode.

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

## Mismatch draws of the other blocks

Adding devices to the front end could reorder the other blocks' mismatch draws. The `offset` testbench at the five
corners (`signoff sim signoff/malor.toml offset --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`) reads as it did
before the detector: `correction_lo` -14.26 uA at ff_cold, `sink_margin_samples` 0.1001 V at ss_cold and `offset`
4.81 mV at ss_hot.
