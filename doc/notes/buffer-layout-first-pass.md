# Buffer layout, first pass

## Cause

The first build of `layout/malor_buffer.tcl` matched its schematic (51 devices and 7 ports) but failed DRC in both decks.

- The resistor generator for w = 5.73 um already places mcon and metal1 on its contact heads. The script painted its own mcon over the same heads, and the two arrays of cuts overlapped (672 of ct.1_b and 336 of ct.2).
- The mirror loads and the sink driver sat 1.0 um apart, each in its own n-well (nwell.2a, 1.27 um).
- A sink of W = 45 um fingers left the middle of its diffusion more than 15 um from the guard ring's tap (LU.2).
- The via2 that takes the gate track and the vdd track onto the bottom plates of xcbp and xcc fell inside the first unit's capm (capm.8 and via2.4).
- Each stacked via2 and via3 that takes the om, or and db tracks up to metal4 left a metal3 island below the minimum area (met3.6).
- The via2 of the dummies' vss riser stood 0.07 um off the via1 of the first follower's drain stripe on a 0.3 um track (met2.2).

## Fix

- The script paints no contacts on the resistor heads.
- The sink driver moved 1.5 um away from the loads.
- Each sink is two stacked devices of 22.5 um fingers, with the gates joined by metal1 straps across the guard rings.
- Those via2 sit in the gap between the first and second unit.
- A 0.6 um metal3 pad covers each stacked via.
- The followers' drain track is 0.4 um wide.

After the fix `signoff run signoff/malor_buffer.toml` reports zero DRC errors in both decks and an LVS match.

Runs: `make layout` and `signoff run signoff/malor_buffer.toml`, on the drawn layout.
