# Servo tail sources in triode

## Cause

The servo's split tails `xsta` and `xstb` (W = 2 um, L = 1 um) copied the vbs diode at 5 uA/um, which gave them a Vdsat of 0.208 V at ss_hot. The pair (W = 2 um, L = 2 um) needed a large Vgs at 10 uA, so the tails were left 0.152 V of Vds there and -0.055 V of margin on the schematic, and only 0.021 V at ss_cold. Their output resistance (about 43 kOhm at ss_hot) shunted the 200 kOhm degeneration, so the servo's gain and crossover followed the corner.

## Fix

- The tails take their gate from their own diode `xstd` (W = 32 um, L = 2 um), fed with 20 uA by `xstp`, a copy of the source mirror's diode. At a quarter of the vbs density the tails (W = 16 um, L = 2 um) have a Vdsat of 0.08 to 0.12 V.
- The pair is W = 8 um, so its source sits higher and the tails get about 0.1 V more Vds.
- With the tails out of triode the degeneration is no longer shunted, and the crossover fell to 0.40 to 0.90 MHz. The resistor is cut from 200 to 160 kOhm.
- `xnd` is 2.5 times smaller than a sink (it was 5 times), so the larger sink gates keep their pole well above the crossover.

| figure | before | after |
|---|---|---|
| tail Vds less Vdsat, worst (ss_hot) | -0.055 V | 0.149 V |
| tail Vds less Vdsat, ff_hot at 1.71 V | -0.049 V | 0.152 V |
| `servo_pair_margin`, worst (ss_cold) | 0.208 V | 0.153 V |
| `pm_servo_hi`, worst (ss_cold) | 64.1 deg | 67.3 deg |
| servo crossover over the corners | 1.1 MHz at tt and ss_hot | 0.46 to 1.16 MHz |

The `op` testbench now reads the tails with the pair under `servo_pair_margin`. With the buffer drawn and extracted it reads 0.142 V at ss_hot and at least 0.159 V at the other corners, and `pm_servo_hi` reads 67.7 degrees at ss_cold.

Runs: the tail margins in the table come from a scratch copy of the `op` deck that printed Vds and Vdsat of the buffer's NMOS devices, on the schematic, at the five corners and at ff_hot with 1.71 V; the rest from `signoff sim signoff/malor.toml op --schematic` and `margins` at the five corners.

The degeneration and the split tails were later replaced by a plain pair on one tail, because the degenerated pair's own offset moved the output level by tens of millivolts (see the note on the servo offset).
