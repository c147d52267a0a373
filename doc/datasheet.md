# MALOR datasheet

MALOR is a pseudo-differential transimpedance front end for a 500 Mb/s optical receiver on SKY130. A main TIA
takes the photodiode current and an identical replica TIA on a dummy input of equal capacitance sets the
reference. A PMOS source-follower pair drives the limiting amplifier, and an offset-cancellation loop sinks the
mean photocurrent at the main input, so the output needs no trim. A pin selects one of two transimpedance
ranges. Each TIA's input device is eight separate finger instances whose sources are brought out as pins and
returned to ground by the testbench through the modelled source bus and return inductance.

```
 vpd ─── photodiode cathode (user's bias), and the return of the replica's dummy photodiode
 iin ─┬─► main TIA (M1: 8 fingers, cascode, PMOS load, Rf ‖ Cf ‖ (R2 + switch)) ─ om ─► level shift ─► PMOS SF ─ outn ─┬─► limiter
 PD   │                                                                                                                  │
150 fF└─◄ sink ◄─ ctl ◄─ folded two-stage Miller OTA, vss-referenced output ◄─ outp − outn ─────────────────────────────┤
            └─► ctl pin, for a range detector                                                                            │
 idum ┬─◄ standing sink (5 uA, 20 uA in the low range)                                                                   │
150 fF└─► replica TIA (identical, same range) ──────────────────── or ─► level shift ─► PMOS SF ─ outp ─┴─► limiter
 rng  ─► range switches, standing sink            common-mode servo ─► both level-shift sinks (target tracks threshold)
 iref ─► bias mirrors ─► every block              sm1..sm8, sr1..sr8 (finger sources) ─► ground return (testbench)
```

The transimpedance is v(outp, outn) over the main input current. A rise of photocurrent raises v(outp, outn), so
a one is the high level at the limiter. All four blocks are drawn, and every figure of the front end below is
simulated on their extracted netlists (capacitance only), with only the block-to-block wiring of the parent
estimated.

## Supply rejection

The front end is pseudo-differential, so it rejects the supply only where main and replica see it alike. The
offset loop's OTA has its output node ctl, its Miller capacitor and its driver referenced to vss, like the sink they
drive, and the replica's 150 fF dummy returns to `vpd`, which the user ties to the photodiode cathode's node. With
the cathode and `vpd` on an unfiltered vdd (the `supply` testbench) the gain from vdd to v(outp, outn) stays below
-30 dB up to 10 MHz and below -10 dB up to 1 GHz, and a 20 mV supply step moves the output by less than 3 mV. Above
10 MHz the floor is set by the kit's MIM tolerance against the photodiode's own capacitance, -11.4 to -12.6 dB at the
capacitor corners (`doc/notes/supply-dummy-capacitor-floor.md`). A filtered cathode bias removes that floor.

## Pins

The pins are those of `malor_afe` in `cells/malor_afe.spice`.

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
| `ctl` | output | the offset loop's sink gate, for a range detector | leave unconnected; 0.75 to 0.81 V at the high range's 10 uA mean, 1.11 to 1.26 V at the low range's 100 uA |
| `sm1` to `sm8` | ground return | sources of the main TIA's input fingers | tied to vss through the source bus and return |
| `sr1` to `sr8` | ground return | sources of the replica TIA's input fingers | as `sm1` to `sm8` |

The replica's dummy input `idum` is internal and carries its own 150 fF.

## Operating conditions

The testbenches hold the front end in the conditions below, and every figure in the tables is taken in them.

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V, 1.80 V typical |
| Temperature | -40 to 85 C, 27 C typical |
| Photodiode | current source with 150 fF and 100 MOhm in parallel, cathode and `vpd` on one source at vdd, anode to `iin` |
| Mean photocurrent | 10 uA in the high range, 100 uA in the low range |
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
deviations of 30 fixed-seed mismatch samples, each the worst of four cases (both ranges, lit and dark). A stretch
row gates nothing, and an open row is listed with the reason that the project's open items give for it. The
figures that no row holds, such as the offset-loop time constants and the recovery after a range change, are
read from the testbench logs of the same run and follow the rows.

<!-- BEGIN GENERATED TABLES: written by malor/datasheet.py from CI run of .ci/run on a clean clone, 2026-12-23 09:52 UTC (build/signoff/malor, build/signoff/malor_core); edit the text outside these markers -->

### Configuration `malor`

Run: CI run of .ci/run on a clean clone, 2026-12-23 09:52 UTC, in `build/signoff/malor`. Verdict of the run: PASS. Its figures come from the extracted core (C only), other blocks schematic, except those of rows whose source is the model.

#### The specification's rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_hi` | High range transimpedance | at least 66 dBohm | 72.09 | ff_cold | +6.088 | met | extracted core (C only), other blocks schematic |
| `bw_hi` | High range -3 dB bandwidth | at least 200 MHz | 430.7 | ss_hot | +230.7 | met | extracted core (C only), other blocks schematic |
| `tz_lo` | Low range transimpedance | at least 54 dBohm | 56.16 | ff_cold | +2.163 | met | extracted core (C only), other blocks schematic |
| `bw_lo` | Low range -3 dB bandwidth | at least 300 MHz | 1073 | ss_hot | +773.5 | met | extracted core (C only), other blocks schematic |
| `tz_hi_stretch` | High range transimpedance, keeping bw_hi | at least 70 dBohm | 72.09 | ff_cold | +2.088 | met, stretch, gates nothing | extracted core (C only), other blocks schematic |
| `hp_hi` | High-pass corner, high range | at most 200 kHz | 160.9 | ss_cold | +39.14 | met | extracted core (C only), other blocks schematic |
| `hp_lo` | High-pass corner, low range | at most 200 kHz | 81.49 | ss_cold | +118.5 | met | extracted core (C only), other blocks schematic |
| `eye_hi_tt` | Vertical eye opening over settled swing, high range, typical | at least 60 % | 99.59 | tt | +39.59 | met | extracted core (C only), other blocks schematic |
| `eye_lo_tt` | Vertical eye opening over settled swing, low range, typical | at least 60 % | 99.75 | tt | +39.75 | met | extracted core (C only), other blocks schematic |
| `eye_hi` | Vertical eye opening over settled swing, high range | at least 60 % | 98.45 | ss_cold | +38.45 | met | extracted core (C only), other blocks schematic |
| `eye_lo` | Vertical eye opening over settled swing, low range | at least 60 % | 97.38 | ss_cold | +37.38 | met | extracted core (C only), other blocks schematic |
| `offset` | Differential output offset, loop closed, untrimmed, 3sigma of 30 samples | -6 to 6 mV | 3.785 | ss_hot | +2.215 | met | extracted core (C only), other blocks schematic |
| `finger_loops` | Largest \|T\| of any inter-finger loop where its phase crosses zero | at most 0.5 | 0.001722 | ff_hot | +0.4983 | met | extracted core (C only), other blocks schematic |
| `kick` | Each finger current after a picosecond kick: late envelope over early envelope (below 1 is decaying) | at most 1 | 3.584e-06 | ff_cold | +1 | met | extracted core (C only), other blocks schematic |
| `step` | Main-loop step overshoot, both ranges | at most 15 % | 6.016 | ss_cold | +8.984 | met | extracted core (C only), other blocks schematic |
| `offset_loop` | Offset-cancellation loop: undershoot of the recovery after a step of the mean photocurrent, both ranges | at most 15 % | 0 | tt | +15 | met | extracted core (C only), other blocks schematic |
| `noise_hi` | Input-referred noise, high range, 1 to 300 MHz, estimated from .noise | at most 150 nA rms | 79.08 | ff_hot | +70.92 | met | extracted core (C only), other blocks schematic |
| `power` | Supply power | at most 15 mW | 7.513 | tt | +7.487 | met | extracted core (C only), other blocks schematic |
| `out_cm` | Buffer output common mode, each output | at least 1.2 V | 1.256 | ss_hot | +0.05562 | met | extracted core (C only), other blocks schematic |
| `model_bw` | Model minus transistor high-range bandwidth, over the transistor's | -10 to 10 % | 2.373 | ss_hot | +7.627 | met | model |

| Row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `tz_hi` | 73.63 (+7.634) | 74.93 (+8.927) | 74.41 (+8.415) | 72.45 (+6.452) | 72.09 (+6.088) |
| `bw_hi` | 566.6 (+366.6) | 430.7 (+230.7) | 484.2 (+284.2) | 640.4 (+440.4) | 751.6 (+551.6) |
| `tz_lo` | 57.85 (+3.848) | 59.43 (+5.432) | 60.02 (+6.021) | 56.39 (+2.385) | 56.16 (+2.163) |
| `bw_lo` | 1300 (+1000) | 1073 (+773.5) | 1241 (+941.1) | 1402 (+1102) | 1658 (+1358) |
| `tz_hi_stretch` | 73.63 (+3.634) | 74.93 (+4.927) | 74.41 (+4.415) | 72.45 (+2.452) | 72.09 (+2.088) |
| `hp_hi` | 114.2 (+85.77) | 85.47 (+114.5) | 160.9 (+39.14) | 89.36 (+110.6) | 158.3 (+41.67) |
| `hp_lo` | 47.25 (+152.8) | 34.35 (+165.6) | 81.49 (+118.5) | 34.15 (+165.9) | 69.12 (+130.9) |
| `eye_hi_tt` | 99.59 (+39.59) |  |  |  |  |
| `eye_lo_tt` | 99.75 (+39.75) |  |  |  |  |
| `eye_hi` | 99.59 (+39.59) | 98.6 (+38.6) | 98.45 (+38.45) | 98.89 (+38.89) | 99.35 (+39.35) |
| `eye_lo` | 99.75 (+39.75) | 99.69 (+39.69) | 97.38 (+37.38) | 99.31 (+39.31) | 99.78 (+39.78) |
| `offset` | -2.876 to 3.682 (+2.318) | -2.951 to 3.785 (+2.215) | -2.706 to 3.507 (+2.493) | -2.99 to 3.767 (+2.233) | -2.727 to 3.49 (+2.51) |
| `finger_loops` | 0.001718 to 0.001721 (+0.4983) | 0.001694 to 0.001696 (+0.4983) | 0.001676 to 0.00168 (+0.4983) | 0.001718 to 0.001722 (+0.4983) | 0.001636 to 0.001656 (+0.4983) |
| `kick` | 2.748e-07 to 1.934e-06 (+1) | 2.611e-08 to 1.535e-07 (+1) | 2.835e-08 to 8.643e-07 (+1) | 9.68e-07 to 1.929e-06 (+1) | 2.105e-06 to 3.584e-06 (+1) |
| `step` | 0.2616 to 4.793 (+10.21) | 0 to 3.356 (+11.64) | 0.2836 to 6.016 (+8.984) | 0 to 5.751 (+9.249) | 0.0048 to 4.723 (+10.28) |
| `offset_loop` | 0 (+15) | 0 (+15) | 0 (+15) | 0 (+15) | 0 (+15) |
| `noise_hi` | 71.37 (+78.63) | 72.32 (+77.68) | 64.08 (+85.92) | 79.08 (+70.92) | 70.2 (+79.8) |
| `power` | 7.505 to 7.513 (+7.487) |  |  |  |  |
| `out_cm` | 1.329 (+0.1285) | 1.256 (+0.05562) | 1.325 (+0.1246) | 1.333 (+0.1329) | 1.404 (+0.2043) |
| `model_bw` | 0.1713 (+9.829) | 2.373 (+7.627) | 1.556 (+8.444) | -0.9448 (+9.055) | -0.8787 (+9.121) |

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_polarity` | Sign of the mid-band transimpedance, both ranges | at least 0.5 | 1 | tt | +0.5 | met | extracted core (C only), other blocks schematic |
| `source_headroom` | Follower current source Vsd above Vdsat with the low-range zero level applied | at least 0.15 V | 0.1707 | ss_cold | +0.02074 | met | extracted core (C only), other blocks schematic |
| `follower_current` | Follower current, both ranges | at least 150 uA | 267.8 | ss_cold | +117.8 | met | extracted core (C only), other blocks schematic |
| `return_q` | Ground-return Q at 1, 10, 40 and 100 GHz, both returns | 20 to 45 | 29.29 | tt | +9.292 | met | extracted core (C only), other blocks schematic |
| `node_q` | Q of the least damped pole pair fitted at any finger source or TIA input, single return, both ranges | at most 5 | 1.597 | ss_hot | +3.403 | met | extracted core (C only), other blocks schematic |
| `kick_swing` | Kicked finger source swing in its first 20 ps, both ranges and both TIAs | at most 5 mV | 3.715 | ff_hot | +1.285 | met | extracted core (C only), other blocks schematic |
| `kick_over_tol` | Early finger peak after the kick over the solver's current tolerance (reltol 1e-7 of the finger bias plus abstol) | at least 20 | 119.9 | ff_cold | +99.94 | met | extracted core (C only), other blocks schematic |
| `startup` | Time after a 1 us supply ramp until the outputs hold within 2 mV (differential) and 10 mV (mean) of balance, both ranges | at most 25 us | 16.21 | ff_hot | +8.788 | met | extracted core (C only), other blocks schematic |
| `servo_pair_margin` | Common-mode servo input pair Vds above Vdsat, both devices, both ranges | at least 0.1 V | 0.2082 | ss_cold | +0.1082 | met | extracted core (C only), other blocks schematic |
| `pm_main_hi` | Main TIA loop, high range, broken at the gates of the eight input fingers on iin | at least 45 deg | 67.85 | ff_cold | +22.85 | met | extracted core (C only), other blocks schematic |
| `pm_main_lo` | Main TIA loop, low range, broken at the gates of the eight input fingers on iin | at least 45 deg | 56.48 | ss_cold | +11.48 | met | extracted core (C only), other blocks schematic |
| `pm_replica_hi` | Replica TIA loop, high range, broken at the gates of the eight input fingers on idum | at least 45 deg | 67.87 | ff_cold | +22.87 | met | extracted core (C only), other blocks schematic |
| `pm_replica_lo` | Replica TIA loop, low range, broken at the gates of the eight input fingers on idum | at least 45 deg | 55.76 | ss_cold | +10.76 | met | extracted core (C only), other blocks schematic |
| `pm_offset_hi` | Offset-cancellation loop, high range, broken at the gate of the input sink xsink on ctl | at least 45 deg | 83.49 | ff_cold | +38.49 | met | extracted core (C only), other blocks schematic |
| `pm_offset_lo` | Offset-cancellation loop, low range, broken at the gate of the input sink xsink on ctl | at least 45 deg | 87.36 | ff_cold | +42.36 | met | extracted core (C only), other blocks schematic |
| `pm_servo_hi` | Common-mode servo, high range, broken at the gate of the servo pair device xsb on cm | at least 45 deg | 64.09 | ss_cold | +19.09 | met | extracted core (C only), other blocks schematic |
| `pm_servo_lo` | Common-mode servo, low range, broken at the gate of the servo pair device xsb on cm | at least 45 deg | 64.14 | ss_cold | +19.14 | met | extracted core (C only), other blocks schematic |
| `model_tz_hi` | High range transimpedance of the model fitted at that corner | at least 66 dBohm | 72.06 | ff_cold | +6.064 | met | model |
| `model_bw_hi` | High range -3 dB bandwidth of the model fitted at that corner | at least 200 MHz | 440.9 | ss_hot | +240.9 | met | model |
| `model_tz_lo` | Low range transimpedance of the model fitted at that corner | at least 54 dBohm | 56.11 | ff_cold | +2.114 | met | model |
| `model_bw_lo` | Low range -3 dB bandwidth of the model fitted at that corner | at least 300 MHz | 1042 | ss_hot | +741.5 | met | model |
| `model_hp_hi` | High-pass corner, high range, of the model fitted at that corner | at most 200 kHz | 157 | ff_cold | +42.95 | met | model |
| `model_hp_lo` | High-pass corner, low range, of the model fitted at that corner | at most 200 kHz | 75.97 | ss_cold | +124 | met | model |
| `model_noise_hi` | Input-referred noise, high range, 1 to 300 MHz, from .noise of the model fitted at that corner | at most 150 nA rms | 78.94 | ff_hot | +71.06 | met | model |

| Row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `tz_polarity` | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) |
| `source_headroom` | 0.2553 (+0.1053) | 0.2052 (+0.05522) | 0.1707 (+0.02074) | 0.3351 (+0.1851) | 0.3052 (+0.1552) |
| `follower_current` | 302.6 (+152.6) | 312.5 (+162.5) | 267.8 (+117.8) | 330.7 (+180.7) | 285.3 (+135.3) |
| `return_q` | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) |
| `node_q` | 1.436 to 1.455 (+3.545) | 1.591 to 1.597 (+3.403) | 1.394 to 1.397 (+3.603) | 1.431 to 1.47 (+3.53) | 1.063 to 1.111 (+3.889) |
| `kick_swing` | 2.836 to 3.493 (+1.507) | 2.614 to 3.261 (+1.739) | 2.681 to 3.323 (+1.677) | 3.045 to 3.715 (+1.285) | 2.998 to 3.657 (+1.343) |
| `kick_over_tol` | 394 to 445.4 (+374) | 849.9 to 927.9 (+829.9) | 419.3 to 481.1 (+399.3) | 207.1 to 250.6 (+187.1) | 119.9 to 300.6 (+99.94) |
| `startup` | 8.781 to 9.731 (+15.27) | 13.97 to 14.72 (+10.28) | 8.336 to 15.64 (+9.364) | 10.96 to 16.21 (+8.788) | 3.351 to 7.801 (+17.2) |
| `servo_pair_margin` | 0.3828 to 0.4023 (+0.2828) | 0.4091 to 0.4308 (+0.3091) | 0.2082 to 0.2474 (+0.1082) | 0.551 to 0.5687 (+0.451) | 0.3495 to 0.3705 (+0.2495) |
| `pm_main_hi` | 68.34 (+23.34) | 70.33 (+25.33) | 70.59 (+25.59) | 68.75 (+23.75) | 67.85 (+22.85) |
| `pm_main_lo` | 58.09 (+13.09) | 58.97 (+13.97) | 56.48 (+11.48) | 58.2 (+13.2) | 57.71 (+12.71) |
| `pm_replica_hi` | 68.22 (+23.22) | 70.07 (+25.07) | 70.3 (+25.3) | 68.71 (+23.71) | 67.87 (+22.87) |
| `pm_replica_lo` | 57.84 (+12.84) | 58.28 (+13.28) | 55.76 (+10.76) | 58.2 (+13.2) | 57.88 (+12.88) |
| `pm_offset_hi` | 86.67 (+41.67) | 87.06 (+42.06) | 87.02 (+42.02) | 85.09 (+40.09) | 83.49 (+38.49) |
| `pm_offset_lo` | 88.69 (+43.69) | 88.88 (+43.88) | 88.61 (+43.61) | 88.24 (+43.24) | 87.36 (+42.36) |
| `pm_servo_hi` | 71.86 (+26.86) | 66.33 (+21.33) | 64.09 (+19.09) | 79.99 (+34.99) | 74.6 (+29.6) |
| `pm_servo_lo` | 72.05 (+27.05) | 66.55 (+21.55) | 64.14 (+19.14) | 80.27 (+35.27) | 74.76 (+29.76) |
| `model_tz_hi` | 73.6 (+7.601) | 74.89 (+8.888) | 74.41 (+8.409) | 72.4 (+6.404) | 72.06 (+6.064) |
| `model_bw_hi` | 567.5 (+367.5) | 440.9 (+240.9) | 491.8 (+291.8) | 634.4 (+434.4) | 745 (+545) |
| `model_tz_lo` | 57.79 (+3.793) | 59.37 (+5.374) | 59.97 (+5.971) | 56.3 (+2.301) | 56.11 (+2.114) |
| `model_bw_lo` | 1250 (+949.7) | 1042 (+741.5) | 1195 (+894.9) | 1344 (+1044) | 1585 (+1285) |
| `model_hp_hi` | 112.7 (+87.31) | 84.25 (+115.8) | 154.7 (+45.26) | 88.34 (+111.7) | 157 (+42.95) |
| `model_hp_lo` | 46.64 (+153.4) | 33.86 (+166.1) | 75.97 (+124) | 33.5 (+166.5) | 68.36 (+131.6) |
| `model_noise_hi` | 71.05 (+78.95) | 72.01 (+77.99) | 63.59 (+86.41) | 78.94 (+71.06) | 69.88 (+80.12) |

#### Figures without a limit

| Figure | Quantity | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| `dcstep.loop_tau_hi_us` | Offset-loop time constant, high range | us | 1.305 | 1.747 | 1.036 | 1.567 | 0.8909 |
| `dcstep.loop_tau_lo_us` | Offset-loop time constant, low range | us | 3.305 | 4.622 | 2.236 | 4.392 | 2.216 |
| `dcstep.recover_hi_to_lo_us` | Settling to 1 mV after a change from the high to the low range | us | 14.47 | 18.87 | 10.88 | 16.5 | 9.411 |
| `dcstep.recover_lo_to_hi_us` | Settling to 1 mV after a change from the low to the high range | us | 4.059 | 5.818 | 2.531 | 4.863 | 2.089 |
| `loops.finger_t_split` | Largest inter-finger \|T\| at zero phase, split return |  | 0.0017 to 0.001704 | 0.001676 to 0.001679 | 0.001658 to 0.001663 | 0.001701 to 0.001705 | 0.001619 to 0.001639 |
| `loops.node_q_split` | Q of the least damped driving-point pair, split return |  | 1.437 to 1.456 | 1.592 to 1.598 | 1.395 to 1.398 | 1.435 to 1.474 | 1.065 to 1.113 |
| `noise.noise_out_uv` | Output noise of v(outp, outn), high range, 1 to 300 MHz | uV rms | 334.6 | 381.8 | 324.6 | 326.6 | 280.1 |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed<br>limits: 0 locked limits files of this name are not included |
| rebuilt | pass | benches/lib/prbs7.spice: equals build/generated/prbs7.spice |
| faults | pass | swap_ota_inputs: caught by spec:offset_loop: 100 % (at most 15) at tt; 5 values from 100 to 100, 5 outside<br>small_integrating_cap: caught by spec:model_hp_hi: 611.726 kHz (at most 200) at ff_cold; 5 values from 358.46 to 611.73, 5 outside<br>gate_feed_oscillates_kick: caught by spec:kick: 2 (at most 1) at tt; 5 values from 2 to 2, 5 outside<br>gate_feed_oscillates: caught by spec:finger_loops: 1 (at most 0.5) at tt; 15 values from 7.4719e-05 to 1, 5 outside<br>gate_feed_rings: caught by spec:node_q: 141.005 (at most 5) at tt; 10 values from -2446.5 to 141, 6 outside |

### Configuration `malor_core`

Run: CI run of .ci/run on a clean clone, 2026-12-23 09:52 UTC, in `build/signoff/malor_core`. Verdict of the run: PASS. Its figures come from the extracted core alone, except those of rows whose source is the model.

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_core_hi` | Main TIA transimpedance iin to om at 10 MHz, high range, core alone | at least 66 dBohm | 72.86 | ff_cold | +6.863 | met | extracted core alone |

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| `tz_core_hi` | 74.34 (+8.34) | 75.61 (+9.611) | 72.86 (+6.863) |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | pass | malor_tia_pair: no violation |
| lvs | pass | malor_tia_pair: 35 devices and 25 ports match |
| pex | pass | malor_tia_pair: 368.8 fF and 0 resistors of wiring in build/signoff/malor_core/netlists/malor_tia_pair.spice |
| faults | pass | strap_sources_together: caught by lvs:malor_tia_pair: the ports sm4 and sm5 are shorted |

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
