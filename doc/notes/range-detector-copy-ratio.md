# Range detector's copy against the sink

## Cause

The first cut of the detector scaled every device of the sink by exactly a fifth: a 1 / 1 um copy, a res_high_po of
15 um against the sink's 3 um, and a 0.6 um bypass switch, with an 8 / 2 um PMOS mirror and the down reference at
0.8 um. At tt on the schematic it tripped at 42.1 uA for `up` and 25.1 uA for `down`, against 45 and 20 uA.

Probes at 45 uA in the high range and 20 uA in the low range read the sink at 4.74 and 5.80 times the copy, and
three things set that:

- The resistor's end resistance does not scale with its length, so the copy's 15 um gave less than five times the
  sink's resistance and the copy read high in the high range.
- The PMOS mirror's diode needed 1.3 V of Vsg at 10 uA, which left the copy's drain at 0.50 V against the sink's
  0.82 V on `iin`.
- In the low range `ctl` sits near 0.85 V and both devices run close to weak inversion, where the 1 um copy's
  threshold differs from that of the 5 um sink. The copy read 14% low.

## Fix

- The mirror is 20 / 1 um, which lifts the copy's drain to 0.68 V at tt. It was later made 40 / 4 um for
  matching (`range-detector-mirror-mismatch.md`), which leaves the drain at 0.60 V.
- The copy is 1.19 um wide, to meet the sink's current density in the low range, and its resistor 20 um long, to
  bring the high range back to a fifth.
- The down reference is 0.93 um wide. It acts in the low range alone, where the remaining error at tt is 5%.

With these sizes and the 20 / 1 um mirror the sink reads, at the same two points on the schematic:

| Corner | High range, sink over copy | Low range, sink over copy | Standing sink (uA) |
|---|---|---|---|
| tt | 5.05 | 4.76 | 4.63 |
| ss_hot | 5.15 | 4.96 | 4.52 |
| ss_cold | 5.29 | 5.39 | 4.23 |
| ff_hot | 4.85 | 4.37 | 5.12 |
| ff_cold | 4.95 | 4.59 | 4.80 |

In the low range the ratio moves against the standing sink, and the references are mirrored from the same `vbo`,
so most of that spread cancels in the trip point. At tt on the schematic the trip points moved from 42.1 / 25.1 uA
(up / down) to 45.15 / 19.65 uA, and with the other blocks extracted they read 44.75 to 45.35 uA and 18.55 to
21.85 uA over the five corners with that mirror.

Runs: `signoff sim signoff/malor.toml detect --corner tt --schematic` before and after, and a probe deck of the
front end through the fixture at the two points, run with `signoff sim --schematic` at the five corners and not
kept.
