# Offset testbench cases

## Cause

The offset row takes its 3-sigma over one value a sample, and a sample that prints `offset_mv` four times is refused. The low range and the dark cases were printed under names of their own, which no row held. A first attempt at a worst case built a vector with `compose ... values` from the saved values, and ngspice read the list "-3.29 -3.30 -3.29" as a sum. One sample read -9.87 mV.

## Fix

The testbench prints each case under its own name (`offset_hi_mv`, `offset_dark_hi_mv`, `offset_dark_lo_mv`, `offset_lo_mv`) and then `offset_mv` as the one farthest from zero, chosen one case at a time in a `foreach` loop. The four cases of one sample differ by less than 0.1 mV, so the worst case costs little.

Runs: `signoff sim signoff/malor.toml offset --corner ss_hot --samples 30`, on the schematic. The run logs of its first six samples show the four cases and the one chosen.
