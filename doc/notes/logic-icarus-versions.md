# Icarus versions on this machine

## Cause

The machine holds two builds of Icarus, 13.0 in `/usr/local/bin` and 12.0 in `/usr/bin`. With `/usr/local/bin` left
off PATH, the `logic` testbench did not compile under 12.0 ("sorry: Assignment to an entire array or to an array
slice is not yet supported"), because the glitch widths were an array initialised from a literal.

## Fix

The glitch widths come from a function, which both builds compile. Both then read 73 checks with no failure or
unknown output, and 36 reset checks with none.

Runs: `python3 -m malor.logic_bench build/logic` with `PATH=/usr/local/bin:/bin` and with `PATH=/usr/bin:/bin`.
