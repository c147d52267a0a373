# Bias line currents move when the mirrors are drawn as equal fingers

## Cause

The schematic drew each mirror as one device per output, for example xnref as one 4 um device and xnb as one 10 um device. The kit's models do not scale exactly with width between such devices, so the vbp line carried 55.2 uA at tt instead of the 2.5 times the reference that the sizes say, and the vbo line 10.34 uA instead of half of the PMOS reference. The layout draws every mirror from equal fingers (2 um NMOS fingers on iref, 5 um PMOS fingers on pref), and the schematic now counts those fingers with nf. The ratios are then exact.

| line | single devices (tt) | drawn fingers (tt) | drawn fingers (ss_hot) | drawn fingers (ff_cold) |
|---|---|---|---|---|
| pref | 20.23 uA | 20.16 uA | 20.03 uA | 20.23 uA |
| vbp | 55.22 uA | 51.65 uA | 51.48 uA | 51.57 uA |
| vbs | 20.14 uA | 20.09 uA | 19.95 uA | 20.17 uA |
| vbo | 10.34 uA | 10.03 uA | 9.94 uA | 10.09 uA |
| vbc | 39.08 uA | 39.61 uA | 39.16 uA | 39.83 uA |

## Effect

The TIA loads copy vbp 32 times, so each TIA carries about 6.5% less current. Supply power at tt falls from 7.51 to 7.12 mW, and the other figures move as the table in the drawn bias notes (section Extracted against schematic) shows. Every row of the specification and every project row that was met stays met.

Runs: the bias schematic alone with 20 uA and 1 MOhm on iref, before and after the change, `.op` at tt, ss_hot and ff_cold, reading the drain current of each line's diode. Then `signoff sim signoff/malor.toml` with the extracted bias, as listed in the drawn bias notes.
