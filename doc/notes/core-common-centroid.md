# Core in common centroid, first build

## Cause

The first build of the core with every part split in halves about the centre line failed three checks.

- LVS found the top ends of all eight R2 units unconnected (40 nets in the layout against 32 in the schematic, and om short of two resistor ends). The R2 pad centre, 1.5475 um from the unit's centre, is off the 5 nm grid. The via box around it was snapped to 0.255 um in height, and `sky130::via1_draw` refuses a via under 0.26 um with a message on stderr only, so the eight vias were never drawn. The Rf pads happened to snap to a full-size box.
- Both DRC decks reported metal2 spacing (met2.2, m2.2) at every load, in a notch between the via pad of the last source stripe and the metal2 jog to the vdd bus.
- Once the row-end dummies were added, both decks reported metal1 spacing (met1.2, m1.2) at the dummy cascodes, where the via pads of neighbouring stripes, 0.48 um apart, come within 0.12 um.

## Fix

- The resistor pad centres are snapped to the grid before their vias are drawn.
- The load's jog starts left of the last source via, so it covers the pad.
- The dummy cascode's vias are staggered, the middle stripe's at 27.0 um and the outer stripes' at 28.0 um, under one metal2 plate.

After the fix, `signoff run signoff/malor_core.toml` reports no DRC violation in either deck and 67 devices and 26 ports matched by LVS.

Runs: `make layout` and `signoff run signoff/malor_core.toml` after each step, on the drawn layout.
