# MALOR datasheet

MALOR is a pseudo-differential transimpedance front end for a 500 Mb/s optical receiver on SKY130. A main TIA
takes the photodiode current and an identical replica TIA on a dummy input of equal capacitance sets the
reference. A PMOS source-follower pair drives the limiting amplifier, and an offset-cancellation loop sinks the
mean photocurrent at the main input, so the output needs no trim. Two transimpedance ranges are selected by a pin,
or by the range controller from the two flags of the range detector, which reads the offset loop's sink current.
Each TIA's input device is eight separate finger instances whose sources are brought out as pins and returned to
ground by the testbench through the modelled source bus and return inductance.

```
 vpd ─── photodiode cathode (user's bias), and the return of the replica's dummy photodiode
 iin ─┬─► main TIA (M1: 8 fingers, cascode, PMOS load, Rf ‖ Cf ‖ (R2 + switch)) ─ om ─► level shift ─► PMOS SF ─ outn ─┬─► limiter
 PD   │                                                                                                                  │
150 fF└─◄ sink ◄─ ctl ◄─ folded two-stage Miller OTA, vss-referenced output ◄─ outp − outn ─────────────────────────────┤
            └─► range detector: sink copy less standing sink against I_up, I_down ─► up, down                          │
 idum ┬─◄ standing sink (5 uA, 20 uA in the low range)                                                                   │
150 fF└─► replica TIA (identical, same range) ──────────────────── or ─► level shift ─► PMOS SF ─ outp ─┴─► limiter
 rng  ◄─ range controller (clk, rst_n): synchroniser, debounce, hold-off ◄─ up, down; auto, rng_pin
 iref ─► bias mirrors ─► every block              common-mode servo ─► both level-shift sinks (target tracks threshold)
                                                  sm1..sm8, sr1..sr8 (finger sources) ─► ground return (testbench)
```

The transimpedance is v(outp, outn) over the main input current. A rise of photocurrent raises v(outp, outn), so
a one is the high level at the limiter. The TIA pair, the buffer, the offset loop and the bias are drawn, and
every figure of the front end below is simulated on their extracted netlists (capacitance only), with the range
detector from its schematic and the block-to-block wiring of the parent estimated.

## Supply rejection

The front end is pseudo-differential, so it rejects the supply only where main and replica see it alike. The
offset loop's OTA has its output node ctl, its Miller capacitor and its driver referenced to vss, like the sink they
drive, and the replica's 150 fF dummy returns to `vpd`, which the user ties to the photodiode cathode's node. With
the cathode and `vpd` on an unfiltered vdd (the `supply` testbench) the gain from vdd to v(outp, outn) stays below
-30 dB up to 10 MHz and below -10 dB up to 1 GHz, and a 20 mV supply step moves the output by less than 3 mV. Above
10 MHz the floor is set by the kit's MIM tolerance against the photodiode's own capacitance, -11.4 to -12.6 dB at the
capacitor corners (`doc/notes/supply-dummy-capacitor-floor.md`). A filtered cathode bias removes that floor.

## Pins

The pins of the front end are those of `malor_afe` in `cells/malor_afe.spice`, and the controller's those of
`malor_range_ctrl` in `rtl/malor_range_ctrl.sv`, whose `range` output drives `rng` through a standard-cell buffer.

| Pin | Direction | Carries | Level |
|---|---|---|---|
| `iin` | input | photodiode current, from its anode | the gate-source voltage of the input device |
| `outp` | output | positive output to the limiter | common mode 1.26 to 1.40 V over the corners |
| `outn` | output | negative output to the limiter | as `outp` |
| `rng` | input | range select | 0 V for the high range, vdd for the low range |
| `iref` | input | bias reference current into the chip | 20 uA |
| `vdd` | supply | supply | 1.71 to 1.89 V |
| `vss` | supply | ground of the circuit and return of the finger sources | 0 V |
| `vpd` | input | return of the replica's 150 fF dummy photodiode | tie to the node of the photodiode cathode |
| `ctl` | output | the offset loop's sink gate | leave unconnected; 0.63 to 0.72 V dark and 1.16 to 1.28 V at 60 uA in the high range, 0.80 to 0.86 V at 15 uA and 1.27 to 1.51 V at 250 uA in the low range |
| `up` | output | range detector's flag, to the controller | full swing, high while the mean photocurrent is above I_up |
| `down` | output | range detector's flag, to the controller | full swing, high while the mean photocurrent is below I_down |
| `sm1` to `sm8` | ground return | sources of the main TIA's input fingers | tied to vss through the source bus and return |
| `sr1` to `sr8` | ground return | sources of the replica TIA's input fingers | as `sm1` to `sm8` |
| `clk` | controller input | reference clock | 10 MHz |
| `rst_n` | controller input | reset, active low, asynchronous, released on the second clock edge | forces the high range |
| `auto` | controller input | high for the automatic range | |
| `rng_pin` | controller input | manual range, high for the low range | `range` follows it with `auto` low |
| `range` | controller output | to `rng` through a standard-cell buffer | high for the low range |

The replica's dummy input `idum` is internal and carries its own 150 fF. The levels of `ctl` come from an operating
point of the front end on the extracted blocks at the five corners, run once outside CI with a scratch deck that
was not kept.

## Automatic range mode

With `auto` high the controller moves to the low range once `up` has been high for 16 clock periods (1.6 us at
10 MHz) and back to the high range once `down` has, and ignores both flags for 256 periods (25.6 us) after every
change and after reset, while the offset loop settles. The detector's thresholds are placed at I_up = 50 uA and
I_down = 31 uA of mean photocurrent (`doc/notes/range-thresholds.md`). The `detect` rows below give the trip points
and the hysteresis at every corner, on nominal parts and over 30 mismatch samples, and the `autorange` rows the
whole front end with the controller's RTL co-simulated: exactly one change at each crossing of a slow ramp, none
back, and the output settled to 1 mV within the hold-off. The controller's flow rows give the slack at the slow
and fast corners of the sky130hd library, with a 5% derate, and the routing, antenna and DRC counts.

## Operating conditions

The testbenches hold the front end in the conditions below, and every figure in the tables is taken in them.

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V, 1.80 V typical |
| Temperature | -40 to 85 C, 27 C typical |
| Photodiode | current source with 150 fF and 100 MOhm in parallel, cathode and `vpd` on one source at vdd, anode to `iin` |
| Mean photocurrent, testbench | 10 uA in the high range, 100 uA in the low range |
| Span of mean photocurrent | dark to 65 uA in the high range, 15 to 250 uA in the low range; `ac` takes the high-pass corner at both ends of each span, and `offset` the offset at the top of each |
| Signal swing (PRBS7, 500 Mb/s, 80 ps edges) | 20 uA pp in the high range, 200 uA pp in the low range |
| Load on each output | limiter input pair (nfet_01v8, W = 10 um, L = 0.15 um) and 20 fF of wiring |
| Range pin | driven through 1 kOhm, 0 V for the high range and vdd for the low range |
| Reference current | 20 uA from a source with 1 MOhm in parallel |
| Finger source return | single 0.22 nH return at the centre of the source bus, Q of 29 to 31 from 1 to 100 GHz |

The corners are those of the specification.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.71 V | 85 C | high |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.89 V | 85 C | low |
| ff_cold | ff | 1.89 V | -40 C | low |

## Results

The tables below are generated from the last sign-off run. The limits are the specification's. The margin is
the distance of a value to its nearest bound, in the row's unit, and is positive when the bound is met. Where a
corner holds several values (both ranges, both TIAs, every finger or output), the cell gives their range and the
margin of the worst of them. The offset row gives, at each corner, the mean minus and plus three standard
deviations of 30 fixed-seed mismatch samples, each the worst of six cases (both ranges lit and dark, and the
top of each range's span). The buffer's margins and output level are held on every one of the same samples. A stretch
row gates nothing, and an open row is listed with the reason that the project's open items give for it. The
figures that no row holds, such as the offset-loop time constants and the recovery after a range change, are
read from the testbench logs of the same run and follow the rows.

<!-- BEGIN GENERATED TABLES: written by malor/datasheet.py from CI run of .ci/run on a clean clone, 2026-12-24 02:24 UTC (build/signoff/malor, build/signoff/malor_core, build/signoff/malor_buffer, build/signoff/malor_offset_loop, build/signoff/malor_bias); edit the text outside these markers -->

### Configuration `malor`

Run: CI run of .ci/run on a clean clone, 2026-12-24 02:24 UTC, in `build/signoff/malor`. Verdict of the run: PASS. Its figures come from the extracted blocks (C only), block-to-block wiring estimated, except those of rows whose source is the model.

#### The specification's rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_hi` | High range transimpedance | at least 66 dBohm | 72.12 | ff_cold | +6.123 | met | extracted blocks (C only), block-to-block wiring estimated |
| `bw_hi` | High range -3 dB bandwidth | at least 200 MHz | 412.7 | ss_hot | +212.7 | met | extracted blocks (C only), block-to-block wiring estimated |
| `tz_lo` | Low range transimpedance | at least 54 dBohm | 56.19 | ff_cold | +2.191 | met | extracted blocks (C only), block-to-block wiring estimated |
| `bw_lo` | Low range -3 dB bandwidth | at least 300 MHz | 827.8 | ss_hot | +527.8 | met | extracted blocks (C only), block-to-block wiring estimated |
| `tz_hi_stretch` | High range transimpedance, keeping bw_hi | at least 70 dBohm | 72.12 | ff_cold | +2.123 | met, stretch, gates nothing | extracted blocks (C only), block-to-block wiring estimated |
| `hp_hi` | High-pass corner, high range | at most 200 kHz | 136.1 | ff_cold | +63.87 | met | extracted blocks (C only), block-to-block wiring estimated |
| `hp_lo` | High-pass corner, low range | at most 200 kHz | 148 | ss_cold | +52.03 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_hi_tt` | Vertical eye opening over settled swing, high range, typical | at least 60 % | 99.01 | tt | +39.01 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_lo_tt` | Vertical eye opening over settled swing, low range, typical | at least 60 % | 98.77 | tt | +38.77 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_hi` | Vertical eye opening over settled swing, high range | at least 60 % | 98.19 | ff_hot | +38.19 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_lo` | Vertical eye opening over settled swing, low range | at least 60 % | 97.89 | ff_hot | +37.89 | met | extracted blocks (C only), block-to-block wiring estimated |
| `offset` | Differential output offset, loop closed, untrimmed, 3sigma of 30 samples | -6 to 6 mV | 4.81 | ss_hot | +1.19 | met | extracted blocks (C only), block-to-block wiring estimated |
| `finger_loops` | Largest \|T\| of any inter-finger loop where its phase crosses zero | at most 0.5 | 0.001788 | tt | +0.4982 | met | extracted blocks (C only), block-to-block wiring estimated |
| `kick` | Each finger current after a picosecond kick: late envelope over early envelope (below 1 is decaying) | at most 1 | 7.001e-06 | ff_cold | +1 | met | extracted blocks (C only), block-to-block wiring estimated |
| `step` | Main-loop step overshoot, both ranges | at most 15 % | 8.776 | ss_cold | +6.224 | met | extracted blocks (C only), block-to-block wiring estimated |
| `offset_loop` | Offset-cancellation loop: undershoot of the recovery after a step of the mean photocurrent, both ranges | at most 15 % | 0 | tt | +15 | met | extracted blocks (C only), block-to-block wiring estimated |
| `noise_hi` | Input-referred noise, high range, 1 to 300 MHz, estimated from .noise | at most 150 nA rms | 73.58 | ff_hot | +76.42 | met | extracted blocks (C only), block-to-block wiring estimated |
| `power` | Supply power | at most 15 mW | 7.104 | tt | +7.896 | met | extracted blocks (C only), block-to-block wiring estimated |
| `out_cm` | Buffer output common mode, each output | at least 1.2 V | 1.261 | ss_hot | +0.06133 | met | extracted blocks (C only), block-to-block wiring estimated |
| `model_bw` | Model minus transistor high-range bandwidth, over the transistor's | -10 to 10 % | -3.044 | ff_cold | +6.956 | met | model |

| Row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `tz_hi` | 73.66 (+7.657) | 74.95 (+8.954) | 74.48 (+8.48) | 72.48 (+6.48) | 72.12 (+6.123) |
| `bw_hi` | 518.6 (+318.6) | 412.7 (+212.7) | 461.6 (+261.6) | 561.8 (+361.8) | 682.6 (+482.6) |
| `tz_lo` | 57.85 (+3.849) | 59.42 (+5.417) | 59.94 (+5.936) | 56.41 (+2.406) | 56.19 (+2.191) |
| `bw_lo` | 999.8 (+699.8) | 827.8 (+527.8) | 951.6 (+651.6) | 1051 (+750.9) | 1301 (+1001) |
| `tz_hi_stretch` | 73.66 (+3.657) | 74.95 (+4.954) | 74.48 (+4.48) | 72.48 (+2.48) | 72.12 (+2.123) |
| `hp_hi` | 41.84 to 95.53 (+104.5) | 31.4 to 70.85 (+129.2) | 49.58 to 113.8 (+86.24) | 37.2 to 84.63 (+115.4) | 58.97 to 136.1 (+63.87) |
| `hp_lo` | 45.89 to 92.54 (+107.5) | 35.54 to 62.91 (+137.1) | 70.2 to 148 (+52.03) | 36.58 to 68.93 (+131.1) | 65.35 to 140.6 (+59.39) |
| `eye_hi_tt` | 99.01 (+39.01) |  |  |  |  |
| `eye_lo_tt` | 98.77 (+38.77) |  |  |  |  |
| `eye_hi` | 99.01 (+39.01) | 99.08 (+39.08) | 99.19 (+39.19) | 98.19 (+38.19) | 98.94 (+38.94) |
| `eye_lo` | 98.77 (+38.77) | 98.92 (+38.92) | 98.79 (+38.79) | 97.89 (+37.89) | 98.64 (+38.64) |
| `offset` | -4.601 to 4.66 (+1.34) | -4.757 to 4.81 (+1.19) | -4.573 to 4.609 (+1.391) | -4.612 to 4.661 (+1.339) | -4.481 to 4.542 (+1.458) |
| `finger_loops` | 0.001788 (+0.4982) | 0.001767 (+0.4982) | 0.001751 (+0.4982) | 0.001786 (+0.4982) | 0.001699 (+0.4983) |
| `kick` | 4.282e-07 to 4.732e-07 (+1) | 8.81e-08 to 1.232e-07 (+1) | 7.98e-08 to 3.874e-07 (+1) | 7.489e-07 to 9.661e-07 (+1) | 5.905e-06 to 7.001e-06 (+1) |
| `step` | 0.0106 to 6.714 (+8.286) | 0 to 5.338 (+9.662) | 4.542 to 8.776 (+6.224) | 0 to 8.428 (+6.572) | 1.425 to 7.542 (+7.458) |
| `offset_loop` | 0 (+15) | 0 (+15) | 0 (+15) | 0 (+15) | 0 (+15) |
| `noise_hi` | 65.58 (+84.42) | 66.86 (+83.14) | 57.39 (+92.61) | 73.58 (+76.42) | 63.63 (+86.37) |
| `power` | 7.098 to 7.104 (+7.896) |  |  |  |  |
| `out_cm` | 1.334 (+0.1343) | 1.261 (+0.06133) | 1.329 (+0.1288) | 1.342 (+0.1416) | 1.41 (+0.2097) |
| `model_bw` | -2.664 (+7.336) | -1.921 (+8.079) | -1.899 (+8.101) | -2.923 (+7.077) | -3.044 (+6.956) |

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_polarity` | Sign of the mid-band transimpedance, both ranges | at least 0.5 | 1 | tt | +0.5 | met | extracted blocks (C only), block-to-block wiring estimated |
| `source_headroom` | Follower current source Vsd above Vdsat with the low-range zero level applied | at least 0.15 V | 0.1753 | ss_cold | +0.02526 | met | extracted blocks (C only), block-to-block wiring estimated |
| `sink_margin` | Level-shift sinks Vds above Vdsat on a low-range one (100 to 200 uA), both sinks | at least 0.1 V | 0.1194 | ss_cold | +0.01937 | met | extracted blocks (C only), block-to-block wiring estimated |
| `follower_current` | Follower current, both ranges | at least 150 uA | 250 | ss_cold | +99.99 | met | extracted blocks (C only), block-to-block wiring estimated |
| `return_q` | Ground-return Q at 1, 10, 40 and 100 GHz, both returns | 20 to 45 | 29.29 | tt | +9.292 | met | extracted blocks (C only), block-to-block wiring estimated |
| `node_q` | Q of the least damped pole pair fitted at any finger source or TIA input, single return, high range | at most 5 | 1.647 | ss_hot | +3.353 | met | extracted blocks (C only), block-to-block wiring estimated |
| `finger_loops_lo` | Largest \|T\| of any inter-finger loop where its phase crosses zero, single return, low range | at most 0.5 | 0.001788 | tt | +0.4982 | met | extracted blocks (C only), block-to-block wiring estimated |
| `node_q_lo` | Q of the least damped pole pair fitted at any finger source or TIA input, single return, low range | at most 5 | 1.642 | ss_hot | +3.358 | met | extracted blocks (C only), block-to-block wiring estimated |
| `finger_loops_split` | Largest \|T\| of any inter-finger loop where its phase crosses zero, split return of two 0.44 nH halves, both ranges | at most 0.5 | 0.001771 | tt | +0.4982 | met | extracted blocks (C only), block-to-block wiring estimated |
| `node_q_split` | Q of the least damped pole pair fitted at any finger source or TIA input, split return, both ranges | at most 5 | 1.648 | ss_hot | +3.352 | met | extracted blocks (C only), block-to-block wiring estimated |
| `kick_swing` | Kicked finger source swing in its first 20 ps, high range, both TIAs | at most 5 mV | 3.712 | ff_hot | +1.288 | met | extracted blocks (C only), block-to-block wiring estimated |
| `kick_over_tol` | High range, early finger peak after the kick over the solver's current tolerance (reltol 1e-7 of the finger bias plus abstol) | at least 20 | 65.67 | ff_cold | +45.67 | met | extracted blocks (C only), block-to-block wiring estimated |
| `kick_lo` | Low range: each finger current after a picosecond kick, late envelope over early envelope (below 1 is decaying) | at most 1 | 3.678e-06 | ff_cold | +1 | met | extracted blocks (C only), block-to-block wiring estimated |
| `kick_swing_lo` | Low range, both TIAs: kicked finger source swing in its first 20 ps | at most 5 mV | 3.709 | ff_hot | +1.291 | met | extracted blocks (C only), block-to-block wiring estimated |
| `kick_over_tol_lo` | Low range: early finger peak after the kick over the solver's current tolerance | at least 20 | 155.9 | ff_cold | +135.9 | met | extracted blocks (C only), block-to-block wiring estimated |
| `startup` | Time after a 1 us supply ramp until the outputs hold within 2 mV (differential) and 10 mV (mean) of balance, both ranges | at most 25 us | 13.92 | ss_hot | +11.08 | met | extracted blocks (C only), block-to-block wiring estimated |
| `servo_pair_margin` | Common-mode servo input pair and its tail source xst, Vds above Vdsat, both ranges | at least 0.1 V | 0.1593 | ss_cold | +0.0593 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_hi_zero` | High range, PRBS7 at 20 uA pp | at least 60 % | 97.52 | ff_hot | +37.52 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_lo_zero` | Low range, PRBS7 at 200 uA pp | at least 60 % | 96.97 | ff_cold | +36.97 | met | extracted blocks (C only), block-to-block wiring estimated |
| `correction_lo` | Low range: current that the offset loop's sink carries beyond the photocurrent and the standing sink, 3 sigma about the mean of 30 samples, 3sigma of 30 samples | -15 to 15 uA | -14.26 | ff_cold | +0.7444 | met | extracted blocks (C only), block-to-block wiring estimated |
| `supply_lf` | Largest gain from vdd to v(outp, outn), 10 kHz to 10 MHz | at most -30 dB | -36.15 | ss_hot | +6.153 | met | extracted blocks (C only), block-to-block wiring estimated |
| `supply_hf` | Largest gain from vdd to v(outp, outn), 10 MHz to 1 GHz, where the dummy capacitor's tolerance against the photodiode's fixed 150 fF sets a floor of -11.4 to -12.6 dB at the capacitor corners | at most -10 dB | -12.14 | ss_cold | +2.137 | met | extracted blocks (C only), block-to-block wiring estimated |
| `supply_step` | Largest differential excursion after a 20 mV supply step with a 1 ns edge | at most 3 mV | 2.386 | ss_cold | +0.6144 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_main_hi` | Main TIA loop, high range, broken at the gates of the eight input fingers on iin | at least 45 deg | 59.27 | ff_cold | +14.27 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_main_lo` | Main TIA loop, low range, broken at the gates of the eight input fingers on iin | at least 45 deg | 52.72 | ss_cold | +7.716 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_replica_hi` | Replica TIA loop, high range, broken at the gates of the eight input fingers on idum | at least 45 deg | 59.98 | ff_cold | +14.98 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_replica_lo` | Replica TIA loop, low range, broken at the gates of the eight input fingers on idum | at least 45 deg | 51.79 | ss_cold | +6.791 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_offset_hi` | Offset-cancellation loop, high range, broken at the gate of the input sink xsink on ctl | at least 45 deg | 87.81 | ff_hot | +42.81 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_offset_lo` | Offset-cancellation loop, low range, broken at the gate of the input sink xsink on ctl | at least 45 deg | 87.74 | ff_hot | +42.74 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_servo_hi` | Common-mode servo, high range, broken at the gate of the servo pair device xsb on cm | at least 45 deg | 59.96 | ss_cold | +14.96 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_servo_lo` | Common-mode servo, low range, broken at the gate of the servo pair device xsb on cm | at least 45 deg | 60.05 | ss_cold | +15.05 | met | extracted blocks (C only), block-to-block wiring estimated |
| `model_tz_hi` | High range transimpedance of the model fitted at that corner | at least 66 dBohm | 72.01 | ff_cold | +6.009 | met | model |
| `model_bw_hi` | High range -3 dB bandwidth of the model fitted at that corner | at least 200 MHz | 404.8 | ss_hot | +204.8 | met | model |
| `model_tz_lo` | Low range transimpedance of the model fitted at that corner | at least 54 dBohm | 56.05 | ff_cold | +2.051 | met | model |
| `model_bw_lo` | Low range -3 dB bandwidth of the model fitted at that corner | at least 300 MHz | 793.9 | ss_hot | +493.9 | met | model |
| `model_hp_hi` | High-pass corner, high range, of the model fitted at that corner | at most 200 kHz | 93.71 | ff_cold | +106.3 | met | model |
| `model_hp_lo` | High-pass corner, low range, of the model fitted at that corner | at most 200 kHz | 114.7 | ss_cold | +85.27 | met | model |
| `model_noise_hi` | Input-referred noise, high range, 1 to 300 MHz, from .noise of the model fitted at that corner | at most 150 nA rms | 73.4 | ff_hot | +76.6 | met | model |
| `out_cm_samples` | Each output, both ranges, at the mean and dark, every one of 30 samples | at least 1.2 V | 1.251 | ss_hot | +0.051 | met | extracted blocks (C only), block-to-block wiring estimated |
| `source_headroom_samples` | Both follower current sources, Vsd above Vdsat on a low-range zero, on every one of 30 samples | at least 0.15 V | 0.1621 | ss_cold | +0.01211 | met | extracted blocks (C only), block-to-block wiring estimated |
| `sink_margin_samples` | Both level-shift sinks, Vds above Vdsat on a low-range one, on every one of 30 samples | at least 0.1 V | 0.1001 | ss_cold | +0.000139 | met | extracted blocks (C only), block-to-block wiring estimated |
| `servo_pair_margin_samples` | Servo pair and tail, Vds above Vdsat at the mean photocurrent, both ranges, on every one of 30 samples | at least 0.1 V | 0.1524 | ss_cold | +0.05236 | met | extracted blocks (C only), block-to-block wiring estimated |

| Row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `tz_polarity` | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) |
| `source_headroom` | 0.2587 (+0.1087) | 0.2112 (+0.06124) | 0.1753 (+0.02526) | 0.3361 (+0.1861) | 0.3057 (+0.1557) |
| `sink_margin` | 0.3025 to 0.3838 (+0.2025) | 0.2822 to 0.3795 (+0.1822) | 0.1194 to 0.2189 (+0.01937) | 0.4832 to 0.5536 (+0.3832) | 0.318 to 0.3852 (+0.218) |
| `follower_current` | 272.5 (+122.5) | 274 (+124) | 250 (+99.99) | 290.1 (+140.1) | 267.4 (+117.4) |
| `return_q` | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) |
| `node_q` | 1.496 (+3.504) | 1.647 (+3.353) | 1.462 (+3.538) | 1.491 (+3.509) | 1.14 (+3.86) |
| `finger_loops_lo` | 0.001788 (+0.4982) | 0.001768 (+0.4982) | 0.001754 (+0.4982) | 0.001787 (+0.4982) | 0.001715 (+0.4983) |
| `node_q_lo` | 1.479 (+3.521) | 1.642 (+3.358) | 1.465 (+3.535) | 1.457 (+3.543) | 1.099 (+3.901) |
| `finger_loops_split` | 0.00177 to 0.001771 (+0.4982) | 0.00175 (+0.4983) | 0.001733 to 0.001736 (+0.4983) | 0.001768 to 0.001769 (+0.4982) | 0.001681 to 0.001699 (+0.4983) |
| `node_q_split` | 1.482 to 1.497 (+3.503) | 1.643 to 1.648 (+3.352) | 1.463 to 1.466 (+3.534) | 1.46 to 1.495 (+3.505) | 1.102 to 1.143 (+3.857) |
| `kick_swing` | 2.841 to 3.497 (+1.503) | 2.617 to 3.264 (+1.736) | 2.692 to 3.336 (+1.664) | 3.045 to 3.712 (+1.288) | 3.009 to 3.665 (+1.335) |
| `kick_over_tol` | 439 to 468 (+419) | 1051 to 1119 (+1031) | 567 to 613.2 (+547) | 214.2 to 222.7 (+194.2) | 65.67 to 67.34 (+45.67) |
| `kick_lo` | 9.989e-07 to 1.149e-06 (+1) | 2.492e-07 to 2.721e-07 (+1) | 1.407e-06 to 1.541e-06 (+1) | 2.095e-06 to 3.008e-06 (+1) | 2.867e-06 to 3.678e-06 (+1) |
| `kick_swing_lo` | 2.839 to 3.496 (+1.504) | 2.617 to 3.263 (+1.737) | 2.692 to 3.336 (+1.664) | 3.041 to 3.709 (+1.291) | 3.004 to 3.661 (+1.339) |
| `kick_over_tol_lo` | 395.8 to 421.4 (+375.8) | 1019 to 1077 (+998.6) | 543.6 to 588.5 (+523.6) | 168.4 to 188.1 (+148.4) | 155.9 to 157.8 (+135.9) |
| `startup` | 7.675 to 10.43 (+14.57) | 9.718 to 13.92 (+11.08) | 9.274 to 9.924 (+15.08) | 7.833 to 11.88 (+13.12) | 5.886 to 7.386 (+17.61) |
| `servo_pair_margin` | 0.2737 to 0.3576 (+0.1737) | 0.2214 to 0.3917 (+0.1214) | 0.1593 to 0.2519 (+0.0593) | 0.2934 to 0.5611 (+0.1934) | 0.2722 to 0.3251 (+0.1722) |
| `eye_hi_zero` | 98.11 (+38.11) | 98.4 (+38.4) | 98.27 (+38.27) | 97.52 (+37.52) | 97.68 (+37.68) |
| `eye_lo_zero` | 97.4 (+37.4) | 97.64 (+37.64) | 97.17 (+37.17) | 97.34 (+37.34) | 96.97 (+36.97) |
| `correction_lo` | -11.91 to 9.61 (+3.092) | -9.988 to 8.138 (+5.012) | -10.54 to 8.353 (+4.457) | -13.04 to 10.76 (+1.961) | -14.26 to 11.36 (+0.7444) |
| `supply_lf` | -41.69 to -38.76 (+8.757) | -41.46 to -36.15 (+6.153) | -38.5 to -36.65 (+6.649) | -43.59 to -40.17 (+10.17) | -41.24 to -39.84 (+9.836) |
| `supply_hf` | -34.73 to -28.56 (+18.56) | -20.72 to -12.56 (+2.558) | -18.58 to -12.14 (+2.137) | -27.14 to -16.11 (+6.105) | -25.77 to -14.64 (+4.637) |
| `supply_step` | 0.1858 to 0.4618 (+2.538) | 0.6105 to 2.365 (+0.6353) | 0.7055 to 2.386 (+0.6144) | 0.153 to 1.109 (+1.891) | 0.201 to 1.165 (+1.835) |
| `pm_main_hi` | 60.31 (+15.31) | 62.99 (+17.99) | 62.87 (+17.87) | 59.79 (+14.79) | 59.27 (+14.27) |
| `pm_main_lo` | 53.73 (+8.728) | 55.05 (+10.05) | 52.72 (+7.716) | 53.81 (+8.807) | 52.83 (+7.834) |
| `pm_replica_hi` | 60.58 (+15.58) | 62.79 (+17.79) | 62.66 (+17.66) | 60.42 (+15.42) | 59.98 (+14.98) |
| `pm_replica_lo` | 53.54 (+8.542) | 54.25 (+9.252) | 51.79 (+6.791) | 54.05 (+9.049) | 53.18 (+8.181) |
| `pm_offset_hi` | 88.34 (+43.34) | 88.5 (+43.5) | 89.29 (+44.29) | 87.81 (+42.81) | 88.31 (+43.31) |
| `pm_offset_lo` | 88 (+43) | 88.26 (+43.26) | 88.72 (+43.72) | 87.74 (+42.74) | 87.78 (+42.78) |
| `pm_servo_hi` | 71.28 (+26.28) | 74 (+29) | 59.96 (+14.96) | 79.99 (+34.99) | 66.86 (+21.86) |
| `pm_servo_lo` | 71.52 (+26.52) | 74.21 (+29.21) | 60.05 (+15.05) | 80.29 (+35.29) | 67.12 (+22.12) |
| `model_tz_hi` | 73.56 (+7.56) | 74.87 (+8.871) | 74.41 (+8.406) | 72.37 (+6.367) | 72.01 (+6.009) |
| `model_bw_hi` | 504.8 (+304.8) | 404.8 (+204.8) | 452.8 (+252.8) | 545.4 (+345.4) | 661.8 (+461.8) |
| `model_tz_lo` | 57.72 (+3.719) | 59.31 (+5.306) | 59.84 (+5.843) | 56.26 (+2.255) | 56.05 (+2.051) |
| `model_bw_lo` | 955.3 (+655.3) | 793.9 (+493.9) | 913 (+613) | 1001 (+701.4) | 1242 (+941.5) |
| `model_hp_hi` | 67.16 (+132.8) | 51.22 (+148.8) | 80.4 (+119.6) | 59.16 (+140.8) | 93.71 (+106.3) |
| `model_hp_lo` | 71.8 (+128.2) | 53.35 (+146.7) | 114.7 (+85.27) | 55.13 (+144.9) | 105.8 (+94.17) |
| `model_noise_hi` | 65.33 (+84.67) | 66.76 (+83.24) | 57.21 (+92.79) | 73.4 (+76.6) | 63.11 (+86.89) |
| `out_cm_samples` | 1.324 to 1.344 (+0.1237) | 1.251 to 1.271 (+0.051) | 1.319 to 1.338 (+0.1188) | 1.331 to 1.352 (+0.1307) | 1.399 to 1.42 (+0.199) |
| `source_headroom_samples` | 0.2441 to 0.3428 (+0.09411) | 0.1968 to 0.3105 (+0.04685) | 0.1621 to 0.2782 (+0.01211) | 0.3215 to 0.4103 (+0.1715) | 0.291 to 0.3766 (+0.141) |
| `sink_margin_samples` | 0.2818 to 0.3899 (+0.1818) | 0.261 to 0.3853 (+0.161) | 0.1001 to 0.223 (+0.000139) | 0.4614 to 0.5616 (+0.3614) | 0.298 to 0.3918 (+0.198) |
| `servo_pair_margin_samples` | 0.2604 to 0.3617 (+0.1604) | 0.208 to 0.395 (+0.108) | 0.1524 to 0.2623 (+0.05236) | 0.2798 to 0.5647 (+0.1798) | 0.2652 to 0.3362 (+0.1652) |

#### Figures without a limit

| Figure | Quantity | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| `dcstep.loop_tau_hi_us` | Offset-loop time constant, high range | us | 2.204 | 2.894 | 1.985 | 2.383 | 1.579 |
| `dcstep.loop_tau_lo_us` | Offset-loop time constant, low range | us | 2.004 | 2.744 | 1.41 | 2.533 | 1.379 |
| `dcstep.recover_hi_to_lo_us` | Settling to 1 mV after a change from the high to the low range | us | 5.372 | 7.289 | 5.55 | 3.236 | 3.778 |
| `dcstep.recover_lo_to_hi_us` | Settling to 1 mV after a change from the low to the high range | us | 5.13 | 6.958 | 5.726 | 3.942 | 3.66 |
| `noise.noise_out_uv` | Output noise of v(outp, outn), high range, 1 to 300 MHz | uV rms | 313.3 | 359 | 296.6 | 309.6 | 256.3 |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed<br>limits: 0 locked limits files of this name are not included |
| rebuilt | pass | benches/lib/prbs7.spice: equals build/generated/prbs7.spice<br>benches/loops.sp: equals build/generated/loops.sp<br>benches/loops_lo.sp: equals build/generated/loops_lo.sp<br>benches/loops_split.sp: equals build/generated/loops_split.sp<br>benches/kick.sp: equals build/generated/kick.sp<br>benches/kick_lo.sp: equals build/generated/kick_lo.sp |
| faults | pass | swap_ota_inputs: caught by spec:offset_loop: 100 % (at most 15) at tt; 5 values from 100 to 100, 5 outside<br>gate_feed_rings: caught by spec:node_q: 152.77 (at most 5) at tt; 5 values from -107.56 to 152.77, 3 outside<br>gate_feed_oscillates: caught by spec:finger_loops: 1 (at most 0.5) at tt; 10 values from 7.5058e-05 to 1, 5 outside<br>gate_feed_oscillates_kick: caught by spec:kick: 2 (at most 1) at tt; 5 values from 2 to 2, 5 outside<br>small_integrating_cap: caught by spec:model_hp_hi: 272.315 kHz (at most 200) at ff_cold; 5 values from 146.56 to 272.31, 2 outside |

### Configuration `malor_core`

Run: CI run of .ci/run on a clean clone, 2026-12-24 02:24 UTC, in `build/signoff/malor_core`. Verdict of the run: PASS. Its figures come from the extracted core alone, except those of rows whose source is the model.

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_core_hi` | Main TIA transimpedance iin to om at 10 MHz, high range, core alone | at least 66 dBohm | 72.86 | ff_cold | +6.864 | met | extracted core alone |

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| `tz_core_hi` | 74.34 (+8.341) | 75.61 (+9.614) | 72.86 (+6.864) |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | pass | malor_tia_pair: no violation |
| lvs | pass | malor_tia_pair: 67 devices and 26 ports match |
| pex | pass | malor_tia_pair: 474.7 fF and 0 resistors of wiring in build/signoff/malor_core/netlists/malor_tia_pair.spice |
| faults | pass | strap_sources_together: caught by lvs:malor_tia_pair: the ports sm4 and sm5 are shorted |

### Configuration `malor_buffer`

Run: CI run of .ci/run on a clean clone, 2026-12-24 02:24 UTC, in `build/signoff/malor_buffer`. Verdict of the run: PASS. Its figures come from the extracted buffer alone, except those of rows whose source is the model.

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `buffer_out_cm` | Each output, buffer alone with its inputs at the TIA output level and the limiter input as load | at least 1.2 V | 1.261 | ss_hot | +0.06143 | met | extracted buffer alone |

| Row | tt | ss_hot | ff_hot |
|---|---|---|---|
| `buffer_out_cm` | 1.334 (+0.1344) | 1.261 (+0.06143) | 1.342 (+0.1417) |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | pass | malor_buffer: no violation |
| lvs | pass | malor_buffer: 48 devices and 7 ports match |
| pex | pass | malor_buffer: 2597 fF and 0 resistors of wiring in build/signoff/malor_buffer/netlists/malor_buffer.spice |

### Configuration `malor_offset_loop`

Run: CI run of .ci/run on a clean clone, 2026-12-24 02:24 UTC, in `build/signoff/malor_offset_loop`. Verdict of the run: PASS. Its figures come from the extracted offset loop alone, except those of rows whose source is the model.

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `ota_offset` | OTA input offset with the loop closed through its own sink, high range, 10 uA, 3sigma of 30 samples | -6 to 6 mV | -4.064 | ss_cold | +1.936 | met | extracted offset loop alone |

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| `ota_offset` | -4.023 to 3.161 (+1.977) | -4.064 to 3.14 (+1.936) | -4 to 3.143 (+2) |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | pass | malor_offset_loop: no violation |
| lvs | pass | malor_offset_loop: 56 devices and 9 ports match |
| pex | pass | malor_offset_loop: 2080 fF and 0 resistors of wiring in build/signoff/malor_offset_loop/netlists/malor_offset_loop.spice |

### Configuration `malor_bias`

Run: CI run of .ci/run on a clean clone, 2026-12-24 02:24 UTC, in `build/signoff/malor_bias`. Verdict of the run: PASS. Its figures come from the extracted bias alone, except those of rows whose source is the model.

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `input_vds` | Vds of the input fingers, both TIAs, both ranges | at least 0.2 V | 0.2797 | ff_cold | +0.07975 | met | extracted bias alone |

| Row | tt | ss_cold | ff_cold |
|---|---|---|---|
| `input_vds` | 0.321 to 0.3213 (+0.121) | 0.3453 to 0.3459 (+0.1453) | 0.2797 to 0.2798 (+0.07975) |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | pass | malor_bias: no violation |
| lvs | pass | malor_bias: 14 devices and 7 ports match |
| pex | pass | malor_bias: 146.4 fF and 0 resistors of wiring in build/signoff/malor_bias/netlists/malor_bias.spice |

### Parts not built yet

| Item | Reason |
|---|---|
| `model_eye_comparison` | the model's eye is not compared with the transistors' yet; at ss_cold in the low range the transistors' levels (+94.5 and -104.5 mV) and edges (281 and 330 ps) are unequal and the model's are not (99.3% against 97.2%) |
| `sink_margin_spread` | sink_margin_samples holds on every sample, but its worst sample at ss_cold reads 0.1001 V against 0.1 V; a target lifted by 8 mV (xrtc 46.1 um) gave 0.108 V for the sink and 0.154 V for the source, and was not kept because it reordered the extracted buffer's mismatch draws (doc/notes/buffer-margins-over-mismatch.md) |
| `correction_lo_spread` | correction_lo holds at 14.3 uA (3 sigma of 30 samples, ff_cold) against 15 uA, but 300 samples read 13.4 uA and one redraw of the buffer's devices read 16.1 uA; the TIA pair's own mismatch (about 3.4 uA sigma) must come down before the row holds with margin (doc/notes/buffer-raw-offset.md, doc/core_layout.md) |

<!-- END GENERATED TABLES -->

## Curves

Every picture was drawn by `python3 -m malor.sheet_plots` and names in its caption the run it was drawn from
and what was simulated. They come from the sign-off run of the tables, on the extracted blocks (C only) with the
block-to-block wiring estimated, except the two pictures of the model runs, which come from the Verilog-A model.

![Transimpedance against frequency](datasheet/transimpedance.png)

The transimpedance of both ranges at the five corners. The high-pass corner comes from the offset loop and the
upper corner from the TIA's feedback pole.

![Eyes at the worst corner](datasheet/eyes.png)

The PRBS7 eye of each range at the corner with the lowest eye opening in the tables, folded over two bit times.

![Input-referred noise density](datasheet/noise.png)

The input-referred noise density of the high range, the only range that the noise testbench runs, and the
density at the output.

![Finger loops and driving points](datasheet/finger_loops.png)

The inter-finger loop gains of the single breaks and the modes in both ranges at tt, with the row's bound of 0.5,
and the driving-point impedances at the finger sources and the TIA inputs.

![Kick](datasheet/kick.png)

The finger currents of the main TIA in the high range after the 1 ps kick at its end finger, at tt, as their
move from the final average. They fall below the solver's current tolerance within about 2 ns, so the late
figure bounds the decay only down to that floor.

![Step and range-change recovery](datasheet/step_recovery.png)

The differential output after a 5 uA photocurrent step in both ranges, and its recovery through the offset loop
after a range change in each direction, at tt.

### Model against transistors

![Model against transistors](datasheet/model.png)

The Verilog-A model, fitted by the `model` testbench at each corner, and the transistors in both ranges at tt
and at the corner where they differ most. `doc/model.md` gives the model's equations and fit.

### Loop gains

![Loop gains](datasheet/loop_gains.png)

The magnitude of the loop gain T of the main and replica TIA loops, the offset loop and the common-mode servo
in both ranges at tt, and the angle of -T, which reads the phase margin at each crossover. The main loop starts
near 0 degrees because the offset loop holds the TIA output at DC (`doc/margins.md` explains the shape).

### Long eyes and dynamic range on the model

![Long PRBS15 eyes on the model](model_long_eye.png)

![Dynamic range on the model](model_dynamic_range.png)

`make model-runs` fits the model at tt and at ss_cold (the corner of the smallest transistor eyes) and runs on it
PRBS15 eyes of 32767 bits in both ranges, with seeded input noise shaped to the fitted density, and a sweep of eye
opening against input amplitude from the noise floor to overload. The pictures are drawn by
`python3 -m malor.model_plots` from that run, and `doc/runs/model_runs.txt` records every figure.

### Layout

![Layout of the TIA pair](malor_tia_pair_layout.png)

![Layout of the buffer](malor_buffer_layout.png)

![Layout of the offset loop](malor_offset_loop_layout.png)

![Layout of the bias](malor_bias_layout.png)

The drawn TIA pair, buffer, offset loop and bias, from the GDS built by `make layout` and drawn by
`make layout-png`. Their DRC and LVS results are in the checks of `malor_core`, `malor_buffer`,
`malor_offset_loop` and `malor_bias` above.

## Reproducing

The sign-off runs every configuration and writes each run under `build/signoff/`:

    make signoff

The tables and pictures of this datasheet are then generated from those run folders:

    make datasheet

`make datasheet` runs `python3 -m malor.datasheet` on `build/signoff/malor` and the four blocks' own run folders, which
rewrites the part of this file between its two markers, and `python3 -m malor.sheet_plots` on
`build/signoff/malor`, which writes the pictures into `doc/datasheet/`. The text outside the markers is written by
hand and must be checked against the tables after a new run.
