# Raw offset of the buffer

## Cause

In the low range the offset loop's sink nulls the raw mismatch between main and replica with a correction current of about the raw output offset over the transimpedance. Over 30 samples at tt it had a sigma of 7.8 uA on the extracted core (7.2 and 8.6 uA with seeds 2 and 3). The buffer alone, with both inputs driven from one NMOS diode (`benches/buffer_dc.sp`), had a raw offset of 5.3 mV sigma. About 4.6 mV of it came from the level-shift resistors (W = 1 um, 0.52 V across them), and most of the rest from the sinks and the follower current sources.

## Fix

Each change was taken on its own in the buffer testbench at tt, 30 samples:

| change | buffer offset, sigma |
|---|---|
| as signed off | 5.32 mV |
| level-shift resistors W = 3 um, same 4 kOhm | 3.08 mV |
| sinks W = 480 um, L = 4 um | 2.37 mV |
| followers W = 300 um (for the sink margin) | 2.08 mV |
| resistors W = 5 um | 1.82 mV |
| current sources W = 300 um, L = 0.6 um | 1.55 mV |
| followers W = 600 um, L = 0.4 um | 1.59 mV (no gain, not kept) |
| sinks W = 960 um, L = 8 um | 1.33 mV (sink gates too large, not kept) |

The kept design has resistors of W = 5.73 um (the kit's widths are 0.35, 0.69, 1.41, 2.85 and 5.73 um), sinks of W = 360 um and L = 3 um, which cost less main-loop overshoot than the W = 480 um ones, and reads 1.67 mV.

In the front end the low range's correction current now has a sigma of 4.8, 3.8 and 3.5 uA for seeds 1, 2 and 3 at tt (7.8, 8.6 and 7.2 uA before), and the high range's 0.78 uA (1.25 uA before). That is half of the spread, not the third that was aimed at. The remainder, about 3.4 uA by difference of variances, comes from the TIA pair's own mismatch (the input fingers' Vgs over the low-range feedback resistance), which the buffer cannot null.

With the buffer drawn and extracted, `correction_lo_ua` has a sigma of 3.8 uA at tt (3.2 to 4.5 uA over the five corners, at most 11.3 uA at 3 sigma at tt) and `correction_hi_ua` 0.61 uA (0.53 to 0.72 uA). With the offset loop drawn too, the low range reads a sigma of 3.1 uA at tt (9.4 uA at 3 sigma, 2.6 to 3.8 uA over the corners) and the high range 0.52 uA.

Runs: `signoff sim signoff/malor.toml offset --corner tt` with 30 samples and seeds 1 to 3, on the extracted core with the other blocks as schematics; the buffer figures from the `buffer_dc` testbench with 30 samples.
