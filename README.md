# MALOR

MALOR is a pseudo-differential transimpedance front end for a 500 Mb/s optical receiver on SKY130. It takes
photodiode current and drives a differential voltage into a limiting amplifier, with two transimpedance ranges
selected by a pin and an offset-cancellation loop, so the slicer needs no trim. A main TIA takes the photodiode
and an identical replica TIA on a dummy input sets the reference. Each TIA's input device is eight separate
finger instances whose sources return to ground through a modelled source bus and return inductance, and every
inter-finger loop is checked by Middlebrook's double injection and by a picosecond kick.

This is the first transistor cut. Every block is a hand-written SPICE subcircuit with estimated wire loads, and
nothing is drawn yet.

```
 iin ─┬─► main TIA (M1: 8 fingers, cascode, PMOS load, Rf ‖ Cf ‖ (R2 + switch)) ─ om ─► level shift ─► PMOS SF ─ outn ─┬─► limiter
 PD   │                                                                                                                  │
150 fF└─◄ sink ◄─ ctl ◄─ two-stage Miller OTA (integrating MIM) ◄────────── outp − outn ─────────────────────────────────┤
 idum ┬─◄ standing sink (5 uA, 20 uA in the low range)                                                                   │
150 fF└─► replica TIA (identical, same range) ──────────────────── or ─► level shift ─► PMOS SF ─ outp ─┴─► limiter
 rng  ─► range switches, standing sink            common-mode servo ─► both level-shift sinks (target tracks threshold)
 iref ─► bias mirrors ─► every block              sm1..sm8, sr1..sr8 (finger sources) ─► ground return (testbench)
```

A rise of photocurrent lowers om, so the main follower drives outn and v(outp, outn) rises with the photocurrent.
The range pin is low for the high range and high for the low range.

## Results

All figures below come from the schematic (estimated wire loads, no layout) in the CI run of
`signoff run signoff/malor.toml`. The limits are the specification's. The worst corner is over tt, ss_hot,
ss_cold, ff_hot and ff_cold.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| High-range transimpedance | at least 66 dBohm | 69.3 | 67.8 (ff_cold) | met |
| High-range bandwidth | at least 200 MHz | 874 | 678 (ss_hot) | met |
| Low-range transimpedance | at least 54 dBohm | 58.0 | 56.4 (ff_cold) | met |
| Low-range bandwidth | at least 300 MHz | 1244 | 997 (ss_hot) | met |
| High-pass corner, high / low range | at most 200 kHz | 98.6 / 67.9 | 140 (ff_cold) / 109 (ss_cold) | met |
| Eye opening, high / low range, PRBS7 at 500 Mb/s | at least 60% | 99.7 / 99.7 | 98.6 / 97.8 (ss_cold) | met |
| Output offset, 3 sigma of 30 samples | within 6 mV | -3.9 to 4.4 | -4.2 to 4.7 (ss_hot) | met |
| Inter-finger loop gain at zero phase | at most 0.5 | 2.0e-5 | 5.1e-5 (ff_cold) | met |
| Kick decay, every finger | at most 1 | 3.9e-5 | 4.6e-5 (ss_hot) | met |
| Main-loop step overshoot, and common-mode step | at most 15% | 3.7 | 6.7 (ss_cold) | met |
| Offset-loop undershoot | at most 15% | 0 | 0 | met |
| Input-referred noise, high range, 1 to 300 MHz | at most 150 nA rms | 87 | 98 (ff_hot) | met |
| Supply power | at most 15 mW at tt | 7.5 | | met |
| Output common mode | at least 1.2 V | 1.33 | 1.26 (ss_hot) | met |
| Model against transistors, high-range bandwidth | within 10% | | | not measured: no model yet |
| Stretch: high-range transimpedance | at least 70 dBohm | 69.3 | 67.8 (ff_cold) | missed, gates nothing |

The project adds rows of its own for cases found in the design reviews: the sign of the transimpedance, the
follower current-source headroom with the low-range zero level applied (0.160 V at ss_cold against 0.15 V),
the follower current, the Q of the ground return (30.1 to 30.6 at 1, 10 and 40 GHz) and the settling after
power-up (at most 11.5 us against 25 us). Figures without a limit, such as the offset-loop time constants (1.1
to 3.1 us) and the recovery after a range change (up to 12.7 us from high to low range at ss_hot, to within 1 mV),
are printed by the testbenches into each run's folder under `build/signoff/malor/spec/`.

![Transimpedance and eyes at tt](doc/malor_tt.png)

The plot comes from `signoff sim signoff/malor.toml ac eye --corner tt` on the schematic, drawn by
`python3 -m malor.plots`.

## Commands

The main job, every sign-off configuration followed by the open items:

    make signoff

The tests of the measurement code, the generated testbench parts and the resistor noise check:

    make test

`.ci/run` installs what both need and runs them in a clean clone with an empty HOME.

While designing, one testbench at one corner: `make sim BENCH=eye CORNER=tt`. Before the corners count as
closed, `make crossings` runs the short testbenches at the crossings of the ranges (ss at -40 C and 1.89 V, ff at
85 C and 1.71 V, typical transistors with high and with low passives) and records them in
`doc/runs/crossings.txt`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the testbenches at every corner and mismatch sample and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every simulation |
| sky130A under `$PDK_ROOT` | nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 |
| Python 3 with numpy and scipy, pytest; matplotlib for the plot only | Measurement code and its tests |

## Files

| Folder | Contents |
|---|---|
| `cells/` | `malor_tia_pair`, `malor_buffer`, `malor_offset_loop`, `malor_bias` and the parent `malor_afe` |
| `benches/`, `benches/lib/` | Testbenches and their parts: photodiode, PRBS7 source, limiter input, source bus with single or split return, the fixture that wires them |
| `malor/` | Measurement code run after the testbenches, and the PRBS7 generator |
| `tests/` | Tests of the measurement code; `tests/cases/` holds their inputs, `tests/faults/` the planted fault |
| `signoff/` | The sign-off configuration, the copy of the locked limits and `pending` |
| `crossings/` | The configuration for the crossing runs |
| `doc/` | Design review table, design notes, the crossing record and plots |

## Open items

`signoff/pending` lists every figure not yet met and every part not yet built: the Verilog-A model and its row,
the drawn core and its layout fault, the circuit fault that must move a model figure, the datasheet and the
stretch row. Attempts at missed limits are recorded in `doc/attempts/`.
