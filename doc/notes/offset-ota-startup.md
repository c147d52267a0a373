# Start-up of the folded OTA

## Cause

The first folded cut settled after power-up in 19.4 us at tt and 24.9 us at ss_hot in the low range, against the project's 25 us row (the signed-off OTA read 14.7 us at ss_hot). Two things set it:

- The folding sources' bias came up 2 us late. Their diode carried 1.1 uA into about 3.3 pF of gate.
- At power-up ctl rests near the driver's threshold, because the integrating capacitor carries x up with it. In the low range the loop must then move ctl by about 0.7 V, first at the slew rate of the tail current into Cc and then with the low range's loop time constant of 4.7 us at ss_hot. A 4.4 uA load instead of 1.1 uA changed nothing, since the OTA's output current into Cc is the limit.

## Fix

- The folding bias branch carries 3.2 uA.
- A second 1.1 uA tail is switched in by rng. The low range then has twice the OTA gm, twice the slew rate and half the time constant, and `hp_lo` rises to 56 to 133 kHz, under the 200 kHz row.

`startup` now reads 7.3 to 14.6 us over the five corners on the schematic (14.6 us at ss_hot), and 7.9 to 15.4 us with the offset loop and the core extracted. The recovery from a high-to-low range change reads 5.9 to 12.8 us extracted.

Runs: `signoff sim signoff/malor.toml startup --corner ...` on the schematic, and a copy of the `startup` testbench that saved ctl, x, m and fp, which was not kept.
