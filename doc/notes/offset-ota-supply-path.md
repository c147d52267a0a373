# Offset loop OTA and the supply

## Cause

The signed-off OTA drove ctl from a PMOS common-source stage whose Miller capacitor ran to the vdd-referenced output of the first stage, so ctl followed vdd above the loop's crossover and the sink current moved with it. With the photodiode cathode and vpd on vdd, the `supply` testbench read `supply_lf_db` of -3.6 dB, `supply_hf_db` of -18.8 dB and `supply_step_mv` of 12.1 mV at tt, and -2.4 dB, -9.9 dB and 13.9 mV at ss_cold (high range worst).

The first folded cut (NMOS pair folded into PMOS sources, NMOS mirror, NMOS common-source second stage with a PMOS load, Miller capacitor between x and ctl) read -49.5 dB, -21.8 dB and 0.64 mV at tt. At ss_cold it left a bump of -32.6 dB near 4 MHz. Runs with large ideal capacitors added to copies of the cell found two paths, both through vbo, which moves with vdd by about -31 dB because of the reference's 1 MOhm and the bias mirrors:

- the folding sources' gate bias, whose common-mode current change the NMOS mirror no longer cancels above about 1 MHz (100 pF from bfold to vdd took the bump from -32.7 to -41.8 dB);
- the second-stage load current, whose change reaches ctl through 1/gm of the driver. A driver of large area (320 um2 on x) made this worse, because x then lags ctl through Rz and the driver's feedback weakens (-31.7 dB at 2 MHz at tt).

## Fix

- A 1.8 pF MIM from bfold to vdd.
- A driver of 32 um2 at 12 uA, with the load at the same current.

On the schematic the block then read `supply_lf_db` -40.2 to -33.9 dB, `supply_hf_db` -21.8 to -10.4 dB and `supply_step_mv` 0.71 to 2.74 mV over the five corners (worst of each corner).

Drawn and extracted, `supply_lf_db` fell to -30.6 dB at ss_cold, with a plateau from 6 to 10 MHz. Moving the spine of x away from bload cut the coupling between them from 22 fF to under 4 fF and gave -31.4 dB. Schematic runs with capacitors added at bfold, bload and vbo then showed vbo itself to be the lever (-37.2 against -33.9 dB at ss_cold with 3.6 pF from vbo to vss), so two 30 by 30 um MIMs now hold vbo to vss inside the block.

With both the core and the offset loop extracted, the front end reads `supply_lf_db` -36.8 to -33.2 dB, `supply_hf_db` -21.8 to -10.5 dB and `supply_step_mv` 0.79 to 2.81 mV over the five corners. The floors above 10 MHz and the step lie outside the offset loop. With ctl held by 1 uF in a copy of the schematic at ss_cold, `supply_hf_db` reads -10.39 dB at 562 MHz (-10.37 dB without it) and `supply_step_mv` 2.58 mV (2.66 mV without it), with its peak 1 ns after the step. The signed-off OTA read -9.93 dB at ss_cold in the same band.

Runs: `signoff sim signoff/malor.toml supply --corner ...` at the five corners on the schematic and as extracted, and on copies of the cell with the added capacitors, which were not kept.
