# High-range transimpedance stretch (70 dBohm)

The stretch row asks for 70 dBohm in the high range at every corner while keeping 200 MHz. With Rf of 3.3 kOhm
the CI run of `signoff run signoff/malor.toml` reads 69.3 dBohm at tt and 67.8 dBohm at ff_cold, on the
schematic. The row gates nothing.

## Attempt 1: Rf of about 5 kOhm

Both feedback resistors were lengthened from l = 5.9 um to l = 9.2 um in a copy of the project, with nothing else
changed, and `signoff sim signoff/malor.toml ac step eye` ran at the five corners on the schematic.

| row | figure | limit | status |
|---|---|---|---|
| tz_hi_stretch | 71.2 dBohm (ff_cold) | at least 70 | met |
| bw_hi | 458 MHz (ss_hot) | at least 200 | met |
| hp_hi | 200.8 kHz (ff_cold) | at most 200 | missed |
| step | 6.7% (ss_cold) | at most 15 | met |
| eye_hi | 98.5% (ss_cold) | at least 60 | met |

The high-pass corner scales with the transimpedance, since it is set by the offset loop's gain around the TIA.
The next attempt should lower the offset loop's gain by about a quarter (a smaller OTA tail current) together with
the longer Rf, and rerun `ac`, `dcstep` and `offset`, since the tail also sets the loop's settling and the OTA's
headroom.
