# Buffer margins over mismatch

## Cause

The `op` testbench judges the output level and the buffer's margins on the nominal part only, and its four copies of the front end would each draw their own mismatch. The `offset` testbench now prints them over its 30 samples, with every case on one instance. After the servo's offset was removed (see the note on the servo offset), the outputs sat about 8 mV lower at ss_cold, because the old servo's systematic offset had lifted them. On the extracted blocks at ss_cold the sink margin on a low-range one read 0.0983 V on the nominal part and 0.0913 V in the worst of 30 samples, with 16 of the 60 values under the 0.1 V row, and the source margin on a zero read 0.159 V at worst. The signed-off design had read 0.109 and 0.166 V on its nominal part.

Over the 30 samples the two margins spread by 5.4 and 6.4 mV (sigma). About two thirds of that is the output level (4.5 mV sigma), which moves the sink margin up as it moves the source margin down, so only a wider window between them helps.

## Fix

- The source mirror's diode `xcsd` (and its copy `xstp`) is W = 20 um, so the followers run at 0.25 mA at ss_cold instead of 0.31 mA. Their Vsg and the sources' Vdsat both fall, which widened the window by 21 mV at ss_cold.
- `xrtc` is 47 kOhm instead of 46 kOhm, which lifts the outputs by about 8 mV and shares the window between the two margins.

| figure, ss_cold, extracted | before | after |
|---|---|---|
| `sink_margin_one_v`, nominal (`op`) | 0.0995 V | 0.1195 V |
| `cs_margin_zero_v`, nominal (`op`) | 0.1742 V | 0.1756 V |
| sink margin, worst of 30 samples | 0.0913 V | 0.1088 V |
| source margin, worst of 30 samples | 0.1588 V | 0.1627 V |
| `follower_ua` | 309 uA | 250 uA |

The held cases of `offset` agree with the transient of `op` on the nominal part. At tt, `cs_margin_zero_v` reads 0.2564 V against 0.2577 V and `sink_margin_one_v` 0.3005 V against 0.3015 V. At ss_cold the two read 0.1737 and 0.1180 V against 0.1741 and 0.1186 V, and at ss_hot 0.2087 and 0.2801 V against 0.2100 and 0.2812 V, all within 1.3 mV on the schematic. On the extracted blocks before the fix they agreed within 1.7 mV at ss_cold. The held cases lack only the little that the servo and the offset loop answer within the 50 ns of the transient.

With the lower follower current the largest step overshoot is 8.0% (ss_cold), and the supply rows read -33.1 dB, -10.7 dB and 2.78 mV at worst (ss_cold), against -33.1 dB, -10.6 dB and 2.80 mV before.

With the common-centroid core and the degenerated offset-loop sink merged, the samples draw other values, and the
whole sign-off run (`make signoff`) read the sink margin at 0.1001 V in the worst sample at ss_cold against 0.1621 V
for the source margin. Lengthening `xrtc` from 45.6 to 46.1 um (47.5 kOhm) lifted the outputs by about 8 mV at
ss_cold and shared the window again: 0.1084 V (sink) and 0.1544 V (source) in the worst samples, with the lowest
output level at 1.253 V at ss_hot (`signoff sim signoff/malor.toml offset op --corner ss_cold,ss_hot -j 2`,
extracted blocks). That change was not kept. Magic names each generated device cell by a hash of its parameters,
so the longer resistor reordered the extracted buffer, its devices drew other mismatch values, and on those draws
the clean-clone `.ci/run` read `correction_lo` at -16.1 uA (3 sigma, ff_cold) against its 15 uA row. The design
keeps 45.6 um, and both the sink margin over the samples and `correction_lo` are listed as open in
`signoff/pending`, because each holds its row on the fixed draws by less than its own sampling spread.

Runs: `signoff sim signoff/malor.toml offset --corner ss_cold -j 2` and `... op offset --corner ss_cold --samples 0` on the extracted blocks before the fix; the comparison of the two testbenches from `... offset op --samples 0 --schematic` at the five corners; after the fix, `... offset --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` and `... op ...` at the five corners on the extracted blocks.
