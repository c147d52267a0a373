# Reading the correction current without device probes

The offset loop's sink carries the photocurrent, the replica's standing sink and a correction current that nulls
the raw mismatch between main and replica. Once the offset loop is drawn its devices are renumbered in the
extracted netlist, so the `offset` testbench cannot read the sink's drain current by name.

We read it from node voltages instead. At DC the correction current equals the difference of the currents in the
main and replica feedback networks, (v(om) - v(iin)) / R less (v(or) - v(idum)) / R. A second operating point with
a small bench current at idum (1 uA in the high range, 5 uA in the low range) gives R of the range in force, and the
loop keeps the outputs balanced while it does so.

On three samples at tt with the schematic offset loop, the figure was compared with the sink's drain current less
the photocurrent and the standing sink's drain currents, read by device probes:

| sample | range | probes (uA) | testbench (uA) |
|---|---|---|---|
| 1 | high | -1.571 | -1.539 |
| 1 | low | -9.035 | -9.252 |
| 2 | high | 1.191 | 1.042 |
| 2 | low | 6.423 | 6.277 |
| 3 | high | 0.164 | 0.129 |
| 3 | low | -0.015 | 0.681 |

The two agree within 0.7 uA, about a tenth of the low range's sigma (7.8 uA over 30 samples at tt at the 100 uA mean).
The rest is the mismatch between the two feedback networks, which the method takes as equal.
