# Common-mode servo offset

## Cause

The servo's input pair had split tails joined by 160 kOhm of res_high_po, which set its transconductance and so the loop crossover. With 10 uA in each tail, a current mismatch of a fraction e between the tails or the loads moved the pair's balance by e times 10 uA times the degeneration, about 16 mV for 1%. The servo then held the sensed mean off its target by that much, and the outputs by 1.25 times as much through the sense and target dividers. The same degeneration left a systematic offset of 5 to 7 mV, because the pair's drains were not balanced.

## Fix

- The pair (`xsa`, `xsb`, W = 4 um, L = 8 um) sits on one tail `xst` of 0.9 uA, a twentieth of the diode `xstd`, with no resistor. It runs in weak inversion, where a current mismatch e costs only about e times n Ut of offset.
- Its gm into the 10 pF at db sets the crossover, 0.27 to 0.85 MHz over the corners.
- The mirror loads are W = 8 um, L = 4 um, and the pair and the loads are drawn ABBA.
- The sink driver `xps` is twice as wide (W = 160 um), which holds db, and with it the drain of xsb, up at ss_cold.

The table gives the servo's own offset, v(cm) less v(ref), and the output level of the buffer alone, each over 30 samples.

| figure | corner | before | after |
|---|---|---|---|
| servo offset, sigma | tt | 33.0 mV | 1.49 mV |
| | ss_hot | 31.4 mV | 1.49 mV |
| | ss_cold | 39.2 mV | 1.53 mV |
| servo offset, extreme samples | ss_hot | -68.9 and +59.7 mV | -2.97 and +3.01 mV |
| servo offset, nominal | tt | +5.0 mV | -0.35 mV |
| output level, sigma | ss_hot | 38.7 mV | 5.5 mV |
| output level, lowest sample | ss_hot | 1.170 V | 1.251 V |
| loop gain at 1 kHz | tt | 55 | 598 |

Most of the remaining 5.5 mV of output spread comes from the target and sense resistors (w = 0.35 um) and the small target diode `xptr`. In the same testbench, resistors twice as wide took it to 4.3 mV, which the resistor columns of the drawing could not hold without a new floorplan.

In the front end on the extracted blocks, `pm_servo_hi` reads 60.0 degrees at ss_cold (67.9 before) and at least 71.3 degrees elsewhere, and the common-mode step overshoots by at most 8.0%. The amplifier's small tail slowed the start-up, which half of its capacitor returned to vss then restored (see the note on the servo start-up).

Runs: the buffer-alone figures come from a scratch copy of the `buffer_dc` testbench with the loop broken at the gate of xsb and 30 seeds at each corner, on the schematic, which was not kept. The front-end figures come from `signoff sim signoff/malor.toml op margins step startup supply --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` on the extracted blocks.
