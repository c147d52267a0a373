# MALOR

MALOR is a pseudo-differential transimpedance front end for a 500 Mb/s optical receiver on SKY130. It takes
photodiode current and drives a differential voltage into a limiting amplifier, with two transimpedance ranges
and an offset-cancellation loop, so the slicer needs no trim. A main TIA takes the photodiode and an identical
replica TIA on a dummy input sets the reference. Each TIA's input device is eight separate finger instances whose
sources return to ground through a modelled source bus and return inductance, and every inter-finger loop is
checked by Middlebrook's double injection and by a picosecond kick. The high range serves a mean photocurrent from
dark to 65 uA and the low range from 15 to 250 uA.

The range is set by a pin, or, with `auto` high, by a small controller in SystemVerilog that reads two flags of a
range detector: the detector copies the offset loop's sink current, subtracts the standing sink and compares the
rest with two references, so the range moves to the low range above I_up (about 50 uA of mean photocurrent) and
back below I_down (about 31 uA). The controller synchronises and debounces the flags and ignores them for a
hold-off after every change while the offset loop settles. It goes through the kit's stock OpenROAD flow, and the
whole front end runs with it co-simulated at every corner.

The TIA pair, the buffer, the offset loop and the bias are drawn in Magic from the kit's device generators, pass
DRC and LVS in configurations of their own, and are simulated from their extracted netlists (capacitance only).
The range detector is simulated from its schematic, and the parent's block-to-block wiring is estimated. A
Verilog-A model, fitted to the transistors at every corner, carries the runs that are too long for them.

The datasheet, with every row at every corner, the pins, the operating conditions and the main curves, is
`doc/datasheet.md`.

```
 vpd ─── photodiode cathode (user's bias), and the return of the replica's dummy photodiode
 iin ─┬─► main TIA (M1: 8 fingers, cascode, PMOS load, Rf ‖ Cf ‖ (R2 + switch)) ─ om ─► level shift ─► PMOS SF ─ outn ─┬─► limiter
 PD   │                                                                                                                  │
150 fF└─◄ sink ◄─ ctl ◄─ folded two-stage Miller OTA, vss-referenced output ◄─ outp − outn ─────────────────────────────┤
            └─► range detector: sink copy less standing sink against I_up, I_down ─► up, down                          │
 idum ┬─◄ standing sink (5 uA, 20 uA in the low range)                                    │                               │
150 fF└─► replica TIA (identical, same range) ──────────────────── or ─► level shift ─► PMOS SF ─ outp ─┴─► limiter
 rng  ◄─ range controller (rtl/, clk, rst_n): synchroniser, debounce, hold-off ◄─ up, down; auto, rng_pin
 iref ─► bias mirrors ─► every block              common-mode servo ─► both level-shift sinks (target tracks threshold)
                                                  sm1..sm8, sr1..sr8 (finger sources) ─► ground return (testbench)
```

A rise of photocurrent lowers om, so the main follower drives outn and v(outp, outn) rises with the photocurrent.
The range pin is low for the high range and high for the low range.

## Results

The figures below come from the run of `.ci/run` on a clean clone on 2026-12-24 at 07:22 UTC with only the system's
python3 on PATH and an empty HOME (its `make signoff` runs `signoff run` on each of the five configurations in `signoff/`).
The four drawn blocks are simulated from their extracted layout (capacitance only) and the range detector from its
schematic, with the parent's block-to-block wiring estimated, and the `model_*` rows come from the Verilog-A model
fitted at each corner. Every configuration ended in
SIGNOFF PASS. The limits are the specification's. The worst corner is over tt, ss_hot, ss_cold, ff_hot and ff_cold.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| High-range transimpedance | at least 66 dBohm | 73.7 | 72.1 (ff_cold) | met |
| High-range bandwidth | at least 200 MHz | 519 | 413 (ss_hot) | met |
| Low-range transimpedance | at least 54 dBohm | 57.8 | 56.2 (ff_cold) | met |
| Low-range bandwidth | at least 300 MHz | 1000 | 828 (ss_hot) | met |
| High-pass corner, high range, dark to 65 uA | at most 200 kHz | 42 to 96 | 138 (ff_cold, 65 uA) | met |
| High-pass corner, low range, 15 to 250 uA | at most 200 kHz | 46 to 93 | 148 (ss_cold, 250 uA) | met |
| Eye opening, high / low range, PRBS7 at 500 Mb/s | at least 60% | 99.0 / 98.8 | 98.2 / 97.9 (ff_hot) | met |
| Output offset, 3 sigma of 30 samples, worst of six cases | within 6 mV | -4.6 to 4.7 | -4.8 to 4.8 (ss_hot) | met |
| Inter-finger loop gain at zero phase, high range | at most 0.5 | 1.8e-3 | 1.8e-3 (tt) | met |
| Kick decay, every finger, high range | at most 1 | 4.7e-7 | 7.0e-6 (ff_cold) | met |
| Main-loop step overshoot, and common-mode step | at most 15% | 6.7 | 8.8 (ss_cold) | met |
| Offset-loop undershoot | at most 15% | 0 | 0 | met |
| Input-referred noise, high range, 1 to 300 MHz | at most 150 nA rms | 65.6 | 73.6 (ff_hot) | met |
| Supply power | at most 15 mW at tt | 7.1 | | met |
| Output common mode | at least 1.2 V | 1.33 | 1.26 (ss_hot) | met |
| Model against transistors, high-range bandwidth | within 10% | -2.7 | -3.0 (ff_cold) | met |
| Stretch: high-range transimpedance | at least 70 dBohm | 73.7 | 72.1 (ff_cold) | met, gates nothing |

The project adds rows of its own for cases found in the design reviews. Each is met at every corner it names:
the controller's rows at tt alone, because its Icarus testbenches and its flow are the same at every corner. The rows
marked "30 samples" hold on every one of the `offset` testbench's 30 fixed-seed mismatch samples, each sample one
part, with the low range's one and zero levels taken as DC cases with the offset loop and the servo held.

| Row | Bound | tt | Worst corner |
|---|---|---|---|
| `tz_polarity`, sign of the transimpedance | at least 0.5 | 1 | 1 |
| `eye_hi_zero`, `eye_lo_zero`, eye opening about the limiter's 0 V threshold | at least 60% | 98.1 / 97.4 | 97.5 (ff_hot) / 97.0 (ff_cold) |
| `source_headroom`, follower source margin on a low-range zero | at least 0.15 V | 0.259 | 0.175 (ss_cold) |
| `source_headroom_samples`, the same, 30 samples | at least 0.15 V | 0.244 | 0.162 (ss_cold) |
| `sink_margin`, level-shift sinks' margin on a low-range one | at least 0.1 V | 0.303 | 0.119 (ss_cold) |
| `sink_margin_samples`, the same, 30 samples | at least 0.1 V | 0.282 | 0.1001 (ss_cold) |
| `out_cm_samples`, each output, both ranges, lit and dark, 30 samples | at least 1.2 V | 1.324 | 1.251 (ss_hot) |
| `follower_current` | at least 150 uA | 272 | 250 (ss_cold) |
| `servo_pair_margin`, servo pair and tail, Vds above Vdsat | at least 0.1 V | 0.274 | 0.159 (ss_cold) |
| `servo_pair_margin_samples`, the same, 30 samples | at least 0.1 V | 0.260 | 0.152 (ss_cold) |
| `correction_lo`, low range's correction current, 3 sigma of 30 samples | within 15 uA | -11.9 to 9.6 | -14.3 (ff_cold) |
| `supply_lf`, vdd to v(outp, outn), 10 kHz to 10 MHz, cathode and vpd on vdd | at most -30 dB | -38.8 | -36.2 (ss_hot) |
| `supply_hf`, the same from 10 MHz to 1 GHz | at most -10 dB | -28.6 | -12.1 (ss_cold) |
| `supply_step`, excursion after a 20 mV, 1 ns supply step | at most 3 mV | 0.46 | 2.39 (ss_cold) |
| `return_q`, ground return at 1, 10, 40 and 100 GHz | 20 to 45 | 29.3 to 31.5 | 29.3 to 31.5 |
| `node_q`, least damped driving-point pole pair, high range | at most 5 | 1.50 | 1.65 (ss_hot) |
| `finger_loops_lo`, `node_q_lo`, the same two in the low range | at most 0.5 / 5 | 1.8e-3 / 1.48 | 1.8e-3 (tt) / 1.64 (ss_hot) |
| `finger_loops_split`, `node_q_split`, the same two on the split return | at most 0.5 / 5 | 1.8e-3 / 1.50 | 1.8e-3 (tt) / 1.65 (ss_hot) |
| `kick_lo`, kick decay in the low range | at most 1 | 1.1e-6 | 3.7e-6 (ff_cold) |
| `kick_swing`, `kick_swing_lo`, kicked source in its first 20 ps | at most 5 mV | 3.5 | 3.7 (ff_hot) |
| `kick_over_tol`, `kick_over_tol_lo`, early kick peak over the solver's tolerance | at least 20 | 439 / 396 | 66 (ff_cold) / 156 (ff_cold) |
| `startup`, settling after power-up | at most 25 us | 10.4 | 13.9 (ss_hot) |
| `pm_main_hi`, `pm_main_lo`, main TIA phase margin | at least 45 degrees | 60.3 / 53.7 | 59.3 (ff_cold) / 52.7 (ss_cold) |
| `pm_replica_hi`, `pm_replica_lo`, replica TIA phase margin | at least 45 degrees | 60.6 / 53.5 | 60.0 (ff_cold) / 51.8 (ss_cold) |
| `pm_offset_hi`, `pm_offset_lo`, offset-loop phase margin | at least 45 degrees | 88.3 / 88.0 | 87.8 / 87.7 (ff_hot) |
| `pm_servo_hi`, `pm_servo_lo`, common-mode servo phase margin | at least 45 degrees | 71.3 / 71.5 | 60.0 / 60.0 (ss_cold) |
| `model_tz_hi`, `model_tz_lo`, model transimpedance | at least 66 / 54 dBohm | 73.6 / 57.7 | 72.0 / 56.1 (ff_cold) |
| `model_bw_hi`, `model_bw_lo`, model bandwidth | at least 200 / 300 MHz | 505 / 955 | 405 / 794 (ss_hot) |
| `model_hp_hi`, `model_hp_lo`, model high-pass corner | at most 200 kHz | 67 / 72 | 94 (ff_cold) / 115 (ss_cold) |
| `model_noise_hi`, model input noise, 1 to 300 MHz | at most 150 nA rms | 65.3 | 73.4 (ff_hot) |
| `model_eye_hi`, `model_eye_lo`, model's eye less the transistors', PRBS7, one period | within 1 point | -0.52 / -0.87 | -0.99 (ss_hot) / -0.89 (ff_cold) |
| `detect_up`, `detect_down`, range detector's trip points in mean photocurrent | 48 to 56 / 29.6 to 36 uA | 49.9 / 31.8 | 51.1 (ss_cold) / 30.2 (ff_hot), 34.6 (ss_cold) |
| `detect_hysteresis`, up less down trip point | at least 15 uA | 18.1 | 16.6 (ss_cold) |
| `detect_up_railed`, up asserted with the loop railed at 300 uA in the high range | 1 | 1 | 1 |
| `detect_up_samples`, `detect_down_samples`, 3 sigma of 30 samples at ss_cold and ff_cold | within 40 to 65 / 15 to 50 uA | | 60.6 (ff_cold) / 17.5 (ss_cold) |
| `detect_hysteresis_samples`, every one of the same samples | at least 0 | | 9.5 (ss_cold) |
| `autorange_changes`, `autorange_wrong`, changes at each crossing of a ramp up, down and up, and those the wrong way | exactly 1 / none | 1 / 0 | 1 / 0 |
| `autorange_up_at`, `autorange_down_at`, mean photocurrent at each change on the ramps | 48 to 58 / 28 to 36 uA | 50.9 / 30.6 | 52.0 (ss_cold) / 28.8 (ff_hot) |
| `autorange_settle`, `autorange_mismatch_settle`, settling to 1 mV after each change | at most 25.6 us, the hold-off | 9.1 | 12.6 (ss_hot) |
| `autorange_mismatch_changes`, the ramps with 15 uA of either sign at the replica input | exactly 1 | 1 | 1 |
| `plateau_up_quiet`, `plateau_down_quiet`, PRBS7 on a mean 2 uA inside each threshold | no change | 0 | 0 |
| `plateau_up_changes`, `plateau_down_changes`, PRBS7 2 uA beyond, through the hold-off | exactly 1, none back | 1 | 1 |
| `logic_failures`, `logic_unknowns`, `reset_failures`, `reset_unknowns`, controller in Icarus | none | 0 | |
| `setup_slack_slow`, `setup_slack_fast`, routed controller, 100 ns clock, 5% derate | at least 0 ns | 58.8 / 59.6 | |
| `hold_slack_slow`, `hold_slack_fast`, the same | at least 0 ns | 0.394 / 0.188 | |
| `route_drc_errors`, `antenna_violations`, `drc_markers`, routed controller | none | 0 | |

Each drawn block also has a configuration of its own, of kind analog, at tt and the two corners that bind its row,
with zero DRC errors in both the KLayout deck and Magic's full rules and an LVS match.

| Configuration | Block | Row on the block alone | Bound | Worst corner | Area |
|---|---|---|---|---|---|
| `malor_core` | TIA pair | `tz_core_hi`, transimpedance iin to om | at least 66 dBohm | 72.9 (ff_cold) | 7,045 um2 |
| `malor_buffer` | buffer | `buffer_out_cm`, each output | at least 1.2 V | 1.265 (ss_hot) | 38,484 um2 |
| `malor_offset_loop` | offset loop | `ota_offset`, OTA input offset, 3 sigma of 30 samples | within 6 mV | -4.06 (ss_cold) | 30,382 um2 |
| `malor_bias` | bias | `input_vds`, Vds of the input fingers | at least 0.2 V | 0.280 (ff_cold) | 1,288 um2 |

The phase margins come from the `margins` testbench, which breaks each loop at a named net split out of the
simulated netlist and measures its loop gain by double injection (`doc/margins.md`). Figures without a limit, such
as the offset-loop time constants and the recovery after a range change, are printed by the testbenches into each
run's folder under `build/signoff/malor/spec/` and tabulated in the datasheet. The stability analysis of the input
fingers and its planted cases are described in `doc/finger_loops.md`, the drawn blocks in `doc/core_layout.md`,
`doc/buffer_layout.md`, `doc/offset_loop_layout.md` and `doc/bias_layout.md`, and the model and its fit in
`doc/model.md`.

![Transimpedance and eyes at tt](doc/malor_tt.png)

The plot comes from the `ac` and `eye` runs at tt of that CI run, on the extracted blocks, drawn by
`python3 -m malor.plots build/signoff/malor/spec doc/malor_tt.png`.

![Layout of the TIA pair](doc/malor_tia_pair_layout.png)

![Layout of the buffer](doc/malor_buffer_layout.png)

![Layout of the offset loop](doc/malor_offset_loop_layout.png)

![Layout of the bias](doc/malor_bias_layout.png)

The layout pictures are drawn from the built GDS by `make layout-png`.

## Set-up

The machine needs these installed, each on PATH: `signoff`, ngspice 45 with its Icarus shim (`ivlng.so`), Icarus
Verilog 13, Yosys, OpenROAD and its `sta`, OpenVAF, Magic 8.3, Netgen and KLayout, with the sky130A kit under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and make, patch and a python3 that has its venv module
(Debian's python3-venv). An older iverilog may come first on PATH; `.ci/run` puts the one beside ngspice ahead of
it, because the shim runs what Icarus 13 compiles, and falls back to `/opt/orfs/flow` where `$FLOW_HOME` is unset.
The Makefile makes a virtual environment in `build/venv` from that python3 and installs into it the Python packages
listed in `requirements.txt`, so the system's own Python is never asked to install anything and an empty HOME will
do. Every target that runs Python, and signoff's post scripts and command testbenches, use that environment.

## Commands

The main job, every sign-off configuration followed by the open items:

    make signoff

The tests of the measurement code, the model fit, the loop breaks, the datasheet tables, the generated
testbench parts and the resistor noise check:

    make test

`make layout` builds the drawn blocks under `build/layout/`, and `make signoff` and `make sim` build them first.
`.ci/run` checks for the tools and runs these two commands in a clean clone with an empty HOME. Its last run, on
the final code with no `$FLOW_HOME` set, took 34.1 minutes on 8 cores (8.1 in the planted faults), with two model
simulations beside it for part of the time, which is over the 30-minute aim. The model's eye fit (about 7 minutes a corner), the
`eye` and `step` testbenches and the detector's 60 mismatch samples carry most of the rows' time; the planted
fault on the model reruns only the small-signal fit.

While designing, one testbench at one corner: `make sim BENCH=eye CORNER=tt`. `make logic` runs the controller's
Icarus testbenches and `make flow` its OpenROAD flow, each once at tt, and `make cosim` compiles the controller for
the co-simulated testbenches (`make signoff` and `make sim` do that first). Before the corners count as
closed, `make crossings` runs the short testbenches at the crossings of the ranges (ss at -40 C and 1.89 V, ff at
85 C and 1.71 V, typical transistors with high and with low passives) and records them in
`doc/runs/crossings.txt`. Its last run, on the drawn blocks of this revision, met every row it runs. The output
common mode at ff, 85 C and 1.71 V (1.227 V) and the supply gain from 10 MHz to 1 GHz at ss, -40 C and 1.89 V
(-11.8 dB) came closest to their limits.

`make model-runs` fits the model at every corner and runs on it what CI cannot afford: PRBS15 eyes (32767 bits) in
both ranges with seeded input noise shaped to the fitted density, a sweep of eye opening against input amplitude
from the noise floor to overload, the sweeps at the range thresholds and at the far ends of their spread that place
them (`doc/notes/range-thresholds.md`), and, at tt and ss_cold, the automatic range mode on a slow ramp of the
mean photocurrent from 1 to 250 uA with PRBS15 on top and the controller co-simulated, recording the eye of every
stretch of 1000 bits. It records its results in `doc/runs/model_runs.txt` and draws `doc/model_long_eye.png` and
`doc/model_dynamic_range.png`. `make datasheet` writes the tables of `doc/datasheet.md` and its curves under
`doc/datasheet/` from the last `make signoff` run.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the testbenches at every corner and mismatch sample and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every simulation |
| OpenVAF | Compiles the Verilog-A model in each run of the `model` testbench |
| Icarus Verilog 13 | The controller's testbenches, and the controller co-simulated in ngspice through `d_cosim` |
| Yosys, OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME` | The controller's flow for sky130hd, with OpenSTA in OpenROAD for the slack at each corner |
| Magic 8.3, Netgen, KLayout | The drawn blocks: Magic runs the layout scripts and the extraction, Netgen the LVS, KLayout the DRC deck and the layout picture (through `$PYTHON_EXE`) |
| sky130A under `$PDK_ROOT` | nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 |
| Python 3 with numpy, scipy, matplotlib and pytest, versions in `requirements.txt`, in `build/venv` | Measurement code, the model fit, the plots and their tests |

## Files

| Folder | Contents |
|---|---|
| `cells/` | `malor_tia_pair`, `malor_buffer`, `malor_offset_loop`, `malor_bias`, `malor_range_detect` and the parent `malor_afe` |
| `rtl/` | The range controller, its wrapper for co-simulation, its testbench and its reset test |
| `flow/` | The script, configuration and constraints that run the stock OpenROAD flow on the controller |
| `layout/` | The Magic scripts that draw the four blocks, and the script that draws their pictures |
| `model/` | The Verilog-A models of the front end and of the range detector's flags |
| `benches/`, `benches/lib/` | Testbenches and their parts: photodiode, PRBS7 source, limiter input, source straps and bus of the drawn row with single or split return, the fixture that wires them, and the range pin's buffer (the devices of the standard cell) |
| `malor/` | Measurement code run after the testbenches (with the driving-point pole fit), the command testbenches `model`, `margins`, `op`, `offset`, `logic`, `flow` and the four `autorange` testbenches with the model fit, the loop breaks and the search for the buffer's devices in the simulated netlist, the generators of the PRBS7 source and of the `loops` and `kick` decks, and the datasheet's tables and plots |
| `tests/` | Tests of the measurement code; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | The sign-off configurations (`malor.toml` for the whole front end, and `malor_core.toml`, `malor_buffer.toml`, `malor_offset_loop.toml` and `malor_bias.toml` for each drawn block alone), the copy of the locked limits and `pending` |
| `crossings/`, `runs/` | The configurations for the crossing runs and the model runs |
| `doc/` | Datasheet, design review table, design notes, the records of the crossing and model runs, and plots |

## Open items

Every row of the specification and of the project is met at every corner it names, and every part is built.
`signoff/pending` lists two rows that hold on the fixed mismatch draws by less than their own sampling spread:

- `sink_margin_samples` reads 0.1001 V in its worst sample at ss_cold against 0.1 V. A target lifted by 8 mV gave
  8 mV of margin but was not kept, because the longer resistor reordered the extracted buffer's mismatch draws and
  `correction_lo` then read over its row (`doc/notes/buffer-margins-over-mismatch.md`).
- `correction_lo` reads 14.3 uA at 3 sigma of 30 samples at ff_cold against 15 uA, and 13.4 uA over 300 samples.
  About 3.4 uA of its sigma comes from the TIA pair's own mismatch (`doc/notes/buffer-raw-offset.md`). The range
  thresholds are placed around this spread, so a larger one would also narrow the automatic range mode's margins
  (`doc/notes/range-thresholds.md`).

The range detector is not drawn yet and is simulated from its schematic in the configuration of kind models.
Attempts at limits that were missed on the way are recorded in `doc/attempts/`, and each design failure has a note
in `doc/notes/`.
