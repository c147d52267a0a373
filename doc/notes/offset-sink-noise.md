# Offset loop noise at the main input

## Cause

The noise budget counted about 20 nA rms (1 to 300 MHz, input-referred) for the sink, taken as 4kT gm. The kit's nfet_01v8 does not follow that. At 15 uA with W = 3 um and L = 1 um (gm = 141 uS) its drain noise has a white floor of 2.26 pA/rtHz at tt, against 1.53 pA/rtHz for 4kT gm, and flicker noise above the floor up to about 10 MHz. Larger areas at the same W/L change the total by less than 2%.

The first cut also drove the sink gate straight from the OTA output. Above the loop bandwidth the integrating capacitor closes the second stage on itself, so ctl sees about 1/gm (30 kOhm) and the second stage's noise current reaches the sink gate.

## Fix

- A 2 pF MIM from ctl to vss filters the second stage above about 3 MHz. In the `noise` testbench at tt, removing it raises noise_hi from 87 to 94 nA, so it is worth about 35 nA in quadrature.
- The sink keeps the smallest W/L that still reaches 170 uA at ss_hot with ctl 0.28 V below the supply. Its gm, and its noise, cannot go lower without losing that range.

The loop's share of noise_hi at tt, found by replacing the devices with noiseless equivalents in a copy of the `noise` testbench, is:

| source | nA rms |
|---|---|
| main sink | 41 |
| standing sink at the replica input | 23 |
| whole loop | 47 |
| noise_hi, whole front end | 87 |

The row allows 150 nA.

Runs: the device noise comes from a block-level `.noise` deck of the sink, and the table from copies of the `noise` testbench at tt with devices made noiseless; neither was kept. Both are on the schematic.
