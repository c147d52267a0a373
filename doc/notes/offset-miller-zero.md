# Offset loop peaking from the Miller zero

## Cause

In the first cut of the offset loop the 10 pF integrating capacitor ran straight from the first-stage output to ctl, and ctl carried 4 pF of MIM to ground. The Miller capacitor puts a right-half-plane zero at gm/Cc of the second stage, about 620 kHz, and the load at ctl put the second pole near 1 MHz. Both sat within a decade of the 100 kHz crossover of the loop.

We ran the loop against a behavioural stand-in for the TIA pair and buffer. The high-range response peaked by 36% near 400 kHz, and after a step of the mean photocurrent the output first rose a further 9% above its initial jump before the loop pulled it back. The high-pass corner still read about 100 kHz, so the `ac` figure alone would not have shown it.

## Fix

- A res_high_po of 31 kOhm is placed in series with the integrating capacitor. That is a little above 1/gm of the second-stage driver (29 kOhm at tt), so the zero moves to the left half-plane at every corner.
- The capacitor at ctl is cut to 2 pF. It stays because it filters the second stage's noise at the sink gate (see the note on sink noise).

With the stand-in the peaking fell to 3 to 6% in both ranges. In the full front end the `dcstep` recovery shows no undershoot at any of the five corners.

Runs: the peaking figures come from block-level decks of the offset loop with a behavioural stand-in for the rest of the front end, which were not kept; the recovery from `signoff sim signoff/malor.toml dcstep` at the five corners on the schematic.

The resistor was later raised to 53 kOhm, when the OTA current was cut for the higher Rf (see the note on the offset loop gain).
