# Planted small integrating capacitor

## Cause

The planted fault `small_integrating_cap` must fail `model_hp_hi` at every corner. Drawn at a tenth of its value (units of 9 by 9 um), the transistors' high-range corner reads 826 kHz at tt. The input-referred noise then rises towards 1 MHz as the loop's high-pass enters the noise band, and the model fit's white, flicker and rising terms cannot follow it. The fit stops with "noise density has no white part" at tt, and at 10 by 10 um it stops at ss_cold and ff_cold. At 14.5 by 14.5 um (a quarter) it still stops at those two corners. A stopped run is no catch.

## Fix

The fault draws the units at 17 by 17 um, about a third of the value. The model reads a high-range corner of 298 kHz at tt, 221 kHz at ss_hot, 423 kHz at ss_cold, 241 kHz at ff_hot and 440 kHz at ff_cold, every one over the 200 kHz row, and the fit completes at all five.

Runs: `signoff sim signoff/malor.toml model --corner ...` on patched copies of the project, which were not kept.
