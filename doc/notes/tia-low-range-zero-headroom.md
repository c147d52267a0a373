# Source headroom after the Rf increase

## Cause

Raising Rf from 3.3 to 5.4 kOhm also raised the low range, because R2 and the switch sit across Rf. At ss_cold the low-range transimpedance grew from 0.99 to 1.13 kOhm, so a low-range zero after the 100 uA mean lifts outn further. `source_headroom` fell from 0.160 V to 0.145 V at ss_cold, below the 0.15 V row.

## Fix

R2 is shortened from l = 1.55 um to 1.1 um (1.25 to 1.04 kOhm at tt) in both TIAs, which returns the low range to 1.00 kOhm at ss_cold. C2 stays at 80 fF. `source_headroom` then read 0.157 V at ss_cold, and 0.171 V once the servo pair was mended (see the note on the servo pair). `tz_lo` still reads 56.2 dBOhm at ff_cold and `bw_lo` 1.1 GHz at ss_hot.

Runs: `signoff sim signoff/malor.toml ac op` at the five corners, on the schematic.
