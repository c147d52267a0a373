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

## Receiver figures

The figures that a TIA datasheet usually gives, in each range and at every corner, come from three runs. The
group-delay variation (10 MHz to the -3 dB edge, `ac`) and the deterministic jitter of the PRBS7 eye (the pp spread
of the 0 V crossings against the bit edges that caused them, `eye`, 20 uA pp in the high range and 200 uA pp in
the low range) are in the table of figures without a limit below, from the transistors. The sensitivity (60% eye),
the largest input for linear operation (1 dB compression of the settled swing) and the overload come from the
model fitted at each corner, in `make model-runs` (`doc/runs/model_runs.txt`), with PRBS7 at a mean of 10 uA or
half the swing in the high range and 100 uA or half the swing in the low range.

| Corner | sensitivity, high / low (uA pp) | linear, high / low (uA pp) | overload, high / low (uA pp) |
|---|---|---|---|
| tt | 1.65 / 9.38 | 189 / 1243 | 2000 or more / 10000 or more |
| ss_hot | 1.54 / 7.68 | 138 / 1047 | 2000 or more / 10000 or more |
| ss_cold | 1.46 / 7.90 | 114 / 617 | 2000 or more / 10000 or more |
| ff_hot | 1.77 / 9.08 | 203 / 1360 | 2000 or more / 10000 or more |
| ff_cold | 1.92 / 12.10 | 235 / 1400 | 2000 or more / 10000 or more |

The model's eye is still at least 60% at the top of its sweep (2 mA pp in the high range, 10 mA pp in the low
range), so its overload is only a lower bound, and the model carries no limit of the sink's current. The front end
serves a mean photocurrent only up to the top of each range's span, so with a dark zero the overload that can be
relied on is twice that top: 130 uA pp in the high range and 500 uA pp in the low range. The high range then
compresses by more than 1 dB at ss_cold (linear to 114 uA pp) but keeps its eye, and in the automatic mode it
hands over to the low range near 50 uA of mean.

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

<!-- BEGIN GENERATED TABLES: written by malor/datasheet.py from CI run of .ci/run on a clean clone, 2026-12-24 07:22 UTC (build/signoff/malor, build/signoff/malor_core, build/signoff/malor_buffer, build/signoff/malor_offset_loop, build/signoff/malor_bias); edit the text outside these markers -->

### Configuration `malor`

Run: CI run of .ci/run on a clean clone, 2026-12-24 07:22 UTC, in `build/signoff/malor`. Verdict of the run: PASS. Its figures come from the extracted core and buffer and offset loop and bias (C only), other blocks schematic, except those of rows whose source is the model.

#### The specification's rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_hi` | High range transimpedance | at least 66 dBohm | 72.12 | ff_cold | +6.123 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `bw_hi` | High range -3 dB bandwidth | at least 200 MHz | 412.8 | ss_hot | +212.8 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `tz_lo` | Low range transimpedance | at least 54 dBohm | 56.19 | ff_cold | +2.191 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `bw_lo` | Low range -3 dB bandwidth | at least 300 MHz | 827.8 | ss_hot | +527.8 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `tz_hi_stretch` | High range transimpedance, keeping bw_hi | at least 70 dBohm | 72.12 | ff_cold | +2.123 | met, stretch, gates nothing | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `hp_hi` | High-pass corner, high range | at most 200 kHz | 137.7 | ff_cold | +62.28 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `hp_lo` | High-pass corner, low range | at most 200 kHz | 148 | ss_cold | +52.04 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `eye_hi_tt` | Vertical eye opening over settled swing, high range, typical | at least 60 % | 99.01 | tt | +39.01 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `eye_lo_tt` | Vertical eye opening over settled swing, low range, typical | at least 60 % | 98.77 | tt | +38.77 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `eye_hi` | Vertical eye opening over settled swing, high range | at least 60 % | 98.19 | ff_hot | +38.19 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `eye_lo` | Vertical eye opening over settled swing, low range | at least 60 % | 97.89 | ff_hot | +37.89 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `offset` | Differential output offset, loop closed, untrimmed, 3sigma of 30 samples | -6 to 6 mV | 4.812 | ss_hot | +1.188 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `finger_loops` | Largest \|T\| of any inter-finger loop where its phase crosses zero | at most 0.5 | 0.001788 | tt | +0.4982 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `kick` | Each finger current after a picosecond kick: late envelope over early envelope (below 1 is decaying) | at most 1 | 7.624e-06 | ff_cold | +1 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `step` | Main-loop step overshoot, both ranges | at most 15 % | 8.777 | ss_cold | +6.223 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `offset_loop` | Offset-cancellation loop: undershoot of the recovery after a step of the mean photocurrent, both ranges | at most 15 % | 0 | tt | +15 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `noise_hi` | Input-referred noise, high range, 1 to 300 MHz, estimated from .noise | at most 150 nA rms | 73.58 | ff_hot | +76.42 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `power` | Supply power | at most 15 mW | 7.194 | tt | +7.806 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `out_cm` | Buffer output common mode, each output | at least 1.2 V | 1.261 | ss_hot | +0.06133 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `model_bw` | Model minus transistor high-range bandwidth, over the transistor's | -10 to 10 % | -3.983 | ff_cold | +6.017 | met | model |

| Row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `tz_hi` | 73.66 (+7.656) | 74.95 (+8.954) | 74.48 (+8.48) | 72.48 (+6.48) | 72.12 (+6.123) |
| `bw_hi` | 518.6 (+318.6) | 412.8 (+212.8) | 461.6 (+261.6) | 561.8 (+361.8) | 682.6 (+482.6) |
| `tz_lo` | 57.85 (+3.849) | 59.42 (+5.417) | 59.94 (+5.936) | 56.41 (+2.406) | 56.19 (+2.191) |
| `bw_lo` | 999.9 (+699.9) | 827.8 (+527.8) | 951.6 (+651.6) | 1051 (+750.9) | 1301 (+1001) |
| `tz_hi_stretch` | 73.66 (+3.656) | 74.95 (+4.954) | 74.48 (+4.48) | 72.48 (+2.48) | 72.12 (+2.123) |
| `hp_hi` | 41.84 to 96.49 (+103.5) | 31.4 to 71.23 (+128.8) | 49.58 to 114.9 (+85.08) | 37.2 to 85.4 (+114.6) | 58.96 to 137.7 (+62.28) |
| `hp_lo` | 45.89 to 92.53 (+107.5) | 35.54 to 62.91 (+137.1) | 70.2 to 148 (+52.04) | 36.58 to 68.92 (+131.1) | 65.35 to 140.6 (+59.4) |
| `eye_hi_tt` | 99.01 (+39.01) |  |  |  |  |
| `eye_lo_tt` | 98.77 (+38.77) |  |  |  |  |
| `eye_hi` | 99.01 (+39.01) | 99.08 (+39.08) | 99.19 (+39.19) | 98.19 (+38.19) | 98.94 (+38.94) |
| `eye_lo` | 98.77 (+38.77) | 98.92 (+38.92) | 98.8 (+38.8) | 97.89 (+37.89) | 98.64 (+38.64) |
| `offset` | -4.601 to 4.662 (+1.338) | -4.758 to 4.812 (+1.188) | -4.574 to 4.61 (+1.39) | -4.613 to 4.662 (+1.338) | -4.482 to 4.542 (+1.458) |
| `finger_loops` | 0.001788 (+0.4982) | 0.001767 (+0.4982) | 0.001751 (+0.4982) | 0.001786 (+0.4982) | 0.001699 (+0.4983) |
| `kick` | 2.885e-07 to 5.605e-07 (+1) | 8.387e-08 to 1.167e-07 (+1) | 1.18e-07 to 4.321e-07 (+1) | 7.189e-07 to 9.08e-07 (+1) | 5.622e-06 to 7.624e-06 (+1) |
| `step` | 0.0106 to 6.714 (+8.286) | 0 to 5.338 (+9.662) | 4.543 to 8.777 (+6.223) | 0 to 8.428 (+6.572) | 1.425 to 7.543 (+7.457) |
| `offset_loop` | 0 (+15) | 0 (+15) | 0 (+15) | 0 (+15) | 0 (+15) |
| `noise_hi` | 65.57 (+84.43) | 66.85 (+83.15) | 57.38 (+92.62) | 73.58 (+76.42) | 63.62 (+86.38) |
| `power` | 7.114 to 7.194 (+7.806) |  |  |  |  |
| `out_cm` | 1.334 (+0.1343) | 1.261 (+0.06133) | 1.329 (+0.1288) | 1.342 (+0.1416) | 1.41 (+0.2097) |
| `model_bw` | -3.556 (+6.444) | -2.825 (+7.175) | -1.932 (+8.068) | -3.76 (+6.24) | -3.983 (+6.017) |

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_polarity` | Sign of the mid-band transimpedance, both ranges | at least 0.5 | 1 | tt | +0.5 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `source_headroom` | Follower current source Vsd above Vdsat with the low-range zero level applied | at least 0.15 V | 0.1753 | ss_cold | +0.02525 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `sink_margin` | Level-shift sinks Vds above Vdsat on a low-range one (100 to 200 uA), both sinks | at least 0.1 V | 0.1194 | ss_cold | +0.01936 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `follower_current` | Follower current, both ranges | at least 150 uA | 250 | ss_cold | +99.99 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `return_q` | Ground-return Q at 1, 10, 40 and 100 GHz, both returns | 20 to 45 | 29.29 | tt | +9.292 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `node_q` | Q of the least damped pole pair fitted at any finger source or TIA input, single return, high range | at most 5 | 1.647 | ss_hot | +3.353 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `finger_loops_lo` | Largest \|T\| of any inter-finger loop where its phase crosses zero, single return, low range | at most 0.5 | 0.001788 | tt | +0.4982 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `node_q_lo` | Q of the least damped pole pair fitted at any finger source or TIA input, single return, low range | at most 5 | 1.641 | ss_hot | +3.359 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `finger_loops_split` | Largest \|T\| of any inter-finger loop where its phase crosses zero, split return of two 0.44 nH halves, both ranges | at most 0.5 | 0.001771 | tt | +0.4982 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `node_q_split` | Q of the least damped pole pair fitted at any finger source or TIA input, split return, both ranges | at most 5 | 1.648 | ss_hot | +3.352 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `kick_swing` | Kicked finger source swing in its first 20 ps, high range, both TIAs | at most 5 mV | 3.712 | ff_hot | +1.288 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `kick_over_tol` | High range, early finger peak after the kick over the solver's current tolerance (reltol 1e-7 of the finger bias plus abstol) | at least 20 | 65.62 | ff_cold | +45.62 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `kick_lo` | Low range: each finger current after a picosecond kick, late envelope over early envelope (below 1 is decaying) | at most 1 | 4.326e-06 | ff_cold | +1 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `kick_swing_lo` | Low range, both TIAs: kicked finger source swing in its first 20 ps | at most 5 mV | 3.709 | ff_hot | +1.291 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `kick_over_tol_lo` | Low range: early finger peak after the kick over the solver's current tolerance | at least 20 | 156 | ff_cold | +136 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `startup` | Time after a 1 us supply ramp until the outputs hold within 2 mV (differential) and 10 mV (mean) of balance, both ranges | at most 25 us | 13.95 | ss_hot | +11.05 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `servo_pair_margin` | Common-mode servo input pair and its tail source xst, Vds above Vdsat, both ranges | at least 0.1 V | 0.1593 | ss_cold | +0.0593 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `eye_hi_zero` | High range, PRBS7 at 20 uA pp | at least 60 % | 97.52 | ff_hot | +37.52 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `eye_lo_zero` | Low range, PRBS7 at 200 uA pp | at least 60 % | 96.97 | ff_cold | +36.97 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `correction_lo` | Low range: current that the offset loop's sink carries beyond the photocurrent and the standing sink, 3 sigma about the mean of 30 samples, 3sigma of 30 samples | -15 to 15 uA | -14.26 | ff_cold | +0.7444 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `supply_lf` | Largest gain from vdd to v(outp, outn), 10 kHz to 10 MHz | at most -30 dB | -36.1 | ss_hot | +6.098 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `supply_hf` | Largest gain from vdd to v(outp, outn), 10 MHz to 1 GHz, where the dummy capacitor's tolerance against the photodiode's fixed 150 fF sets a floor of -11.4 to -12.6 dB at the capacitor corners | at most -10 dB | -12.14 | ss_cold | +2.143 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `supply_step` | Largest differential excursion after a 20 mV supply step with a 1 ns edge | at most 3 mV | 2.382 | ss_cold | +0.6177 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `pm_main_hi` | Main TIA loop, high range, broken at the gates of the eight input fingers on iin | at least 45 deg | 59.27 | ff_cold | +14.27 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `pm_main_lo` | Main TIA loop, low range, broken at the gates of the eight input fingers on iin | at least 45 deg | 52.71 | ss_cold | +7.713 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `pm_replica_hi` | Replica TIA loop, high range, broken at the gates of the eight input fingers on idum | at least 45 deg | 59.98 | ff_cold | +14.98 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `pm_replica_lo` | Replica TIA loop, low range, broken at the gates of the eight input fingers on idum | at least 45 deg | 51.79 | ss_cold | +6.788 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `pm_offset_hi` | Offset-cancellation loop, high range, broken at the gate of the input sink xsink on ctl | at least 45 deg | 87.81 | ff_hot | +42.81 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `pm_offset_lo` | Offset-cancellation loop, low range, broken at the gate of the input sink xsink on ctl | at least 45 deg | 87.74 | ff_hot | +42.74 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `pm_servo_hi` | Common-mode servo, high range, broken at the gate of the servo pair device xsb on cm | at least 45 deg | 59.96 | ss_cold | +14.96 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `pm_servo_lo` | Common-mode servo, low range, broken at the gate of the servo pair device xsb on cm | at least 45 deg | 60.05 | ss_cold | +15.05 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `model_tz_hi` | High range transimpedance of the model fitted at that corner | at least 66 dBohm | 72.13 | ff_cold | +6.129 | met | model |
| `model_bw_hi` | High range -3 dB bandwidth of the model fitted at that corner | at least 200 MHz | 401.1 | ss_hot | +201.1 | met | model |
| `model_tz_lo` | Low range transimpedance of the model fitted at that corner | at least 54 dBohm | 56.19 | ff_cold | +2.194 | met | model |
| `model_bw_lo` | Low range -3 dB bandwidth of the model fitted at that corner | at least 300 MHz | 784.8 | ss_hot | +484.8 | met | model |
| `model_hp_hi` | High-pass corner, high range, of the model fitted at that corner | at most 200 kHz | 96.13 | ff_cold | +103.9 | met | model |
| `model_hp_lo` | High-pass corner, low range, of the model fitted at that corner | at most 200 kHz | 115.8 | ss_cold | +84.16 | met | model |
| `model_noise_hi` | Input-referred noise, high range, 1 to 300 MHz, from .noise of the model fitted at that corner | at most 150 nA rms | 73.4 | ff_hot | +76.6 | met | model |
| `model_eye_hi` | Model's eye opening less the transistors', high range, PRBS7 at 20 uA pp and a 10 uA mean | -1 to 1 points | -0.9916 | ss_hot | +0.008399 | met | model |
| `model_eye_lo` | Model's eye opening less the transistors', low range, PRBS7 at 200 uA pp and a 100 uA mean | -1 to 1 points | -0.8871 | ff_cold | +0.1129 | met | model |
| `out_cm_samples` | Each output, both ranges, at the mean and dark, every one of 30 samples | at least 1.2 V | 1.251 | ss_hot | +0.051 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `source_headroom_samples` | Both follower current sources, Vsd above Vdsat on a low-range zero, on every one of 30 samples | at least 0.15 V | 0.1621 | ss_cold | +0.01211 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `sink_margin_samples` | Both level-shift sinks, Vds above Vdsat on a low-range one, on every one of 30 samples | at least 0.1 V | 0.1001 | ss_cold | +0.000139 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `servo_pair_margin_samples` | Servo pair and tail, Vds above Vdsat at the mean photocurrent, both ranges, on every one of 30 samples | at least 0.1 V | 0.1524 | ss_cold | +0.05236 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `logic_failures` | Failed checks of the controller's testbench | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `logic_unknowns` | Clock edges and checks at which range was unknown, after reset | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `logic_checks` | Checks made by the controller's testbench, so that a testbench that stops early or checks nothing fails | at least 70 | 73 | tt | +3 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `reset_failures` | Failed checks of the reset test | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `reset_unknowns` | 10 ns samples at which range was unknown, from the first assertion of rst_n with every input unknown | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `reset_checks` | Checks made by the reset test | at least 30 | 36 | tt | +6 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `setup_slack_slow` | Worst setup slack of the routed controller, 100 ns clock, 5% derate, library ss_100C_1v60 | at least 0 ns | 58.82 | tt | +58.82 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `setup_slack_fast` | Worst setup slack of the routed controller, 100 ns clock, 5% derate, library ff_n40C_1v95 | at least 0 ns | 59.59 | tt | +59.59 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `hold_slack_slow` | Worst hold slack of the routed controller, 5% derate, library ss_100C_1v60 | at least 0 ns | 0.394 | tt | +0.394 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `hold_slack_fast` | Worst hold slack of the routed controller, 5% derate, library ff_n40C_1v95 | at least 0 ns | 0.188 | tt | +0.188 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `route_drc_errors` | Violations left by the detailed router | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `antenna_violations` | Nets with antenna violations after detailed routing | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `drc_markers` | Markers of the KLayout DRC deck on the controller's final GDS | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `autorange_changes` | Range changes in each crossing of a slow ramp up through I_up, down through I_down and up again | 1 to 1 | 1 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `autorange_wrong` | Range changes in the wrong direction in each crossing of the ramps | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `autorange_settle` | Settling of v(outp, outn) to 1 mV after each change on the ramps | at most 25.6 us | 12.54 | ss_hot | +13.06 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `autorange_up_at` | Mean photocurrent at each change to the low range, ramp of 0.25 uA/us | 48 to 58 uA | 50.38 | ff_cold | +2.377 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `autorange_down_at` | Mean photocurrent at the change to the high range, ramp of 0.25 uA/us | 28 to 36 uA | 28.81 | ff_hot | +0.8107 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `autorange_mismatch_changes` | Range changes in each crossing, with a bench current of 15 uA of either sign at the replica input | 1 to 1 | 1 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `autorange_mismatch_wrong` | Range changes in the wrong direction, with the bench current of either sign | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `autorange_mismatch_settle` | Settling of v(outp, outn) to 1 mV after each change, with the bench current of either sign | at most 25.6 us | 12.57 | ss_hot | +13.03 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `plateau_up_quiet` | Range changes with PRBS7 on a mean 2 uA under the part's I_up, high range, after the hold-off | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `plateau_up_changes` | Range changes with PRBS7 on a mean 2 uA over the part's I_up, through the hold-off and two debounce periods | 1 to 1 | 1 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `plateau_up_wrong` | Range changes in the wrong direction on the plateaus about I_up | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `plateau_down_quiet` | Range changes with PRBS7 on a mean 2 uA over the part's I_down, low range, after the hold-off that follows the mode change | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `plateau_down_changes` | Range changes at reset's release in manual mode, and with PRBS7 on a mean 2 uA under the part's I_down through the hold-off and two debounce periods | 1 to 1 | 1 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `plateau_down_wrong` | Range changes in the wrong direction on the plateaus about I_down | 0 to 0 | 0 | tt | +0 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `plateau_settle` | Settling of v(outp, outn) to 1 mV after the change on the plateau over I_up | at most 25.6 us | 12.58 | ss_hot | +13.02 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `plateau_down_settle` | Settling of v(outp, outn) to 1 mV after the change on the plateau under I_down, and after the change at reset's release | at most 25.6 us | 11.91 | ss_hot | +13.69 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `detect_up` | High range: mean photocurrent at which up asserts, with the offset loop closed | 48 to 56 uA | 49.55 | ff_cold | +1.547 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `detect_down` | Low range: mean photocurrent at which down asserts, with the offset loop closed | 29.6 to 36 uA | 30.19 | ff_hot | +0.5875 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `detect_hysteresis` | Up less down trip point | at least 15 uA | 16.58 | ss_cold | +1.578 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `detect_up_railed` | High range at 300 uA of mean photocurrent, ctl railed at vdd | at least 0.5 | 1 | tt | +0.5 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `detect_up_samples` | High range: up trip point, 3 sigma about the mean of 30 samples, within the high range's span, 3sigma of 30 samples | 40 to 65 uA | 42.78 | ff_cold | +2.775 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `detect_down_samples` | Low range: down trip point, 3 sigma about the mean of 30 samples, within the low range's span, 3sigma of 30 samples | 15 to 50 uA | 48.35 | ss_cold | +1.645 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |
| `detect_hysteresis_samples` | Up less down trip point on every one of 30 samples, so that no part changes range back and forth | at least 0 uA | 9.547 | ss_cold | +9.547 | met | extracted core and buffer and offset loop and bias (C only), other blocks schematic |

| Row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `tz_polarity` | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) |
| `source_headroom` | 0.2587 (+0.1087) | 0.2112 (+0.06124) | 0.1753 (+0.02525) | 0.3361 (+0.1861) | 0.3057 (+0.1557) |
| `sink_margin` | 0.3025 to 0.3838 (+0.2025) | 0.2822 to 0.3795 (+0.1822) | 0.1194 to 0.2189 (+0.01936) | 0.4832 to 0.5536 (+0.3832) | 0.318 to 0.3852 (+0.218) |
| `follower_current` | 272.5 (+122.5) | 274 (+124) | 250 (+99.99) | 290.1 (+140.1) | 267.4 (+117.4) |
| `return_q` | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) |
| `node_q` | 1.496 (+3.504) | 1.647 (+3.353) | 1.462 (+3.538) | 1.49 (+3.51) | 1.14 (+3.86) |
| `finger_loops_lo` | 0.001788 (+0.4982) | 0.001768 (+0.4982) | 0.001754 (+0.4982) | 0.001787 (+0.4982) | 0.001715 (+0.4983) |
| `node_q_lo` | 1.479 (+3.521) | 1.641 (+3.359) | 1.465 (+3.535) | 1.457 (+3.543) | 1.098 (+3.902) |
| `finger_loops_split` | 0.00177 to 0.001771 (+0.4982) | 0.00175 (+0.4983) | 0.001733 to 0.001736 (+0.4983) | 0.001768 to 0.001769 (+0.4982) | 0.001681 to 0.001699 (+0.4983) |
| `node_q_split` | 1.482 to 1.497 (+3.503) | 1.643 to 1.648 (+3.352) | 1.463 to 1.466 (+3.534) | 1.46 to 1.494 (+3.506) | 1.101 to 1.143 (+3.857) |
| `kick_swing` | 2.841 to 3.497 (+1.503) | 2.617 to 3.264 (+1.736) | 2.692 to 3.336 (+1.664) | 3.045 to 3.712 (+1.288) | 3.009 to 3.665 (+1.335) |
| `kick_over_tol` | 439 to 468 (+419) | 1051 to 1119 (+1031) | 567 to 613.1 (+547) | 214.2 to 222.7 (+194.2) | 65.62 to 67.3 (+45.62) |
| `kick_lo` | 1.487e-06 to 1.673e-06 (+1) | 1.852e-07 to 2.335e-07 (+1) | 1.169e-06 to 1.249e-06 (+1) | 2.24e-06 to 2.722e-06 (+1) | 3.297e-06 to 4.326e-06 (+1) |
| `kick_swing_lo` | 2.839 to 3.496 (+1.504) | 2.616 to 3.263 (+1.737) | 2.692 to 3.336 (+1.664) | 3.041 to 3.709 (+1.291) | 3.004 to 3.661 (+1.339) |
| `kick_over_tol_lo` | 395.8 to 421.5 (+375.8) | 1019 to 1077 (+998.6) | 543.5 to 588.4 (+523.5) | 168.3 to 188.2 (+148.3) | 156 to 157.9 (+136) |
| `startup` | 7.655 to 10.45 (+14.55) | 9.696 to 13.95 (+11.05) | 9.25 to 9.95 (+15.05) | 7.843 to 11.89 (+13.11) | 5.89 to 7.39 (+17.61) |
| `servo_pair_margin` | 0.2737 to 0.3576 (+0.1737) | 0.2214 to 0.3917 (+0.1214) | 0.1593 to 0.2519 (+0.0593) | 0.2934 to 0.5611 (+0.1934) | 0.2722 to 0.3251 (+0.1722) |
| `eye_hi_zero` | 98.11 (+38.11) | 98.4 (+38.4) | 98.28 (+38.28) | 97.52 (+37.52) | 97.68 (+37.68) |
| `eye_lo_zero` | 97.4 (+37.4) | 97.64 (+37.64) | 97.18 (+37.18) | 97.34 (+37.34) | 96.97 (+36.97) |
| `correction_lo` | -11.91 to 9.61 (+3.092) | -9.988 to 8.138 (+5.012) | -10.54 to 8.353 (+4.457) | -13.04 to 10.76 (+1.961) | -14.26 to 11.36 (+0.7444) |
| `supply_lf` | -41.63 to -38.68 (+8.683) | -41.36 to -36.1 (+6.098) | -38.5 to -36.57 (+6.572) | -43.56 to -40.09 (+10.09) | -41.22 to -39.79 (+9.79) |
| `supply_hf` | -34.72 to -28.58 (+18.58) | -20.72 to -12.56 (+2.56) | -18.58 to -12.14 (+2.143) | -27.15 to -16.1 (+6.101) | -25.77 to -14.63 (+4.631) |
| `supply_step` | 0.1865 to 0.4593 (+2.541) | 0.6118 to 2.362 (+0.6381) | 0.7089 to 2.382 (+0.6177) | 0.1528 to 1.111 (+1.889) | 0.2014 to 1.168 (+1.832) |
| `pm_main_hi` | 60.31 (+15.31) | 62.99 (+17.99) | 62.87 (+17.87) | 59.79 (+14.79) | 59.27 (+14.27) |
| `pm_main_lo` | 53.72 (+8.724) | 55.05 (+10.05) | 52.71 (+7.713) | 53.8 (+8.803) | 52.83 (+7.827) |
| `pm_replica_hi` | 60.58 (+15.58) | 62.79 (+17.79) | 62.66 (+17.66) | 60.43 (+15.43) | 59.98 (+14.98) |
| `pm_replica_lo` | 53.54 (+8.538) | 54.25 (+9.25) | 51.79 (+6.788) | 54.04 (+9.044) | 53.17 (+8.173) |
| `pm_offset_hi` | 88.34 (+43.34) | 88.5 (+43.5) | 89.3 (+44.3) | 87.81 (+42.81) | 88.31 (+43.31) |
| `pm_offset_lo` | 88 (+43) | 88.26 (+43.26) | 88.71 (+43.71) | 87.74 (+42.74) | 87.78 (+42.78) |
| `pm_servo_hi` | 71.28 (+26.28) | 74 (+29) | 59.96 (+14.96) | 79.99 (+34.99) | 66.86 (+21.86) |
| `pm_servo_lo` | 71.52 (+26.52) | 74.21 (+29.21) | 60.05 (+15.05) | 80.29 (+35.29) | 67.12 (+22.12) |
| `model_tz_hi` | 73.67 (+7.669) | 74.96 (+8.964) | 74.41 (+8.41) | 72.48 (+6.477) | 72.13 (+6.129) |
| `model_bw_hi` | 500.2 (+300.2) | 401.1 (+201.1) | 452.7 (+252.7) | 540.7 (+340.7) | 655.4 (+455.4) |
| `model_tz_lo` | 57.86 (+3.865) | 59.43 (+5.434) | 59.91 (+5.905) | 56.41 (+2.41) | 56.19 (+2.194) |
| `model_bw_lo` | 944.3 (+644.3) | 784.8 (+484.8) | 908.8 (+608.8) | 988.4 (+688.4) | 1227 (+927.5) |
| `model_hp_hi` | 68.77 (+131.2) | 52.24 (+147.8) | 80.85 (+119.2) | 60.55 (+139.5) | 96.13 (+103.9) |
| `model_hp_lo` | 74.02 (+126) | 54.85 (+145.1) | 115.8 (+84.16) | 56.88 (+143.1) | 109.1 (+90.92) |
| `model_noise_hi` | 65.33 (+84.67) | 66.76 (+83.24) | 57.2 (+92.8) | 73.4 (+76.6) | 63.1 (+86.9) |
| `model_eye_hi` | -0.5197 (+0.4803) | -0.9916 (+0.008399) | -0.1546 (+0.8454) | -0.1118 (+0.8882) | -0.5058 (+0.4942) |
| `model_eye_lo` | -0.868 (+0.132) | -0.782 (+0.218) | -0.6243 (+0.3757) | -0.7386 (+0.2614) | -0.8871 (+0.1129) |
| `out_cm_samples` | 1.324 to 1.344 (+0.1237) | 1.251 to 1.271 (+0.051) | 1.319 to 1.338 (+0.1188) | 1.331 to 1.352 (+0.1307) | 1.399 to 1.42 (+0.199) |
| `source_headroom_samples` | 0.2441 to 0.3428 (+0.09411) | 0.1968 to 0.3105 (+0.04685) | 0.1621 to 0.2782 (+0.01211) | 0.3215 to 0.4103 (+0.1715) | 0.291 to 0.3766 (+0.141) |
| `sink_margin_samples` | 0.2818 to 0.3899 (+0.1818) | 0.261 to 0.3853 (+0.161) | 0.1001 to 0.223 (+0.000139) | 0.4614 to 0.5616 (+0.3614) | 0.298 to 0.3918 (+0.198) |
| `servo_pair_margin_samples` | 0.2604 to 0.3617 (+0.1604) | 0.208 to 0.395 (+0.108) | 0.1524 to 0.2623 (+0.05236) | 0.2798 to 0.5647 (+0.1798) | 0.2652 to 0.3362 (+0.1652) |
| `logic_failures` | 0 (+0) |  |  |  |  |
| `logic_unknowns` | 0 (+0) |  |  |  |  |
| `logic_checks` | 73 (+3) |  |  |  |  |
| `reset_failures` | 0 (+0) |  |  |  |  |
| `reset_unknowns` | 0 (+0) |  |  |  |  |
| `reset_checks` | 36 (+6) |  |  |  |  |
| `setup_slack_slow` | 58.82 (+58.82) |  |  |  |  |
| `setup_slack_fast` | 59.59 (+59.59) |  |  |  |  |
| `hold_slack_slow` | 0.394 (+0.394) |  |  |  |  |
| `hold_slack_fast` | 0.188 (+0.188) |  |  |  |  |
| `route_drc_errors` | 0 (+0) |  |  |  |  |
| `antenna_violations` | 0 (+0) |  |  |  |  |
| `drc_markers` | 0 (+0) |  |  |  |  |
| `autorange_changes` | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) |
| `autorange_wrong` | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| `autorange_settle` | 7.097 to 9.094 (+16.51) | 9.83 to 12.54 (+13.06) | 7.217 to 7.225 (+18.38) | 6.874 to 10.12 (+15.48) | 4.851 to 6.025 (+19.58) |
| `autorange_up_at` | 50.85 to 50.86 (+2.854) | 51.64 to 51.66 (+3.638) | 51.96 to 51.97 (+3.958) | 50.74 to 50.75 (+2.744) | 50.38 (+2.377) |
| `autorange_down_at` | 30.63 (+2.63) | 31.46 (+3.457) | 33.59 (+2.408) | 28.81 (+0.8107) | 30.13 (+2.131) |
| `autorange_mismatch_changes` | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) |
| `autorange_mismatch_wrong` | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| `autorange_mismatch_settle` | 7.065 to 9.111 (+16.49) | 9.785 to 12.57 (+13.03) | 7.178 to 7.278 (+18.32) | 6.853 to 10.14 (+15.46) | 4.834 to 6.034 (+19.57) |
| `plateau_up_quiet` | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| `plateau_up_changes` | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) |
| `plateau_up_wrong` | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| `plateau_down_quiet` | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| `plateau_down_changes` | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) | 1 (+0) |
| `plateau_down_wrong` | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) | 0 (+0) |
| `plateau_settle` | 9.55 (+16.05) | 12.58 (+13.02) | 9.549 (+16.05) | 10.16 (+15.44) | 9.849 (+15.75) |
| `plateau_down_settle` | 8.646 to 8.651 (+16.95) | 10.09 to 11.91 (+13.69) | 7.024 to 9.251 (+16.35) | 8.251 to 9.166 (+16.43) | 5.74 to 9.25 (+16.35) |
| `detect_up` | 49.92 (+1.922) | 50.67 (+2.672) | 51.14 (+3.141) | 49.83 (+1.828) | 49.55 (+1.547) |
| `detect_down` | 31.81 (+2.212) | 32.94 (+3.062) | 34.56 (+1.438) | 30.19 (+0.5875) | 31.06 (+1.462) |
| `detect_hysteresis` | 18.11 (+3.109) | 17.73 (+2.734) | 16.58 (+1.578) | 19.64 (+4.641) | 18.48 (+3.484) |
| `detect_up_railed` | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) |
| `detect_up_samples` |  |  | 43.13 to 60.63 (+3.13) |  | 42.78 to 57.31 (+2.775) |
| `detect_down_samples` |  |  | 23.37 to 48.35 (+1.645) |  | 17.47 to 47.83 (+2.174) |
| `detect_hysteresis_samples` |  |  | 9.547 to 23.58 (+9.547) |  | 9.578 to 26.7 (+9.578) |

#### Figures without a limit

| Figure | Quantity | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| `dcstep.loop_tau_hi_us` | Offset-loop time constant, high range | us | 2.203 | 2.894 | 1.987 | 2.395 | 1.575 |
| `dcstep.loop_tau_lo_us` | Offset-loop time constant, low range | us | 2.028 | 2.744 | 1.412 | 2.52 | 1.375 |
| `dcstep.recover_hi_to_lo_us` | Settling to 1 mV after a change from the high to the low range | us | 5.371 | 7.288 | 5.547 | 3.224 | 3.804 |
| `dcstep.recover_lo_to_hi_us` | Settling to 1 mV after a change from the low to the high range | us | 5.129 | 6.957 | 5.726 | 3.938 | 3.658 |
| `noise.noise_out_uv` | Output noise of v(outp, outn), high range, 1 to 300 MHz | uV rms | 313.3 | 359 | 296.5 | 309.5 | 256.3 |
| `ac.gd_var_hi_ps` | Group-delay variation, high range, 10 MHz to the -3 dB edge | ps pp | 181.5 | 110.7 | 228.1 | 350.6 | 167 |
| `ac.gd_var_lo_ps` | Group-delay variation, low range, 10 MHz to the -3 dB edge | ps pp | 124.1 | 115.3 | 270.5 | 234.5 | 104.6 |
| `eye.eye_hi_dj_ps` | Deterministic jitter of the PRBS7 eye at 0 V, high range, 20 uA pp | ps pp | 41.02 | 38.13 | 48.48 | 40 | 30.49 |
| `eye.eye_lo_dj_ps` | Deterministic jitter of the PRBS7 eye at 0 V, low range, 200 uA pp | ps pp | 57.21 | 69.73 | 96.36 | 42.96 | 44.53 |
| `autorange_ramps.found_up_ua` | I_up: mean photocurrent at which up trips, range held | uA | 49.97 | 50.64 | 51.11 | 49.84 | 49.61 |
| `autorange_ramps.found_down_ua` | I_down: mean photocurrent at which down trips, range held | uA | 31.9 | 33.16 | 34.65 | 30.25 | 31.14 |
| `autorange_ramps.ramps_up_ua` | Mean photocurrent at each change to the low range, ramp of 0.25 uA/us with the controller acting | uA | 50.85 to 50.86 | 51.64 to 51.66 | 51.96 to 51.97 | 50.74 to 50.75 | 50.38 |
| `autorange_ramps.ramps_down_ua` | Mean photocurrent at the change to the high range, ramp of 0.25 uA/us with the controller acting | uA | 30.63 | 31.46 | 33.59 | 28.81 | 30.13 |
| `autorange_mismatch.plus_up_1_at_ua` | As above, to the low range, with 15 uA more in the sink | uA | 35.81 | 36.66 | 36.97 | 35.72 | 35.38 |
| `autorange_mismatch.plus_down_1_at_ua` | As above, to the high range, with 15 uA more in the sink | uA | 15.6 | 16.46 | 18.59 | 13.79 | 15.13 |
| `autorange_mismatch.minus_up_1_at_ua` | As above, to the low range, with 15 uA less in the sink | uA | 65.86 | 66.66 | 66.97 | 65.75 | 65.38 |
| `autorange_mismatch.minus_down_1_at_ua` | As above, to the high range, with 15 uA less in the sink | uA | 45.63 | 46.51 | 48.62 | 43.81 | 45.16 |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed<br>limits: 0 locked limits files of this name are not included |
| rebuilt | pass | benches/lib/prbs7.spice: equals build/generated/prbs7.spice<br>benches/loops.sp: equals build/generated/loops.sp<br>benches/loops_lo.sp: equals build/generated/loops_lo.sp<br>benches/loops_split.sp: equals build/generated/loops_split.sp<br>benches/kick.sp: equals build/generated/kick.sp<br>benches/kick_lo.sp: equals build/generated/kick_lo.sp |
| faults | pass | debounce_not_cleared: caught by spec:logic_failures: 10 (at least 0, at most 0) at tt<br>swap_ota_inputs: caught by spec:offset_loop: 100 % (at most 15) at tt; 5 values from 100 to 100, 5 outside<br>gate_feed_rings: caught by spec:node_q: 153.018 (at most 5) at tt; 5 values from -107.58 to 153.02, 3 outside<br>gate_feed_oscillates: caught by spec:finger_loops: 1 (at most 0.5) at tt; 10 values from 7.5046e-05 to 1, 5 outside<br>gate_feed_oscillates_kick: caught by spec:kick: 2 (at most 1) at tt; 5 values from 2 to 2, 5 outside<br>small_integrating_cap: caught by spec:model_hp_hi: 278.491 kHz (at most 200) at ff_cold; 5 values from 149.4 to 278.49, 2 outside |

### Configuration `malor_core`

Run: CI run of .ci/run on a clean clone, 2026-12-24 07:22 UTC, in `build/signoff/malor_core`. Verdict of the run: PASS. Its figures come from the extracted core alone, except those of rows whose source is the model.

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

Run: CI run of .ci/run on a clean clone, 2026-12-24 07:22 UTC, in `build/signoff/malor_buffer`. Verdict of the run: PASS. Its figures come from the extracted buffer alone, except those of rows whose source is the model.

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

Run: CI run of .ci/run on a clean clone, 2026-12-24 07:22 UTC, in `build/signoff/malor_offset_loop`. Verdict of the run: PASS. Its figures come from the extracted offset loop alone, except those of rows whose source is the model.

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

Run: CI run of .ci/run on a clean clone, 2026-12-24 07:22 UTC, in `build/signoff/malor_bias`. Verdict of the run: PASS. Its figures come from the extracted bias alone, except those of rows whose source is the model.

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
