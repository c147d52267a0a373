# Buffer current-source headroom at ss_cold

## Cause

The first target was a two-resistor divider from vdd to a PMOS diode, which put the mean output at 1.36 V at ss_cold. The follower sources were W = 60 um, L = 0.3 um with a Vdsat of 0.17 V there. A low-range zero, with the photocurrent at zero for a few bits after the mean of 100 uA, raises outn by about 95 mV at ss_cold before the servo or the offset loop can answer. The source above outn was then left 0.08 V above Vdsat.

## Fix

- The sources are W = 150 um at the same length, for a Vdsat of 0.12 V at ss_cold.
- A third resistor from the target node to vss lets the target weigh vdd and the PMOS diode separately (0.6 and 0.31). It now runs from 1.26 V at ss_hot to 1.41 V at ff_cold, and 1.34 V at ss_cold.

The `op` testbench applies the zero level in a third copy of the front end and prints `cs_margin_zero_v`. It reads 0.160 V at ss_cold and at least 0.199 V elsewhere. At the mean photocurrent `cs_margin_v` reads 0.254 V at ss_cold. Outside the corners, ff at 85 C and 1.71 V puts the outputs at 1.225 V, the closest they come to the 1.2 V row.

Runs: `signoff sim signoff/malor.toml op` at the five corners and `make crossings` (doc/runs/crossings.txt), both on the schematic.

The target and the sensed mean were later divided to about 0.8 of their level to keep the servo pair out of triode (see the note on the servo pair in triode). The outputs now run from 1.26 V at ss_hot to 1.40 V at ff_cold.
