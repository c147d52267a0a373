# Pole fit on a shoulder of |Z|

## Cause

On the variant with 0.5 nH of gate feed and 11.4 fF per source, the input driving point in the high range has a shallow maximum of |Z| at 20.6 GHz between the 18.9 GHz finger resonance and the 33 GHz mode. |Z| rises there by 2% over the lower flank. An order (3, 2) fit over a narrow window round that point fits its few percent of curvature with a pole pair of Q -3, far from any real resonance, and the circuit would have read unstable.

## Fix

- A maximum of |Z| counts as a resonance only where it stands at least 1.1 times above the higher of its two flanking minima. At the source of main finger 1 and at the main input (high range, tt), every resonance of the design and of the two planted variants stands 2.5 times or more above its flanks, and the shoulder stands 1.02 times.
- In the tests, a pair fitted at a shoulder beside a resonance lands on that resonance. Such a pair is kept, since it is a fit of the same pair.
- A fit that misses its samples by more than 10% rms fails the run rather than being dropped.

Runs: driving-point sweeps of the sources of main fingers 1 and 4 and of both TIA inputs at tt to 100 GHz on the schematic, with and without the planted variants, in a scratch deck that was not kept. They used the earlier return ladder, fitted over 1 to 40 GHz.
