# Bias layout, first pass

## Cause

The first build of `layout/malor_bias.tcl` had ten Magic full-rule errors, all met2.2 (metal2 spacing under 0.14 um), in three places.

- The vdd strap from the guard ring of xpb down to the vdd bus ran 0.05 um from the metal2 pad of the via on the source stripe of xpb, where that pad stands 0.03 um proud of the bus.
- The straps that tie the guard ring of the PMOS mirror to the vdd bus ran 0.11 um from the vias on the two end source stripes.
- The cs wire from the source of xnc to the resistor ran 0.4 um below the diode's centre, within 0.14 um of the vss bus and of the via2 pad that drops the vss riser onto it.

## Fix

- The strap of xpb is a 0.7 um wide metal2 box that takes in the via pad.
- The guard-ring straps moved 0.1 um outward, to 12.1 um from the mirror's centre.
- The cs via and wire sit 0.2 um below the centre of xnc, and the drain via of xnc moved up to 0.3 um above it, so the two vias on its stripes 0.44 um apart are 0.24 um apart in height.

After the fix both DRC decks report no violation and LVS matches. Runs: Magic's `drc(full)` style on `build/layout/malor_bias.mag` in a batch session, and `signoff run signoff/malor_bias.toml`.
