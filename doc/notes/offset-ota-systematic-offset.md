# Systematic offset of the folded OTA

## Cause

In the first folded cut the second-stage driver ran in weak inversion (W = 20 um, L = 1 um) and the NMOS mirror in strong inversion (W = 2 um, L = 20 um). At balance x sat at the driver's Vgs, about 0.52 V, and m at the mirror diode's, 0.93 V at ss_hot. The mirror's output then carried 12 nA less than its diode, and the loop balanced with 1.27 mV of output offset in the high range with no mismatch at all (`before_hi` of the `supply` testbench at ss_hot, against 0.27 mV at tt). The diode's 0.93 V also left the m-side cascode only 0.08 V over Vdsat.

## Fix

- The mirror runs at W/L = 0.2 a side, so m falls to about 0.71 to 0.81 V.
- The driver runs at the mirror's current density (four fingers of W = 2 um, L = 4 um at 12 uA), so x sits within 60 mV of m.

The offset with no mismatch is now -0.07 to +0.03 mV over the five corners, and the cascodes keep 0.23 V over Vdsat at ss_hot.

Runs: operating points from a probe deck of the fixture at tt, ss_hot, ss_cold and ff_hot, which was not kept; `before_hi` and `before_lo` from `signoff sim signoff/malor.toml supply` at the five corners on the schematic.
