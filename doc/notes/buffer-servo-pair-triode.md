# Buffer servo input pair in triode at ss_cold

## Cause

The servo pair's gates sat at the output level, near 1.3 V, while its drains sat one load Vsg below vdd. At ss_cold the PMOS loads need about 1.12 V at 1.71 V, so the drains were near 0.59 V. xsb had Vds of 0.185 V against Vdsat of 0.206 V and was in triode, which cut the servo's gain and left the mean output off its target. Wider loads or a wider pair do not help. A wider pair lowers its Vgs, so its source rises with it and the margin stays the same.

## Fix

- xrcg (82 kOhm) from the sense node to vss divides the sensed mean to 0.8 of the output level.
- xrtc is cut from 172 to 46 kOhm, so the target is divided by about the same factor. The pair's gates then sit about 0.27 V lower.
- xrtc is about 1 kOhm longer than the exact factor needs. The current in the PMOS diode falls with the lower target node, and without the extra length the outputs sat 14 to 23 mV lower than before. At ff, 85 C and 1.71 V they read 1.213 V, against 1.225 V before.

With the pair out of triode the servo has its full gain, and the common-mode step overshot by 15.1% at ss_cold and 13.2% at ss_hot. Doubling the degeneration resistor only brought that to 10%. The capacitor at the amplifier output is therefore raised from 6 pF to 10 pF (70 um by 70 um).

`op` prints the pair's Vds less Vdsat for both devices in both ranges as `servo_pair_margin_v`, held by the project's row at 0.1 V or more. It reads 0.208 V at ss_cold and at least 0.34 V at the other corners. The common-mode step overshoots by at most 5.1%.

Runs: `signoff sim signoff/malor.toml op step` at the five corners and `signoff sim crossings/malor.toml op --corner ff_hot --at vdd=1.71`, on the schematic. The Vds and Vdsat before the fix come from a copy of the `op` deck that printed the device values, which was not kept.
