# Pole fit on two modes in one window

## Cause

On the drawn core's schematic with 0.5 nH of gate feed and 11.4 fF per source, the low-range driving point at the source of main finger 1 peaks at 33.4 GHz with two shared modes 0.5% apart (33.29 and 33.47 GHz, Q of about 190 and 350). The order (3, 2) fit of one pair missed the samples by 20% rms, whatever the window or the numerator order, and `loops` failed the run. As a planted case, a failed run is no catch.

## Fix

- Where one pair misses its samples by more than 10% rms, `malor/polefit.py` fits two pairs (order (5, 4)) over the same window and judges every pole that lies within it. A pole of that fit outside the window stands in for the background.
- Where two pairs miss by more than 10% as well, the run still fails.
- The tests hold two modes 0.5% apart with Q 350 and 190 in both orders, and an unstable mode beside a stable one.

The same variant oscillates in the high range of the resized design (fitted Q of -69 at 33.5 GHz), where the first cut only rang. The ringing planted case now uses 9.5 fF per source, which rings with Q of about 140 at tt and decays.

Runs: `signoff sim signoff/malor.toml loops --corner tt` on patched copies of the project, and dense `.ac` sweeps (25 to 45 GHz, 3001 points) of the driving point at main finger 1 at 6, 8, 8.5, 9, 9.5, 10 and 11.4 fF per source in scratch decks that were not kept, all on the schematic.
