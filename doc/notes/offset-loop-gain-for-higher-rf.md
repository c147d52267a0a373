# Offset loop gain with the 5.4 kOhm feedback resistors

## Cause

The high-pass corner scales with the transimpedance, because the offset loop's gain runs through the TIA. With Rf raised from 3.3 to about 5.4 kOhm and the loop unchanged, `hp_hi` read 208 kHz at ss_cold and 215 kHz at ff_cold, against the 200 kHz row.

Cutting the OTA current brought a second failure. The second-stage driver runs in weak inversion, so its 1/gm rose with the cut from about 29 kOhm to 39 to 47 kOhm over the corners. That is above the 31 kOhm in series with the integrating capacitor, so the Miller zero moved back into the right half-plane. The high-range response then peaked by 20% near 750 kHz at ff_cold and by 12 to 15% at the other corners. The peaking lowers the -3 dB point, so `hp_hi` read lower with the peaking than without it (145 against 185 kHz at ss_cold), and the row alone would not have shown it.

The slower loop also outran the `dcstep` testbench. In the low range at ss_hot and ff_hot the time constant grew to 4.4 to 4.6 us, five time constants passed the end of the 20 us run, and the recovery read 100%.

## Fix

- The OTA tail and its matching load at ctl are lengthened from L = 6 um to 9.5 um, which cuts the current from 1.7 to 1.1 uA.
- The zero resistor is raised from 31 kOhm to 53 kOhm, above 1/gm of the driver at every corner.
- The mirror and the driver are doubled in width to 400 um and 800 um, for the offset (see the note on mismatch draws). This keeps the driver at twice the mirror.
- The `dcstep` run is lengthened from 20 to 30 us.

`hp_hi` now reads 85.6 to 162.8 kHz and `hp_lo` 34.1 to 82.6 kHz over the five corners. The peaking is at most 8.1% (ff_cold, high range), and the recovery shows no undershoot at any corner.

Runs: `signoff sim signoff/malor.toml ac dcstep` at the five corners, on the schematic. The peaking is the largest |Zt| between 1 kHz and 5 MHz over its value at 10 MHz, read from the `ac_response.txt` of those runs by a short script that was not kept.
