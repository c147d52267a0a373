# Model's eye more open than the transistors'

## Cause

The model testbench now simulates the transistors and the fitted model on the eye testbench's stimulus (one period of PRBS7 after the 20 skipped bits, 20 uA pp at 10 uA in the high range and 200 uA pp at 100 uA in the low range) and compares the two openings. Two things in the transistors' eye were missing from the model.

- The transistors' falling edges are slower than their rising ones, by 1 to 5% in the high range and by 22 to 37% in the low range (20 to 80% times). The model's pole pair is linear, so its edges were equal.
- Below a few MHz the transistors' gain stands above its mid-band value and settles over tens of nanoseconds. At ff_hot the fitted model left +0.31 dB at 1 to 3 MHz and +0.11 dB at 10 MHz in the high range, and after the longest runs of PRBS7 the transistors' levels were still 1 to 2 mV from where a lone bit leaves them. The model's loop and pole pair settle within a few bits, so its eye read 1.5 and 1.8 points more open than the transistors' at ff_hot.

## Fix

- The pole pair's natural frequency follows the sign of its error, by 1 + skew for a rising edge and 1 - skew for a falling one. The testbench fits skew per range from model eyes at 11 trial values to the transistors' ratio of fall to rise time. It reads 0.005 to 0.025 in the high range and 0.10 to 0.16 in the low range.
- The model carries a shelf of gain below a corner fs, fitted after the pole pair on the response up to 30 MHz. It reads 0.3 to 4.3% with fs from 6.5 to 30 MHz, the largest at ff_hot.

The small-signal response at the operating point is unchanged by the skew. The shelf lowers the model's -3 dB point in the high range by about a point against the transistors' (from -2.9 to -3.8% at ff_hot and from -1.9 to -2.8% at ss_hot), and `bw_hi_err_pct` now reads -4.0 to -1.9% over the corners against the specification's 10%.

## Results

`eye_hi_diff_pts` and `eye_lo_diff_pts`, the model's opening less the transistors', in points. The transistors are the extracted blocks, the model the one fitted at that corner. The runs were `signoff sim signoff/malor.toml model --corner tt,ff_hot -j 2`, then `--corner ss_hot,ss_cold -j 2` and `--corner ff_cold`, first with the skew alone and then with the shelf added. The last column was repeated in one run, `signoff sim signoff/malor.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1`, which read the same figures.

| corner | transistors, high / low (%) | skew only, high / low | skew and shelf, high / low |
|---|---|---|---|
| tt | 99.23 / 99.05 | +0.53 / +0.72 | -0.52 / -0.87 |
| ss_hot | 99.30 / 99.19 | +0.01 / +0.66 | -0.99 / -0.78 |
| ss_cold | 99.44 / 99.37 | -0.11 / -0.28 | -0.15 / -0.62 |
| ff_hot | 98.33 / 98.07 | +1.48 / +1.78 | -0.11 / -0.74 |
| ff_cold | 99.15 / 98.96 | +0.54 / +0.69 | -0.50 / -0.89 |

With both, the model reads within a point of the transistors at every corner, and never more open than they are. The margin is thin at ss_hot in the high range (0.01 points), where the pair leaves about twice the transistors' intersymbol interference after a lone bit (3.1 against 1.6 mV) and the shelf adds to it. The eye of one period reads 0.15 to 0.3 points more open on the transistors than the eye testbench's two periods, which carry more of the offset loop's drift.
