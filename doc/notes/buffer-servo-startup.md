# Servo start-up

## Cause

With the degeneration gone, the servo amplifier runs on a tail of 0.9 uA (0.72 uA at ss_cold), and its 10 pF at db returned to vdd. At power-up db rose with the supply, which left `xps` and the level-shift sinks off and both outputs near the rail. The tail then had to slew db down by about one Vsg of xps before the outputs came in. At ss_cold the mean output sat at 1.707 V for 17 us, and `startup` read 22.5 us against the row's 25 us (at most 16.5 us at the other corners, 15.6 us for the signed-off design).

## Fix

Three of the six units of the servo capacitor (`xcc4` to `xcc6`) return to vss. The loop sees the same 10 pF, but db now powers up near mid-supply, within about 0.1 to 0.25 V of where it settles.

| figure, extracted | corner | before | after |
|---|---|---|---|
| `startup` | ss_cold | 22.5 us | 10.3 us |
| | worst | 22.5 us (ss_cold) | 15.3 us (ss_hot) |
| `supply_lf` | ss_cold | -33.1 dB | -32.4 dB |
| `supply_hf` | ss_cold | -10.68 dB | -10.75 dB |
| `supply_step` | ss_cold | 2.78 mV | 2.77 mV |
| `pm_servo_hi` | ss_cold | 60.0 deg | 60.0 deg |

The capacitor on vss lets half of a supply step reach the gate of xps, which the servo removes within its loop bandwidth. It costs 0.7 dB of `supply_lf` at ss_cold, where the row has 2.4 dB left.

Runs: `signoff sim signoff/malor.toml op margins step startup supply --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` on the extracted blocks before and after; the first try on the schematic at the five corners.
