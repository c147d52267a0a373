# TIA low range ringing under the buffer load

## Cause

The low range was first damped for a follower gate of about 50 fF on om, and a block testbench with that load showed 2% step overshoot. In the front end, om also carries the buffer's level shift. Its 10 pF MIM passes om straight to the follower gate node, so the bottom plate (about 170 fF), the level-shift sink drain and the follower gate all load om, about 280 fF in total. The low-range loop then rang at about 1 GHz, and the step testbench read 10.4% at tt and 10.0% at ff_cold in that range.

## Fix

The capacitor across R2 in the switched branch was raised from 30 fF to 80 fF in both TIAs. In the low range it adds to Cf, so it damps that range and leaves the high range almost unchanged. With the front end at tt the step testbench reads 3.7% (high range) and 2.6% (low range), and at ff_cold 5.1% and 2.8%. The low-range bandwidth of the front end is still 1.0 GHz at ss_hot.

Runs: `signoff sim signoff/malor.toml step --corner tt,ff_cold` and `ac --corner ss_hot`, on the schematic.
