# Model testbench and the ctl port

## Cause

When ctl became a port of the offset loop and of the front end, the model testbench still read the sink gate's operating point as `v(xhi.xafe.xofs.ctl)`. That node no longer exists, since ngspice names a port's net after the level above, and every `model` run stopped with 'RHS "v(xhi.xafe.xofs.ctl)" invalid'.

## Fix

The testbench reads the fixture's own ctl net, `v(xhi.ctl)` and `v(xlo.ctl)`. The held copy still moves the sink gate on ctl inside the offset loop, which the extracted netlist keeps by name.

Runs: `signoff sim signoff/malor.toml model --corner tt` before and after, on the schematic.
