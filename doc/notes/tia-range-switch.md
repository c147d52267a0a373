# TIA range switch at ss_cold

## Cause

The low-range branch is R2 in series with an nfet_01v8 switch, placed across Rf. With no DC current in the feedback network, both ends of the switch sit at the gate-source voltage of the input device (0.89 V at ss_cold), while its gate sees only the 1.71 V supply. With the body at vss, the source-body bias of about 0.9 V raises the threshold by roughly 0.18 V. At ss_cold that leaves the switch barely on. We measured 16.7 kOhm for a 16 um switch at ss_cold, against 300 Ohm at tt. The low range would then have about three times its transimpedance at ss_cold, and the 200 uA pp eye would swing far beyond the headroom of the cascode.

## Fix

- The switch is drawn in an isolated p-well (deep n-well), and its body is tied to the R2 side of the switch. This removes the body effect. The same 16 um switch then measures 0.9 kOhm at ss_cold.
- The switch is widened to 24 um and placed on the input side, where the swing is smallest, so its gate drive stays constant with the signal.
- The p-well to deep n-well junction is carried as an estimated 15 fF on the R2 side, away from the input.

The on-resistance of the final switch, taken from the operating point in the low range, is:

| corner | Ron (Ohm) |
|---|---|
| tt | 91 |
| ss_hot | 169 |
| ss_cold | 363 |
| ff_hot | 64 |
| ff_cold | 37 |

R2 is sized so that the low range is about 0.87 kOhm at tt. At ss_cold the switch adds about a quarter to the branch, and the low range reads 1.09 kOhm there. The extra gain is harmless at the slow corners, and the switch is lowest at the fast corners, where the 54 dBOhm row is hardest to meet.

Runs: operating points of block-level decks of the TIA pair in the low range at the five corners, on the schematic. The decks were not kept.
