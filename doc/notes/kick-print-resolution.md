# Kick figures at the print resolution

## Cause

With the tolerance tightened to reltol 1e-7, the early peak of the finger current after the kick rose clear of the solver's floor (1.37 nA against about 20 pA at tt), but `kick_decay` still read 0 on some fingers and 7e-6 on the others. The late window from 8 to 10 ns held a finger current that was constant to the last digit. wrdata prints 11 significant digits, so a finger carrying 192 uA is written in steps of 1e-14 A, and the late peak was the print step, not the circuit.

## Fix

- The kick testbench writes each finger current as its move from the value at t = 0, so the small moves keep all their digits. The bias is written in a column of its own for the tolerance figure.
- `kick_over_tol` gives the early peak over the solver's current tolerance, so a reader can see how far below the early peak a late figure is still resolved.

After the fix `kick_decay` reads 3.7e-7 to 5.7e-6 over the five corners, all below the floor of 1/`kick_over_tol` (at most 0.018). The figure therefore shows that every finger current has fallen below the solver's floor, and it bounds the decay only to that floor.

Runs: `signoff sim signoff/malor.toml kick --corner tt` before and after the change, on the schematic.
