# Offset samples move when an instance is added

## Cause

Adding xrcg to the buffer raised the 3-sigma offset at ss_hot from 4.6 to 5.5 mV (sigma from 1.44 to 1.70 mV) with no change in how the circuit works. We checked this by making xrcg 20 mm long and restoring the old target resistor, which puts the servo back where it was. The offset still read 5.5 mV. The kit draws its mismatch instance by instance in netlist order, so every instance added ahead of the offset loop hands its devices different draws. With 30 samples the sigma is known to only about 13%, so one run cannot tell 5 mV from 6 mV. The drawn core will change the netlist again.

## Fix

The mirror of the OTA is doubled in width (and the driver with it, to keep the ratio), because its threshold mismatch adds almost one for one to the pair's. With the same instances in the netlist, the offset at ss_hot fell from 5.5 to 4.8 mV. Over the five corners the row now reads -4.4 to 4.8 mV, the worst case of four per sample (see the offset testbench).

Runs: `signoff sim signoff/malor.toml offset --samples 30` at ss_hot for each variant and at the five corners for the final circuit, on the schematic.
