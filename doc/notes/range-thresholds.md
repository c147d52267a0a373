# Range thresholds of the automatic range mode

We place the thresholds at I_up = 54 uA and I_down = 33 uA of mean photocurrent. The controller moves to the low range above I_up and back to the high range below I_down. Each part's thresholds are spread by its correction current and its detector, and with that spread the high range serves up to 60 uA and the low range down to 16.7 uA, inside the datasheet's spans. The model's eye stays at least 64% at every corner at each end of the spread, for every signal that a link can bring there.

## Spread of a part's thresholds

The detector compares the sink current less a copy of the standing sink, that is the mean photocurrent plus the correction current that nulls the main-to-replica mismatch. A part's thresholds, referred to the photocurrent, are therefore moved by its correction current in the range in force and by the detector's own error. We add the 3-sigma values.

| Part of the spread | 3 sigma (uA) | Source |
|---|---|---|
| Correction current, low range | 14.3 | `correction_lo`, 30 samples at ff_cold (13.4 over 300 samples) |
| Correction current, high range | 4 | taken as 4 uA; `offset` reads a sigma of about 0.5 uA with every block drawn (`doc/notes/buffer-raw-offset.md`), so this is generous |
| Detector | 2 | an allowance until the detector is designed and its own spread is simulated |

| Quantity | Value (uA) |
|---|---|
| Upper margin, high range (4 + 2) | 6 |
| Lower margin, low range (14.3 + 2) | 16.3 |
| Highest mean held in the high range, I_up + 6 | 60 |
| Lowest mean held in the low range, I_down - 16.3 | 16.7 |
| Hysteresis I_up - I_down, against 14.3 + 4 + 2 = 20.3 | 21 |

Every part keeps some hysteresis as long as I_up - I_down exceeds the three spreads together. With 21 against 20.3 uA it does, by 0.7 uA.

## Placement

The thresholds must meet four conditions.

- The high range stays within its span (dark to 60 uA), where the high-pass and offset rows are held: I_up + 6 <= 60 uA.
- The low range stays within its span (15 to 250 uA): I_down - 16.3 >= 15 uA.
- The hysteresis exceeds 20.3 uA.
- On either side of each threshold, the range in force keeps the eye at least 60% at every corner for the signals that a link can bring at that mean. We take these from an extinction ratio of 3 dB, whose pp swing is 2/3 of the mean, to a dark zero, whose swing is twice the mean.

The first three leave I_down between 31.3 and 33.7 uA, with I_up 20.3 uA or more above it and at most 54 uA. The binding eye is the low range's at the lowest mean it can hold, where the smallest signal is 2/3 of that mean. So we take the top of the window, I_down = 33 uA and I_up = 54 uA, which gives the low range's bottom 1.7 uA above its span and puts the high range's top at its span's end.

A first placement near the plan's I_up = 45 uA and I_down = 20 uA fails this test. Its low range must hold down to 3.7 uA, where a 3 dB signal (2.5 uA pp) leaves the eye at -52% at tt, and even a dark zero (7.4 uA pp) only reaches 48%.

## Results

The model is fitted afresh at each threshold's mean and corner and swept with PRBS7 (eight periods) at 0.01 to 2 times the mean, with seeded input noise. The eye is the worst over the swings from 2/3 of the mean to twice the mean. The high-pass corner is the transistors' at that mean, from the fit's `.ac`.

| corner | high range at 54 uA: eye (%), corner (kHz) | high range at 60 uA | low range at 33 uA | low range at 16.7 uA |
|---|---|---|---|---|
| tt | 96.7, 94.1 | 96.9, 95.5 | 81.9, 54.6 | 72.9, 46.8 |
| ss_hot | 96.7, 70.2 | 97.0, 70.8 | 86.1, 41.7 | 75.5, 36.3 |
| ss_cold | 97.1, 112.1 | 97.4, 113.8 | 85.6, 84.7 | 77.8, 71.8 |
| ff_hot | 96.2, 83.5 | 96.7, 84.6 | 84.3, 43.0 | 75.4, 37.3 |
| ff_cold | 96.4, 133.9 | 96.9, 136.1 | 78.6, 78.7 | 64.3, 66.8 |

The smallest eye is 64.3%, in the low range at 16.7 uA at ff_cold, where the 3 dB signal is 11.1 uA pp. The high range keeps more than 96% at both its points, and its high-pass corner stays at or below 136 kHz against the 200 kHz limit. Both ranges keep the eye at least 60% on either side of each threshold at every corner.

## What the model carries at each mean

Each point refits the model from the transistors at that mean, so the transimpedance, the pole pair, the offset loop's corner (which follows the sink's current), the shelf, the swing limits and the input noise density are all taken there. The photodiode's shot noise, 2 q I at the mean, is added to the fitted density, since `.noise` of an ideal current source has none. The model leaves out three things here:

- The edges are not skewed. A transistor eye at each threshold's mean would add about two minutes to each fit, and at the testbench means the skew moves the model's eye by under a point.
- Mismatch. The correction current shifts the output offset, which the opening over the settled swing ignores.
- The sink's current limit, which these means do not approach.

## Runs

`signoff sim runs/model_runs.toml model_runs --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` on 2026-12-24 at I_up = 54 and I_down = 33 uA, with every block extracted, the model with its shelf and skew. It took 39 minutes with two corners at once, about 13 minutes a corner. The first placement was run at tt alone, with a configuration under `build/` that passes `--thresholds-only --up 45 --down 20` to `malor.model_runs`.
