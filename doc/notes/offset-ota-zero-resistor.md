# Zero resistor of the folded OTA

## Cause

With the driver moved to strong inversion for the offset (see the note on the systematic offset), 1/gm of the driver fell to about 45 kOhm at 4.4 uA. With the Miller resistor at 80 kOhm the difference of 35 kOhm sets a flat term in the OTA's gain above the corner, gm1 (Rz - 1/gm2), and with it a loop gain of about 0.3 that reaches well into the MHz range. The response then creeps up to its mid-band value over a decade instead of rising at the corner. `hp_hi` read 173 kHz at tt, and in a later cut with 53 kOhm it read 349 kHz at ss_cold and `hp_lo` 217 kHz, both over the 200 kHz row, while the loop's phase margin stayed near 100 degrees.

## Fix

- The second stage runs at 12 uA, so 1/gm of the driver is about 10 kOhm.
- Rz is a res_high_po of W = 0.35 um and L = 10 um, about 9.5 kOhm, so the difference stays a few kOhm over the corners.

`hp_hi` now reads 83 to 165 kHz and `hp_lo` 56 to 133 kHz over the five corners on the schematic, and 80 to 156 kHz and 54 to 127 kHz extracted.

Runs: `signoff sim signoff/malor.toml ac margins --corner ...` on the schematic at tt and ss_cold for each cut, then at the five corners for the fix.
