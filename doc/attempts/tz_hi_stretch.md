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

## Attempt 2: Rf of 5.4 kOhm with a slower offset loop

Both feedback resistors were lengthened to l = 10.4 um (5.4 kOhm at tt, 4.6 kOhm at ff_cold), and the rest of the
front end was resized around them:

- Cf from 40 fF to 30 fF (w = l = 3.7 um), which the higher Rf allows without losing damping and which keeps the
  high-range bandwidth above 500 MHz.
- R2 from 1.25 kOhm to 1.04 kOhm (l = 1.1 um), so the low range stays near its old value and the follower source keeps
  its headroom on a low-range zero. C2 is unchanged at 80 fF.
- The OTA tail and load from L = 6 um to 9.5 um (1.7 uA to 1.1 uA), with the zero resistor raised from 31 to
  53 kOhm and the mirror and driver doubled in width. The notes on the offset loop gain and on mismatch draws give
  the reasons.

The buffer was changed in the same work (the servo's sense and target, its 10 pF capacitor and the level-shift
capacitor pins), and the figures below include those changes. The worst corner is over tt, ss_hot, ss_cold, ff_hot
and ff_cold.

| row | tt | worst corner | limit | status |
|---|---|---|---|---|
| tz_hi_stretch | 73.6 dBohm | 72.1 dBohm (ff_cold) | at least 70 | met |
| tz_hi | 73.6 dBohm | 72.1 dBohm (ff_cold) | at least 66 | met |
| bw_hi | 667 MHz | 504 MHz (ss_hot) | at least 200 | met |
| tz_lo | 57.8 dBohm | 56.2 dBohm (ff_cold) | at least 54 | met |
| bw_lo | 1352 MHz | 1105 MHz (ss_hot) | at least 300 | met |
| hp_hi | 114 kHz | 161 kHz (ss_cold) | at most 200 | met |
| hp_lo | 47 kHz | 82 kHz (ss_cold) | at most 200 | met |
| eye_hi | 99.6% | 98.6% (ss_cold) | at least 60 | met |
| eye_lo | 99.8% | 97.4% (ss_cold) | at least 60 | met |
| step | 4.1% | 5.2% (ss_cold) | at most 15 | met |
| offset_loop | 0% | 0% | at most 15 | met |
| offset, 3 sigma of 30 samples | -4.3 to 4.6 mV | -4.4 to 4.8 mV (ss_hot, ff_hot) | within 6 | met |
| noise_hi | 70.8 nA | 78.5 nA (ff_hot) | at most 150 | met |
| power | 7.5 mW | | at most 15 at tt | met |
| out_cm | 1.33 V | 1.26 V (ss_hot) | at least 1.2 | met |
| source_headroom | 0.255 V | 0.171 V (ss_cold) | at least 0.15 | met |
| follower_current | 303 uA | 268 uA (ss_cold) | at least 150 | met |
| servo_pair_margin | 0.383 V | 0.208 V (ss_cold) | at least 0.1 | met |
| startup | 9.7 us | 16.2 us (ff_hot) | at most 25 | met |
| tz_polarity | 1 | 1 | at least 0.5 | met |

The stretch row is met at every corner with 2.1 dB to spare, and the high-range bandwidth stays above 350 MHz at
every corner.

Runs: `signoff sim signoff/malor.toml ac step eye dcstep noise op startup` and
`signoff sim signoff/malor.toml offset --samples 30`, each at the five corners with `-j 2`, on the schematic. The
inter-finger loops and the kick ran with `signoff sim signoff/malor.toml loops kick --corner ff_cold,tt` only, and
read at most 5.4e-5 and 7.6e-5. Of the crossings only ff at 85 C
and 1.71 V was run, with `op` after the last change (the outputs read 1.222 V) and `ac` and `step` before it (met).

## On the drawn core

With the core drawn at these sizes and simulated as extracted, the CI run of `make signoff` reads 73.6 dBohm at
tt and 72.1 dBohm at ff_cold, so the stretch row stays met at every corner. The extracted wiring costs about 15%
of the high-range bandwidth, which reads 567 MHz at tt and 431 MHz at ss_hot, above both the 200 MHz of the
specification and the 350 MHz that we aimed for.
