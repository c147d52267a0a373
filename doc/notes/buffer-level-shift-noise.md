# Buffer level-shift noise

## Cause

Each follower gate sits below its TIA output by the drop of a sink current in a series res_high_po, because om + Vsg does not fit under the supply at ss_cold. The first cut used 2 kOhm with 2 pF across it and a sink of W = 60 um, L = 0.5 um. Against a stand-in for the TIA outputs (a diode-connected nfet_01v8 at 20 uA/um behind 150 Ohm), `.noise` gave 186 uV rms at v(outp, outn) from 1 to 300 MHz for the buffer alone, about 69 nA at the input. The sinks made 120 uV each, and a third of that was flicker noise.

The sink's noise current flows through the resistor, and above the corner of the resistor and its bypass capacitor it is shorted. The integrated voltage at the gate then goes roughly as shift / C for a given gm/I of the sink, and not with the resistor value. A smaller resistor with more current does not help.

## Fix

- The bypass is 10 pF (a 70 um MIM per side), with its bottom plate on the gate node so that om does not carry the plate's substrate capacitance directly.
- The resistor is 4 kOhm, which halves the current drawn from om (73 to 148 uA over the corners) for the same noise.
- The sink is W = 120 um, L = 2 um, which cuts its flicker noise and raises its output resistance.

With the stand-in the buffer now gives 110 to 125 uV over the five corners. In the `noise` testbench at tt the buffer's devices make about 120 uV of the 252 uV at the output, roughly 40 nA of the 87 nA noise_hi. The row allows 150 nA.

Runs: the stand-in figures come from block-level `.noise` decks of the buffer on the schematic, which were not kept; the front-end figures from `signoff sim signoff/malor.toml noise --corner tt` on the schematic.
