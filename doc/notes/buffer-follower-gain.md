# Buffer follower gain

## Cause

The first followers were W = 20 um, L = 0.15 um at 0.28 mA, picked for a high Vsg at ff_hot. Their gm was 1.9 mS against a gds of 0.23 mS, and the sources and the sense resistors took another 0.1 mS, so the follower gain was 0.85. The level-shift sink (W = 60 um, L = 0.5 um) had an output resistance of 26 kOhm against the 2 kOhm in series with the gate, which cost another 7%. The buffer passed 0.79 of the TIA output below the bypass corner.

## Fix

- The followers are W = 150 um, L = 0.2 um. At that length the pfet_01v8 has a higher threshold than at 0.15 um, so the wide device still keeps Vsg high enough at ff_hot, and its gm rises to 3.4 mS with a gds near 0.08 mS.
- The sinks are 2 um long.

The gain is now 0.90 to 0.92 from 10 to 300 MHz at every corner. Below the bypass corner it falls to 0.86 at ss_cold, where the sink has the least drain voltage.

Runs: block-level ngspice decks of the buffer on the schematic, with a stand-in for the TIA outputs, at the five corners. The decks were not kept.
