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
| Mean photocurrent, testbench | 10 uA in the high range, 100 uA in the low range |
| Span of mean photocurrent | dark to 60 uA in the high range, 15 to 250 uA in the low range; `ac` takes the high-pass corner at both ends of each span, and `offset` the offset at the top of each |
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

<!-- BEGIN GENERATED TABLES: written by malor/datasheet.py from CI run of .ci/run on a clean clone, 2026-12-23 21:08 UTC (build/signoff/malor, build/signoff/malor_core, build/signoff/malor_buffer, build/signoff/malor_offset_loop, build/signoff/malor_bias); edit the text outside these markers -->

### Configuration `malor`

Run: CI run of .ci/run on a clean clone, 2026-12-23 21:08 UTC, in `build/signoff/malor`. Verdict of the run: PASS. Its figures come from the extracted blocks (C only), block-to-block wiring estimated, except those of rows whose source is the model.

#### The specification's rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_hi` | High range transimpedance | at least 66 dBohm | 72.15 | ff_cold | +6.146 | met | extracted blocks (C only), block-to-block wiring estimated |
| `bw_hi` | High range -3 dB bandwidth | at least 200 MHz | 434.2 | ss_hot | +234.2 | met | extracted blocks (C only), block-to-block wiring estimated |
| `tz_lo` | Low range transimpedance | at least 54 dBohm | 56.19 | ff_cold | +2.187 | met | extracted blocks (C only), block-to-block wiring estimated |
| `bw_lo` | Low range -3 dB bandwidth | at least 300 MHz | 898.3 | ss_hot | +598.3 | met | extracted blocks (C only), block-to-block wiring estimated |
| `tz_hi_stretch` | High range transimpedance, keeping bw_hi | at least 70 dBohm | 72.15 | ff_cold | +2.146 | met, stretch, gates nothing | extracted blocks (C only), block-to-block wiring estimated |
| `hp_hi` | High-pass corner, high range | at most 200 kHz | 147.3 | ff_cold | +52.74 | met | extracted blocks (C only), block-to-block wiring estimated |
| `hp_lo` | High-pass corner, low range | at most 200 kHz | 112.4 | ss_cold | +87.6 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_hi_tt` | Vertical eye opening over settled swing, high range, typical | at least 60 % | 98.78 | tt | +38.78 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_lo_tt` | Vertical eye opening over settled swing, low range, typical | at least 60 % | 98.87 | tt | +38.87 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_hi` | Vertical eye opening over settled swing, high range | at least 60 % | 98.04 | ff_hot | +38.04 | met | extracted blocks (C only), block-to-block wiring estimated |
| `eye_lo` | Vertical eye opening over settled swing, low range | at least 60 % | 98.03 | ff_hot | +38.03 | met | extracted blocks (C only), block-to-block wiring estimated |
| `offset` | Differential output offset, loop closed, untrimmed, 3sigma of 30 samples | -6 to 6 mV | 3.926 | ss_hot | +2.074 | met | extracted blocks (C only), block-to-block wiring estimated |
| `finger_loops` | Largest \|T\| of any inter-finger loop where its phase crosses zero | at most 0.5 | 0.001757 | ff_hot | +0.4982 | met | extracted blocks (C only), block-to-block wiring estimated |
| `kick` | Each finger current after a picosecond kick: late envelope over early envelope (below 1 is decaying) | at most 1 | 1.996e-05 | ff_cold | +1 | met | extracted blocks (C only), block-to-block wiring estimated |
| `step` | Main-loop step overshoot, both ranges | at most 15 % | 9.71 | ss_cold | +5.29 | met | extracted blocks (C only), block-to-block wiring estimated |
| `offset_loop` | Offset-cancellation loop: undershoot of the recovery after a step of the mean photocurrent, both ranges | at most 15 % | 0 | tt | +15 | met | extracted blocks (C only), block-to-block wiring estimated |
| `noise_hi` | Input-referred noise, high range, 1 to 300 MHz, estimated from .noise | at most 150 nA rms | 79.86 | ff_hot | +70.14 | met | extracted blocks (C only), block-to-block wiring estimated |
| `power` | Supply power | at most 15 mW | 7.372 | tt | +7.628 | met | extracted blocks (C only), block-to-block wiring estimated |
| `out_cm` | Buffer output common mode, each output | at least 1.2 V | 1.259 | ss_hot | +0.05921 | met | extracted blocks (C only), block-to-block wiring estimated |
| `model_bw` | Model minus transistor high-range bandwidth, over the transistor's | -10 to 10 % | -2.787 | ff_cold | +7.213 | met | model |

| Row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `tz_hi` | 73.67 (+7.673) | 74.97 (+8.966) | 74.5 (+8.503) | 72.49 (+6.49) | 72.15 (+6.146) |
| `bw_hi` | 544.1 (+344.1) | 434.2 (+234.2) | 480.4 (+280.4) | 592 (+392) | 714.9 (+514.9) |
| `tz_lo` | 57.84 (+3.843) | 59.4 (+5.403) | 59.9 (+5.898) | 56.4 (+2.401) | 56.19 (+2.187) |
| `bw_lo` | 1077 (+776.6) | 898.3 (+598.3) | 1015 (+714.9) | 1134 (+834.5) | 1394 (+1094) |
| `tz_hi_stretch` | 73.67 (+3.673) | 74.97 (+4.966) | 74.5 (+4.503) | 72.49 (+2.49) | 72.15 (+2.146) |
| `hp_hi` | 101.4 (+98.59) | 76.07 (+123.9) | 138.1 (+61.94) | 82.09 (+117.9) | 147.3 (+52.74) |
| `hp_lo` | 69.6 (+130.4) | 51.32 (+148.7) | 112.4 (+87.6) | 51.83 (+148.2) | 102.8 (+97.24) |
| `eye_hi_tt` | 98.78 (+38.78) |  |  |  |  |
| `eye_lo_tt` | 98.87 (+38.87) |  |  |  |  |
| `eye_hi` | 98.78 (+38.78) | 98.92 (+38.92) | 98.85 (+38.85) | 98.04 (+38.04) | 98.71 (+38.71) |
| `eye_lo` | 98.87 (+38.87) | 99.12 (+39.12) | 98.82 (+38.82) | 98.03 (+38.03) | 98.75 (+38.75) |
| `offset` | -3.397 to 3.819 (+2.181) | -3.41 to 3.926 (+2.074) | -3.436 to 3.813 (+2.187) | -3.438 to 3.801 (+2.199) | -3.411 to 3.739 (+2.261) |
| `finger_loops` | 0.001752 to 0.001753 (+0.4982) | 0.001725 to 0.001726 (+0.4983) | 0.001713 to 0.001716 (+0.4983) | 0.001755 to 0.001757 (+0.4982) | 0.001673 to 0.001691 (+0.4983) |
| `kick` | 1.762e-07 to 9.174e-07 (+1) | 2.39e-08 to 5.327e-08 (+1) | 4.827e-07 to 1.099e-06 (+1) | 8.925e-07 to 2.449e-06 (+1) | 3.235e-06 to 1.996e-05 (+1) |
| `step` | 0 to 7.969 (+7.031) | 0 to 6.544 (+8.456) | 2.463 to 9.71 (+5.29) | 0 to 8.251 (+6.749) | 0.09 to 8.07 (+6.93) |
| `offset_loop` | 0 (+15) | 0 (+15) | 0 (+15) | 0 (+15) | 0 (+15) |
| `noise_hi` | 72.74 (+77.26) | 73.82 (+76.18) | 65.98 (+84.02) | 79.86 (+70.14) | 71.57 (+78.43) |
| `power` | 7.366 to 7.372 (+7.628) |  |  |  |  |
| `out_cm` | 1.332 to 1.333 (+0.1323) | 1.259 (+0.05921) | 1.329 (+0.1292) | 1.335 (+0.1347) | 1.408 (+0.2076) |
| `model_bw` | -2.328 (+7.672) | -1.58 (+8.42) | -1.555 (+8.445) | -2.619 (+7.381) | -2.787 (+7.213) |

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_polarity` | Sign of the mid-band transimpedance, both ranges | at least 0.5 | 1 | tt | +0.5 | met | extracted blocks (C only), block-to-block wiring estimated |
| `source_headroom` | Follower current source Vsd above Vdsat with the low-range zero level applied | at least 0.15 V | 0.166 | ss_cold | +0.01596 | met | extracted blocks (C only), block-to-block wiring estimated |
| `sink_margin` | Level-shift sinks Vds above Vdsat on a low-range one (100 to 200 uA), both sinks | at least 0.1 V | 0.1089 | ss_cold | +0.008905 | met | extracted blocks (C only), block-to-block wiring estimated |
| `follower_current` | Follower current, both ranges | at least 150 uA | 308.7 | ss_cold | +158.7 | met | extracted blocks (C only), block-to-block wiring estimated |
| `return_q` | Ground-return Q at 1, 10, 40 and 100 GHz, both returns | 20 to 45 | 29.29 | tt | +9.292 | met | extracted blocks (C only), block-to-block wiring estimated |
| `node_q` | Q of the least damped pole pair fitted at any finger source or TIA input, single return, both ranges | at most 5 | 1.655 | ss_hot | +3.345 | met | extracted blocks (C only), block-to-block wiring estimated |
| `finger_loops_split` | Largest \|T\| of any inter-finger loop where its phase crosses zero, split return of two 0.44 nH halves, both ranges | at most 0.5 | 0.001739 | ff_hot | +0.4983 | met | extracted blocks (C only), block-to-block wiring estimated |
| `node_q_split` | Q of the least damped pole pair fitted at any finger source or TIA input, split return, both ranges | at most 5 | 1.656 | ss_hot | +3.344 | met | extracted blocks (C only), block-to-block wiring estimated |
| `kick_swing` | Kicked finger source swing in its first 20 ps, both ranges and both TIAs | at most 5 mV | 3.72 | ff_hot | +1.28 | met | extracted blocks (C only), block-to-block wiring estimated |
| `kick_over_tol` | Early finger peak after the kick over the solver's current tolerance (reltol 1e-7 of the finger bias plus abstol) | at least 20 | 69.09 | ff_cold | +49.09 | met | extracted blocks (C only), block-to-block wiring estimated |
| `startup` | Time after a 1 us supply ramp until the outputs hold within 2 mV (differential) and 10 mV (mean) of balance, both ranges | at most 25 us | 15.56 | ss_hot | +9.44 | met | extracted blocks (C only), block-to-block wiring estimated |
| `servo_pair_margin` | Common-mode servo input pair and its tail sources xsta and xstb, Vds above Vdsat, both ranges | at least 0.1 V | 0.1422 | ss_hot | +0.04224 | met | extracted blocks (C only), block-to-block wiring estimated |
| `correction_lo` | Low range: current that the offset loop's sink carries beyond the photocurrent and the standing sink, 3 sigma about the mean of 30 samples, 3sigma of 30 samples | -15 to 15 uA | 11.56 | ff_cold | +3.445 | met | extracted blocks (C only), block-to-block wiring estimated |
| `supply_lf` | Largest gain from vdd to v(outp, outn), 10 kHz to 10 MHz | at most -30 dB | -33.13 | ss_cold | +3.132 | met | extracted blocks (C only), block-to-block wiring estimated |
| `supply_hf` | Largest gain from vdd to v(outp, outn), 10 MHz to 1 GHz, where the dummy capacitor's tolerance against the photodiode's fixed 150 fF sets a floor of -11.4 to -12.6 dB at the capacitor corners | at most -10 dB | -10.59 | ss_cold | +0.5929 | met | extracted blocks (C only), block-to-block wiring estimated |
| `supply_step` | Largest differential excursion after a 20 mV supply step with a 1 ns edge | at most 3 mV | 2.8 | ss_cold | +0.1995 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_main_hi` | Main TIA loop, high range, broken at the gates of the eight input fingers on iin | at least 45 deg | 59.81 | ff_cold | +14.81 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_main_lo` | Main TIA loop, low range, broken at the gates of the eight input fingers on iin | at least 45 deg | 52.94 | ss_cold | +7.941 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_replica_hi` | Replica TIA loop, high range, broken at the gates of the eight input fingers on idum | at least 45 deg | 60 | ff_cold | +15 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_replica_lo` | Replica TIA loop, low range, broken at the gates of the eight input fingers on idum | at least 45 deg | 51.65 | ss_cold | +6.646 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_offset_hi` | Offset-cancellation loop, high range, broken at the gate of the input sink xsink on ctl | at least 45 deg | 87.01 | ff_hot | +42.01 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_offset_lo` | Offset-cancellation loop, low range, broken at the gate of the input sink xsink on ctl | at least 45 deg | 87.69 | ff_cold | +42.69 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_servo_hi` | Common-mode servo, high range, broken at the gate of the servo pair device xsb on cm | at least 45 deg | 67.85 | ss_cold | +22.85 | met | extracted blocks (C only), block-to-block wiring estimated |
| `pm_servo_lo` | Common-mode servo, low range, broken at the gate of the servo pair device xsb on cm | at least 45 deg | 67.9 | ss_cold | +22.9 | met | extracted blocks (C only), block-to-block wiring estimated |
| `model_tz_hi` | High range transimpedance of the model fitted at that corner | at least 66 dBohm | 72.04 | ff_cold | +6.037 | met | model |
| `model_bw_hi` | High range -3 dB bandwidth of the model fitted at that corner | at least 200 MHz | 427.3 | ss_hot | +227.3 | met | model |
| `model_tz_lo` | Low range transimpedance of the model fitted at that corner | at least 54 dBohm | 56.06 | ff_cold | +2.058 | met | model |
| `model_bw_lo` | Low range -3 dB bandwidth of the model fitted at that corner | at least 300 MHz | 862.9 | ss_hot | +562.9 | met | model |
| `model_hp_hi` | High-pass corner, high range, of the model fitted at that corner | at most 200 kHz | 144.1 | ff_cold | +55.9 | met | model |
| `model_hp_lo` | High-pass corner, low range, of the model fitted at that corner | at most 200 kHz | 111 | ss_cold | +89.03 | met | model |
| `model_noise_hi` | Input-referred noise, high range, 1 to 300 MHz, from .noise of the model fitted at that corner | at most 150 nA rms | 79.62 | ff_hot | +70.38 | met | model |

| Row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `tz_polarity` | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) | 1 (+0.5) |
| `source_headroom` | 0.2496 (+0.09957) | 0.2011 (+0.05113) | 0.166 (+0.01596) | 0.331 (+0.181) | 0.2985 (+0.1485) |
| `sink_margin` | 0.285 to 0.3661 (+0.185) | 0.2618 to 0.3588 (+0.1618) | 0.1089 to 0.2081 (+0.008905) | 0.4566 to 0.5265 (+0.3566) | 0.3038 to 0.3709 (+0.2038) |
| `follower_current` | 336.7 (+186.7) | 339.3 (+189.3) | 308.7 (+158.7) | 358.6 (+208.6) | 329.6 (+179.6) |
| `return_q` | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) | 29.29 to 31.46 (+9.292) |
| `node_q` | 1.484 to 1.504 (+3.496) | 1.648 to 1.655 (+3.345) | 1.47 to 1.472 (+3.528) | 1.458 to 1.494 (+3.506) | 1.1 to 1.143 (+3.857) |
| `finger_loops_split` | 0.001734 to 0.001736 (+0.4983) | 0.001708 (+0.4983) | 0.001696 to 0.001699 (+0.4983) | 0.001738 to 0.001739 (+0.4983) | 0.001656 to 0.001674 (+0.4983) |
| `node_q_split` | 1.486 to 1.505 (+3.495) | 1.649 to 1.656 (+3.344) | 1.471 to 1.473 (+3.527) | 1.462 to 1.498 (+3.502) | 1.103 to 1.146 (+3.854) |
| `kick_swing` | 2.843 to 3.504 (+1.496) | 2.62 to 3.27 (+1.73) | 2.695 to 3.342 (+1.658) | 3.046 to 3.72 (+1.28) | 3.009 to 3.672 (+1.328) |
| `kick_over_tol` | 403.4 to 477.5 (+383.4) | 1029 to 1146 (+1009) | 553 to 634.7 (+533) | 166.3 to 221.4 (+146.3) | 69.09 to 170.6 (+49.09) |
| `startup` | 5.952 to 11.55 (+13.45) | 7.51 to 15.56 (+9.44) | 6.283 to 10.33 (+14.67) | 6.47 to 13.47 (+11.53) | 4.504 to 8.054 (+16.95) |
| `servo_pair_margin` | 0.2001 to 0.3848 (+0.1001) | 0.1422 to 0.4052 (+0.04224) | 0.1595 to 0.2285 (+0.05954) | 0.217 to 0.5344 (+0.117) | 0.2575 to 0.3559 (+0.1575) |
| `correction_lo` | -9.253 to 9.48 (+5.52) | -7.741 to 7.915 (+7.085) | -8.765 to 9.089 (+5.911) | -9.624 to 9.769 (+5.231) | -11.13 to 11.56 (+3.445) |
| `supply_lf` | -42.82 to -34.82 (+4.82) | -42.27 to -33.21 (+3.211) | -40.54 to -33.13 (+3.132) | -44.93 to -36.83 (+6.83) | -43.62 to -36.36 (+6.358) |
| `supply_hf` | -30.36 to -22.46 (+12.46) | -19.02 to -10.97 (+0.9666) | -17.05 to -10.59 (+0.5929) | -28.05 to -17.55 (+7.546) | -26.95 to -16.2 (+6.204) |
| `supply_step` | 0.202 to 0.7674 (+2.233) | 0.6701 to 2.761 (+0.2393) | 0.7521 to 2.8 (+0.1995) | 0.1358 to 0.9136 (+2.086) | 0.1671 to 0.9248 (+2.075) |
| `pm_main_hi` | 60.77 (+15.77) | 63.24 (+18.24) | 63.14 (+18.14) | 60.34 (+15.34) | 59.81 (+14.81) |
| `pm_main_lo` | 53.89 (+8.893) | 55.1 (+10.1) | 52.94 (+7.941) | 54.01 (+9.007) | 53.11 (+8.114) |
| `pm_replica_hi` | 60.53 (+15.53) | 62.59 (+17.59) | 62.45 (+17.45) | 60.5 (+15.5) | 60 (+15) |
| `pm_replica_lo` | 53.37 (+8.367) | 53.89 (+8.887) | 51.65 (+6.646) | 53.92 (+8.92) | 53.18 (+8.18) |
| `pm_offset_hi` | 87.53 (+42.53) | 87.8 (+42.8) | 88.83 (+43.83) | 87.01 (+42.01) | 87.39 (+42.39) |
| `pm_offset_lo` | 87.96 (+42.96) | 88.24 (+43.24) | 88.55 (+43.55) | 87.79 (+42.79) | 87.69 (+42.69) |
| `pm_servo_hi` | 75.19 (+30.19) | 76.31 (+31.31) | 67.85 (+22.85) | 82.1 (+37.1) | 72.99 (+27.99) |
| `pm_servo_lo` | 75.34 (+30.34) | 76.47 (+31.47) | 67.9 (+22.9) | 82.39 (+37.39) | 73.13 (+28.13) |
| `model_tz_hi` | 73.58 (+7.58) | 74.89 (+8.886) | 74.43 (+8.434) | 72.38 (+6.384) | 72.04 (+6.037) |
| `model_bw_hi` | 531.4 (+331.4) | 427.3 (+227.3) | 472.9 (+272.9) | 576.5 (+376.5) | 694.9 (+494.9) |
| `model_tz_lo` | 57.72 (+3.724) | 59.3 (+5.301) | 59.82 (+5.816) | 56.26 (+2.261) | 56.06 (+2.058) |
| `model_bw_lo` | 1033 (+732.5) | 862.9 (+562.9) | 976.7 (+676.7) | 1086 (+785.5) | 1336 (+1036) |
| `model_hp_hi` | 99.42 (+100.6) | 74.75 (+125.3) | 135.5 (+64.51) | 80.26 (+119.7) | 144.1 (+55.9) |
| `model_hp_lo` | 67.88 (+132.1) | 50.16 (+149.8) | 111 (+89.03) | 50.33 (+149.7) | 100 (+99.99) |
| `model_noise_hi` | 72.46 (+77.54) | 73.67 (+76.33) | 65.78 (+84.22) | 79.62 (+70.38) | 71.03 (+78.97) |

#### Figures without a limit

| Figure | Quantity | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| `dcstep.loop_tau_hi_us` | Offset-loop time constant, high range | us | 1.438 | 1.918 | 1.158 | 1.722 | 1.01 |
| `dcstep.loop_tau_lo_us` | Offset-loop time constant, low range | us | 2.138 | 2.943 | 1.458 | 2.772 | 1.46 |
| `dcstep.recover_hi_to_lo_us` | Settling to 1 mV after a change from the high to the low range | us | 9.211 | 12.73 | 6.822 | 10.75 | 5.907 |
| `dcstep.recover_lo_to_hi_us` | Settling to 1 mV after a change from the low to the high range | us | 4.923 | 6.943 | 4.079 | 5.688 | 3.201 |
| `noise.noise_out_uv` | Output noise of v(outp, outn), high range, 1 to 300 MHz | uV rms | 348.4 | 399.2 | 342.3 | 336.7 | 288.9 |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed<br>limits: 0 locked limits files of this name are not included |
| rebuilt | pass | benches/lib/prbs7.spice: equals build/generated/prbs7.spice |
| faults | pass | swap_ota_inputs: caught by spec:offset_loop: 100 % (at most 15) at tt; 5 values from 100 to 100, 5 outside<br>small_integrating_cap: caught by spec:model_hp_hi: 408.42 kHz (at most 200) at ff_cold; 5 values from 209.67 to 408.42, 5 outside<br>gate_feed_rings: caught by spec:node_q: 1815.74 (at most 5) at ss_hot; 10 values from -427.09 to 1815.7, 7 outside<br>gate_feed_oscillates: caught by spec:finger_loops: 1 (at most 0.5) at tt; 15 values from 7.5395e-05 to 1, 5 outside<br>gate_feed_oscillates_kick: caught by spec:kick: 2 (at most 1) at tt; 5 values from 2 to 2, 5 outside |

### Configuration `malor_core`

Run: CI run of .ci/run on a clean clone, 2026-12-23 21:08 UTC, in `build/signoff/malor_core`. Verdict of the run: PASS. Its figures come from the extracted core alone, except those of rows whose source is the model.

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `tz_core_hi` | Main TIA transimpedance iin to om at 10 MHz, high range, core alone | at least 66 dBohm | 72.86 | ff_cold | +6.865 | met | extracted core alone |

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| `tz_core_hi` | 74.34 (+8.342) | 75.61 (+9.614) | 72.86 (+6.865) |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | pass | malor_tia_pair: no violation |
| lvs | pass | malor_tia_pair: 35 devices and 26 ports match |
| pex | pass | malor_tia_pair: 371.9 fF and 0 resistors of wiring in build/signoff/malor_core/netlists/malor_tia_pair.spice |
| faults | pass | strap_sources_together: caught by lvs:malor_tia_pair: the ports sm4 and sm5 are shorted |

### Configuration `malor_buffer`

Run: CI run of .ci/run on a clean clone, 2026-12-23 21:08 UTC, in `build/signoff/malor_buffer`. Verdict of the run: PASS. Its figures come from the extracted buffer alone, except those of rows whose source is the model.

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `buffer_out_cm` | Each output, buffer alone with its inputs at the TIA output level and the limiter input as load | at least 1.2 V | 1.261 | ss_hot | +0.06067 | met | extracted buffer alone |

| Row | tt | ss_hot | ff_hot |
|---|---|---|---|
| `buffer_out_cm` | 1.333 (+0.1331) | 1.261 (+0.06067) | 1.336 (+0.1364) |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | pass | malor_buffer: no violation |
| lvs | pass | malor_buffer: 51 devices and 7 ports match |
| pex | pass | malor_buffer: 2602 fF and 0 resistors of wiring in build/signoff/malor_buffer/netlists/malor_buffer.spice |

### Configuration `malor_offset_loop`

Run: CI run of .ci/run on a clean clone, 2026-12-23 21:08 UTC, in `build/signoff/malor_offset_loop`. Verdict of the run: PASS. Its figures come from the extracted offset loop alone, except those of rows whose source is the model.

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `ota_offset` | OTA input offset with the loop closed through its own sink, high range, 10 uA, 3sigma of 30 samples | -6 to 6 mV | -4.257 | ss_cold | +1.743 | met | extracted offset loop alone |

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| `ota_offset` | -4.224 to 3.973 (+1.776) | -4.257 to 3.932 (+1.743) | -4.206 to 3.967 (+1.794) |

#### Other checks of the run

| Check | Status | Result |
|---|---|---|
| lock | pass | files: 0 of 1 locked files are missing or changed |
| drc | pass | malor_offset_loop: no violation |
| lvs | pass | malor_offset_loop: 54 devices and 9 ports match |
| pex | pass | malor_offset_loop: 2064 fF and 0 resistors of wiring in build/signoff/malor_offset_loop/netlists/malor_offset_loop.spice |

### Configuration `malor_bias`

Run: CI run of .ci/run on a clean clone, 2026-12-23 21:08 UTC, in `build/signoff/malor_bias`. Verdict of the run: PASS. Its figures come from the extracted bias alone, except those of rows whose source is the model.

#### The project's own rows

| Row | Quantity | Limit | Worst | Corner | Margin | Status | Source |
|---|---|---|---|---|---|---|---|
| `input_vds` | Vds of the input fingers, both TIAs, both ranges | at least 0.2 V | 0.2797 | ff_cold | +0.07973 | met | extracted bias alone |

| Row | tt | ss_cold | ff_cold |
|---|---|---|---|
| `input_vds` | 0.3212 to 0.3215 (+0.1212) | 0.3456 to 0.3463 (+0.1456) | 0.2797 to 0.2798 (+0.07973) |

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
| `out_cm_mismatch` | the output common mode is held at 1.2 V or more at each corner without mismatch only; over 30 samples its sigma is about 39 mV at tt, so a 3-sigma sample at ss_hot (1.26 V nominal) sits near the limit, and no run judges it yet |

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
