# Planted small integrating capacitor

## Cause

The planted fault `small_integrating_cap` must fail `model_hp_hi` at every corner. Drawn at a tenth of its value (units of 9 by 9 um), the transistors' high-range corner reads 826 kHz at tt. The input-referred noise then rises towards 1 MHz as the loop's high-pass enters the noise band, and the model fit's white, flicker and rising terms cannot follow it. The fit stops with "noise density has no white part" at tt, and at 10 by 10 um it stops at ss_cold and ff_cold. At 14.5 by 14.5 um (a quarter) it still stops at those two corners. A stopped run is no catch.

## Fix

The fault draws the units at 17 by 17 um, about a third of the value. The model reads a high-range corner of 298 kHz at tt, 221 kHz at ss_hot, 423 kHz at ss_cold, 241 kHz at ff_hot and 440 kHz at ff_cold, every one over the 200 kHz row, and the fit completes at all five.

Runs: `signoff sim signoff/malor.toml model --corner ...` on patched copies of the project, which were not kept.

## With the degenerated sink

The degenerated sink lowered the high-range corner at the testbench mean by about a third, and the third of the capacitor no longer lifts it over the row at every corner. The model now reads 194 kHz at tt, 147 kHz at ss_hot, 233 kHz at ss_cold, 173 kHz at ff_hot and 273 kHz at ff_cold, so `model_hp_hi` fails at ss_cold and ff_cold and the fault is still caught. A fifth of the value (units of 13 by 13 um) reads 313 kHz at tt, 237 kHz at ss_hot and 280 kHz at ff_hot, but the fit stops at ss_cold and ff_cold with no white noise part, so the fault keeps its 17 by 17 um units.

Runs: `signoff sim signoff/malor.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` on two patched copies of the project with the degenerated sink, which were not kept.
