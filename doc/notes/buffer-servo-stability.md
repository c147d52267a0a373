# Buffer common-mode servo stability

## Cause

The servo senses the mid-point of two 40 kOhm resistors between the outputs and sets the level-shift sink current through a five-transistor amplifier, a PMOS stage and an NMOS mirror. Its loop holds two poles near 20 MHz that cannot be moved: the level-shift resistor with its bypass capacitor, and the mirror node loaded by both sink gates. With 4 pF of bypass and 2 pF at the amplifier output, voltage injection at the amplifier output gave a crossover of 14 MHz and 11 degrees of phase margin at tt. The common-mode response peaked by 14 dB at tt and 23 dB at ss_cold. The differential testbenches cannot show this, because the servo drives both sides alike.

## Fix

- The input pair has split tails joined by 200 kOhm of res_high_po, which lowers its transconductance about tenfold.
- The amplifier output carries 6 pF.

With the final 10 pF bypass the crossover is 0.7 to 1.8 MHz and the phase margin 65 to 82 degrees over the five corners, and the common-mode peaking is below 1.4 dB. The `step` testbench steps the limiter-side idle level by 0.5 V through 20 kOhm to each output, and the mean output recovers with 0 to 6.7% overshoot over the corners. The loop gain at 1 kHz is 26 to 34 dB, which holds the mean output within 8 mV of its target.

Runs: crossover, phase margin and peaking come from block-level injection decks of the buffer on the schematic, which were not kept; the overshoot from `signoff sim signoff/malor.toml step` at the five corners on the schematic.

The 6 pF was later raised to 10 pF, when the input pair was taken out of triode at ss_cold and the loop gained speed (see the note on the servo pair in triode).

The degeneration and the split tails were later replaced by a plain pair on one tail, because the degenerated pair's own offset moved the output level by tens of millivolts (see the note on the servo offset).
