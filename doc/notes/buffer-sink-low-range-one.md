# Level-shift sink on a low-range one

## Cause

A one in the low range (photocurrent from the 100 uA mean to 200 uA) lowers om, and the follower gate follows it through the bypass capacitor before the servo can answer. At ss_cold the sink `xskn` (W = 120 um, L = 2 um, Vdsat 0.108 V) kept 0.134 V of Vds over Vdsat at the mean and 0.042 V on the one. The gate node sat at only 0.24 V because the follower (W = 150 um) needed 1.08 V of Vsg.

## Fix

- The followers are W = 300 um, which lifts the gate node by about 0.04 V at the same output level.
- The sinks are W = 360 um, L = 3 um, for a Vdsat of 0.08 V at ss_cold. The longer device also matches better (see the note on the buffer's raw offset).

On the one at ss_cold the sink now keeps 0.106 V over Vdsat, 0.204 V at the mean. The first try with W = 480 um, L = 4 um sinks and the W = 150 um followers reached only 0.074 V.

The larger devices add capacitance on the follower gates, which the bypass capacitor puts on om. The main-loop step overshoots by 9.9% at ss_cold (6.0% before) on the extracted core, against the row's 15%, and `pm_main_lo` reads 54.2 degrees (56.5 before).

`op` prints the case as `sink_margin_one_v`, held by the project's row `sink_margin` at 0.1 V or more. With the buffer drawn and extracted it reads 0.108 V at ss_cold and at least 0.26 V at the other corners, so the row is met with little margin at ss_cold.

Runs: a scratch copy of the `op` deck with the low-range one applied at 150 ns, on the schematic at ss_cold; `signoff sim signoff/malor.toml step margins` at the five corners on the extracted core, and `signoff sim signoff/malor.toml op` at the five corners with the buffer extracted.
