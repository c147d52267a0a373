# Core layout, first pass

## Cause

The first build of `layout/malor_tia_pair.tcl` failed three checks.

- LVS found the replica's eight gates and its drain bus unconnected. Both TIAs are drawn by one loop in the script, with x mirrored for the main TIA, but the input row is not mirrored in height. The replica's gate buses run at 7.0 and 21.0 um and its drain bus at 13.5 um, while the loop put the via2 of both TIAs on the main TIA's buses (7.8, 20.2 and 15.5 um).
- Magic's full rules reported capm.11 (MIM to unrelated metal3 at least 1.34 um). The bottom plate of C2 sat 1.19 um from the MIM of Cf.
- Magic reported met2.2 at each load, where the metal2 jog from the source bar to the vdd bus passed 0.02 um from the via1 on the guard ring.

## Fix

- Each TIA takes its own bus heights for the via2 that drop its gate and drain buses onto the iin or idum line and the cascode link.
- Cf and the dummy photodiode were moved 0.4 um outward.
- One metal2 box now covers the guard-ring via and the jog.

After the fix, `signoff run signoff/malor_core.toml` reports zero DRC errors in both decks and an LVS match.

Runs: `make layout`, then Magic's `drc(full)` style on `build/layout/malor_tia_pair.mag` in a batch session and `signoff run signoff/malor_core.toml`, on the drawn layout.
