# Output levels against the kit's thresholds

## Cause

The plan put each TIA output near 0.65 V, the Vgs it assumed for M1, and the follower output 0.5 to 0.6 V above
it. On the kit, nfet_01v8 at L = 0.15 um needs 0.755 V for 10 uA/um and 0.91 V for 50 uA/um at tt, and
pfet_01v8 needs 0.71 V of Vsg for 1 uA/um. The first TIA cut sits at 0.84 V at tt and 0.89 V at ss_cold, so
om + Vsg comes to about 1.55 V at tt and above 1.71 V at ss_cold. No follower current that the servo could
choose brings that under the supply with room for the current source above it, and the levels spread by about
0.55 V over the corners.

## Fix

Each follower gate sits below its TIA output by the drop of a sink current in a 4 kOhm res_high_po, with 10 pF
across it to carry the signal and short the sink's noise above 4 MHz. The common-mode servo sets that sink
current, so the followers keep a fixed current. The change is B1 in the design review table.

Runs: ngspice DC sweeps of single devices at tt and 27 C with |Vds| of 0.9 V, and block-level decks of the first TIA cut on the schematic. None was kept.
