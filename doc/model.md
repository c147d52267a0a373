# MALOR behavioural model

`model/malor_afe.va` is a Verilog-A model of the whole front end for OpenVAF. It holds both transimpedance ranges with their pole pair, the offset loop as a real integrating loop, the output offset and common mode, the output swing limits and the input noise density. It is written with continuous-time constructs only (`ddt`, `tanh`, `white_noise`, `flicker_noise` and internal nodes), because OpenVAF compiles the event functions but gives wrong results with them. The `model` testbench fits it to the transistors at every corner, and `make model-runs` uses it for runs too long for the transistors.

## Pins

| pin | function |
|---|---|
| `iin` | photodiode input, the main TIA input |
| `outp`, `outn` | differential output, v(outp, outn) rises with the photocurrent |
| `rng` | range select: low for the high range, high for the low range |
| `vdd`, `vss` | supply, used only as the reference of `rng` |

The front end's `iref` and the finger sources are not pins of the model. The model draws no supply current.

## Equations

Every parameter comes in a high-range and a low-range value (`tz_hi`, `tz_lo` and so on). The range pin blends them smoothly, so a parameter p is

    sel = (1 + tanh((V(rng) - V(vdd)/2) / vsel)) / 2
    p   = p_hi + sel (p_lo - p_hi)

The input is a resistance rin to the level vin, so the 150 fF photodiode sees roughly what it sees on the transistors. The current in it is the sensed current

    is = (V(iin) - vin) / rin

and the model also sinks the offset loop's current ik at `iin`. The sensed current drives a pole pair with natural frequency fn and quality factor Q:

    y = Tz0 wn^2 / (s^2 + s wn/Q + wn^2) is,    wn = 2 pi fn

Rising and falling edges of the transistors differ (the fall is 1 to 37% slower), so the natural frequency follows
the sign of the pair's error e = Tz0 is - y:

    wn' = wn (1 + skew tanh(e / vskew))

with vskew = 10 mV. At the operating point e and dy/dt are zero, so the small-signal response is that of wn.

The same pair written as two poles is

    p1, p2 = fn (1 -+ sqrt(1 - 4 Q^2)) / (2 Q)

which are real for Q up to 0.5 and a complex pair above it. Two real poles p1 and p2 give fn = sqrt(p1 p2) and Q = sqrt(p1 p2) / (p1 + p2). The fitted pair is complex at every corner (Q from 0.61 to 0.83).

Below a few MHz the transistors' gain stands a few percent above its mid-band value and settles over tens of
nanoseconds. The model carries this as a shelf of height shelf and corner fs:

    u = y (1 + shelf / (1 + s / (2 pi fs)))

The swing limits compress u into the differential output, with separate limits for the two signs:

    vd = vlp tanh(u / vlp)   for u >= 0
    vd = vln tanh(u / vln)   for u < 0

The offset loop integrates the output error and feeds it back as the sink current through a second pole fp:

    dh/dt = (2 pi fhp / Tz0) (vd - vos),    ik = h / (1 + s / (2 pi fp))

so at DC the output settles exactly at vos, and fhp is the loop's unity-gain frequency. The outputs are vcm + vd/2 and vcm - vd/2, each through rout (10 ohm).

Seen from a current source with the photodiode capacitance Cpd at the input, the model's small-signal transimpedance is

    Z(s) = P(s) / (1 + s rin Cpd + 2 pi fhp P(s) / (Tz0 s (1 + s / (2 pi fp))))
    P(s) = Tz0 wn^2 / (s^2 + s wn/Q + wn^2) (1 + shelf / (1 + s / (2 pi fs)))

and this is the function that the fit matches to the transistors.

The input noise current density is

    in^2 = iw^2 + kf / f + (2 pi f ct en)^2

The last term is a white voltage en across the total input capacitance ct. Only the product ct en is fitted, so ct is set to 290 fF (photodiode, M1, sink and wiring) and en follows from it. Note that this term is written in the model as `flicker_noise` with an exponent of -2. Carried through `ddt` of an internal node it reads zero in ngspice's `.noise` (see the design note on the model's rising noise).

## Parameters and their fit

The `model` testbench (`malor/model_bench.py`, fit in `malor/model_fit.py`) runs at the corner that signoff hands it. The transistors are the front end in the fixture of the `ac` testbench (extracted core, other blocks as schematics), with the photodiode and a mean photocurrent of 10 uA in the high range and 100 uA in the low range.

| parameter | meaning | fitted from |
|---|---|---|
| `tz`, `fn`, `q`, `fhp`, `fp` | mid-band transimpedance, pole pair, offset loop corner and second pole | `.ac` from 1 kHz to 10 GHz: least squares on the log ratio of Z(s) to the transistors' response |
| `shelf`, `fs` | low-frequency shelf and its corner | the same `.ac` up to 30 MHz, after the pair |
| `skew` | edge skew | transistor eye of one PRBS7 period: the ratio (fall - rise) / (fall + rise) of the 20 to 80% times |
| `rin` | input resistance | real part of v(iin) per ampere at 10 MHz in the same `.ac` |
| `vin`, `vos`, `vcm` | input level, output offset, output common mode | `.op` at the mean photocurrent |
| `vlp`, `vln` | swing limits | `.dc` sweep of the input current with the offset loop's sink gate held |
| `iw`, `kf`, `en` | input noise | `.noise` from 1 to 300 MHz, input-referred density |
| `ct` | input capacitance behind en | set to 290 fF |

Some details of the fit matter for its accuracy:

- The response is fitted from 1 kHz down to 10 dB below the mid-band value. Samples above 10 MHz weigh three times as much and the phase weighs 0.3 of the magnitude, which keeps the pair's 3 dB point on the transistors'.
- fp is held between the loop's corner and 1 GHz. Where the loop does not peak (ss_cold) it lands at 40 to 90 MHz, where it hardly shapes the response.
- The shelf is fitted after the pair, on the response up to 30 MHz, with fhp and fp free again and Tz0 and the pair held. Fitted together with the pair, it bent the roll-off near the bandwidth instead and ran to its bounds. Its corner is held between 1 and 30 MHz and its height within 10%.
- The skew is found from model eyes at 11 trial skews from -0.5 to 0.5 in one deck, interpolated to the transistors' edge ratio, because the swing limits and the offset loop move the model's edges too. A ratio outside the trials fails the testbench.
- The DC sweep holds the sink gate at its `.op` voltage, because the offset loop would otherwise remove the DC transfer. The testbench copies the offset loop out of signoff's netlist with the sink gate on a global node and drives that node from a source. Only the stretch that rises on both sides of the steepest point is fitted, because the low range folds back beyond about 1 mA.
- The noise parts are found by non-negative least squares on the density squared, relative to each sample.
- A fit that leaves an rms misfit above 0.2 fails the testbench, and so does any missing or unreadable run.

The parameters are written to `model_parameters.txt` and `model_card.spice` in the run folder. The model is compiled with openvaf into the same folder on every run, and nothing is shared between runs.

The model is then simulated at the same corner with the same photodiode, input sources, range pin resistor and limiter load, and measured with the definitions of the `ac` and `noise` testbenches. The testbench prints `bw_hi_err_pct`, the model's own figures, and writes `model_response.txt` with the transistors' (`zt_hi`, `zt_lo`) and the model's (`zm_hi`, `zm_lo`) complex responses.

## Model against transistors

These figures come from `signoff sim signoff/malor.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`, run on 2026-12-23. Transistor figures are the extracted core with the other blocks as schematics. Model figures are the Verilog-A model fitted at that corner.

| corner | source | tz_hi (dBohm) | bw_hi (MHz) | tz_lo (dBohm) | bw_lo (MHz) | hp_hi (kHz) | hp_lo (kHz) | noise_hi (nA rms) | noise_lo (nA rms) | bw_hi_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | transistors | 73.63 | 566.6 | 57.85 | 1300 | 114.2 | 47.25 | 71.37 | 225.2 | |
| | model | 73.60 | 567.5 | 57.79 | 1250 | 112.7 | 46.64 | 71.05 | 221.1 | 0.17 |
| ss_hot | transistors | 74.93 | 430.7 | 59.43 | 1073 | 85.47 | 34.35 | 72.32 | 208.1 | |
| | model | 74.89 | 440.9 | 59.37 | 1042 | 84.25 | 33.86 | 72.01 | 204.8 | 2.37 |
| ss_cold | transistors | 74.41 | 484.2 | 60.02 | 1241 | 160.9 | 81.49 | 64.08 | 180.7 | |
| | model | 74.41 | 491.8 | 59.97 | 1195 | 154.7 | 75.97 | 63.59 | 176.3 | 1.56 |
| ff_hot | transistors | 72.45 | 640.4 | 56.39 | 1402 | 89.36 | 34.15 | 79.08 | 257.6 | |
| | model | 72.40 | 634.4 | 56.30 | 1344 | 88.34 | 33.50 | 78.94 | 253.7 | -0.94 |
| ff_cold | transistors | 72.09 | 751.6 | 56.16 | 1658 | 158.3 | 69.12 | 70.20 | 240.5 | |
| | model | 72.06 | 745.0 | 56.11 | 1585 | 157.0 | 68.36 | 69.88 | 235.4 | -0.88 |

The specification asks for agreement on the high-range bandwidth within 10% at every corner (row `model_bw`), and the model reads -0.9 to 2.4%. The low-range bandwidth of the model is 3.0 to 4.4% low. The project's own rows `model_tz_hi`, `model_bw_hi`, `model_tz_lo`, `model_bw_lo`, `model_hp_hi`, `model_hp_lo` and `model_noise_hi` hold the model's figures to the specification's limits. All of them are met at the five corners in this run.

These figures predate the shelf and the skew. With them, `bw_hi_err_pct` reads -3.6 (tt), -2.8 (ss_hot), -1.9 (ss_cold), -3.8 (ff_hot) and -4.0% (ff_cold) (`doc/notes/model-eye-edges-and-shelf.md`).

### Eye

The testbench also runs the transistors and the fitted model on the eye testbench's stimulus, one period of PRBS7 after its 20 skipped bits at the same means and swings, with the limiter's input as the load. It measures both with the eye testbench's code and prints the model's opening (`eye_hi_pct`, `eye_lo_pct`), the transistors' (`transistor_eye_hi_pct`, ...), their difference (`eye_hi_diff_pts`, `eye_lo_diff_pts`), the same difference for the opening about 0 V (`eye_hi_zero_diff_pts`, ...) and the 20 to 80% rise and fall times of both. The project's rows `model_eye_hi` and `model_eye_lo` hold the difference within a point.

| corner | transistors, high / low (%) | model, high / low (%) | difference, high / low (points) |
|---|---|---|---|
| tt | 99.23 / 99.05 | 98.71 / 98.18 | -0.52 / -0.87 |
| ss_hot | 99.30 / 99.19 | 98.31 / 98.41 | -0.99 / -0.78 |
| ss_cold | 99.44 / 99.37 | 99.29 / 98.75 | -0.15 / -0.62 |
| ff_hot | 98.33 / 98.07 | 98.22 / 97.33 | -0.11 / -0.74 |
| ff_cold | 99.15 / 98.96 | 98.64 / 98.07 | -0.50 / -0.89 |

These come from `signoff sim signoff/malor.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1` on 2026-12-24, with the blocks extracted, in which every model row was met. The transistors' eye of one period reads 0.15 to 0.3 points more open than the eye testbench's two.

The testbench now takes about 4 minutes a corner on a loaded machine, 2.3 of them in the transistors' eye and 1.3 in the held DC sweep.

### Fitted parameters

The same run fitted these parameters in the high range.

| parameter | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Tz0 (ohm) | 4775 | 5543 | 5234 | 4167 | 4000 |
| fn (MHz) | 614 | 532 | 575 | 639 | 781 |
| Q | 0.664 | 0.606 | 0.622 | 0.712 | 0.685 |
| fhp (kHz) | 117.9 | 87.5 | 153.7 | 96.5 | 172.6 |
| fp (MHz) | 2.23 | 1.99 | 41.93 | 1.00 | 1.61 |
| rin (ohm) | 215 | 233 | 202 | 267 | 188 |
| vos (uV) | -18.8 | -21.0 | 2.7 | -45.4 | -14.7 |
| vcm (V) | 1.329 | 1.256 | 1.325 | 1.333 | 1.404 |
| vlp (V) | 0.757 | 0.714 | 0.455 | 0.757 | 0.848 |
| vln (V) | 0.563 | 0.503 | 0.330 | 0.603 | 0.642 |
| iw (pA/rtHz) | 3.30 | 3.43 | 2.77 | 3.97 | 3.13 |
| kf (1e-16 A^2) | 2.28 | 1.78 | 2.14 | 2.18 | 2.90 |
| en (nV/rtHz) | 4.81 | 5.37 | 4.83 | 4.18 | 4.03 |

In the low range they are as follows.

| parameter | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Tz0 (ohm) | 775 | 929 | 996 | 653 | 639 |
| fn (MHz) | 1124 | 971 | 1056 | 1180 | 1423 |
| Q | 0.804 | 0.769 | 0.823 | 0.832 | 0.806 |
| fhp (kHz) | 47.1 | 34.0 | 75.7 | 34.9 | 70.7 |
| fp (MHz) | 2.93 | 3.30 | 85.88 | 0.76 | 1.79 |
| rin (ohm) | 92 | 100 | 89 | 106 | 75 |
| vos (uV) | 12.7 | 19.2 | 29.3 | -4.1 | 10.9 |
| vcm (V) | 1.329 | 1.256 | 1.325 | 1.333 | 1.404 |
| vlp (V) | 0.866 | 0.806 | 0.463 | 0.755 | 0.847 |
| vln (V) | 0.614 | 0.562 | 0.321 | 0.816 | 0.643 |
| iw (pA/rtHz) | 5.38 | 6.28 | 3.79 | 9.24 | 3.94 |
| kf (1e-16 A^2) | 59.6 | 42.9 | 39.4 | 61.8 | 78.3 |
| en (nV/rtHz) | 16.05 | 15.39 | 13.24 | 13.47 | 15.76 |

The offsets are those of the transistors without mismatch. The mismatch offset is judged on the transistors by the `offset` row and is not part of the model.

## Planted fault

`tests/faults/small_integrating_cap.patch` draws the six units of the offset loop's integrating MIM capacitor at 17 x 17 um instead of 29 x 29 um, about a third of its 10 pF. The `[[fault]]` entry `small_integrating_cap` expects it to fail `model_hp_hi`. We ran the model testbench on a scratch copy with the patch applied, with the shelf and skew in the model (`signoff sim signoff/malor.toml model` at ss_cold, then at ff_cold, tt, ss_hot and ff_hot):

- The model's hp_hi reads 198 kHz at tt, 149 at ss_hot, 230 at ss_cold, 177 at ff_hot and 278 at ff_cold, so `model_hp_hi` fails at ss_cold and ff_cold. `model_hp_lo` fails at ss_cold too (315 kHz).
- The fit and the eyes run at all five corners. The model's low-range eye reads 0.37 to 1.28 points below the transistors', so `model_eye_lo` fails at tt and ff_cold as well.

## Long runs on the model

`make model-runs` fits the model afresh at all five corners, two at a time, through `runs/model_runs.toml`. That configuration includes `signoff/malor.toml` and adds the command testbench `model_runs` (`malor/model_runs.py`), which fits the model exactly as the `model` testbench does and then runs it. It also refits the model at the range thresholds' means (`doc/notes/range-thresholds.md`).

The input is a current file of 50 ps steps read by the XSPICE `filesource`. It holds the bits with the 100 ps linear edges of the `eye` testbench and a seeded noise current (seed 20260 and up) made with numpy and shaped to the fitted input-referred density of that corner and range. The noise fades in over the 2 ns before the first bit and stops at 3 GHz. ngspice's devices are silent in transient, so this is the only noise in these runs, and it is an estimate from `.noise` of the transistors. The shot noise of the mean photocurrent, 2 q I, is added to it. The model's outputs carry 20 fF of wiring and no limiter input, since they are driven through 10 ohm.

- Long eyes use PRBS15 (x^15 + x^14 + 1, 32767 bits) at 500 Mb/s after 20 bits, 20 uA pp in the high range and 200 uA pp in the low range at the mean photocurrent. The opening is measured as in the `eye` testbench. The baseline wander is the peak-to-peak running mean, over 31 bits, of each sample less the mean level of its bit value.
- The dynamic-range sweep uses eight periods of PRBS7 at 15 amplitudes in each range, from 0.05 uA to 2 mA pp in the high range and 0.2 uA to 10 mA pp in the low range. The mean photocurrent is raised to half the amplitude where that is larger, so the zero level never falls below a dark photodiode. From it the testbench prints three figures of a TIA datasheet for each range:

| figure | meaning |
|---|---|
| `sensitivity_hi_ua`, `sensitivity_lo_ua` | smallest pp amplitude at which the opening reaches 60% |
| `linear_hi_ua`, `linear_lo_ua` | maximum input current for linear operation: the pp amplitude at which the settled swing over the amplitude falls 1 dB below its value at 20 or 200 uA pp |
| `overload_hi_ua`, `overload_lo_ua` | input overload current: the largest pp amplitude, above the widest opening, at which the opening is still 60% |
| `overload_hi_closes`, `overload_lo_closes` | 1 if the opening falls below 60% within the sweep, 0 if `overload_*_ua` is only the top of the sweep |

- At the range thresholds the model is refitted at each threshold's mean and swept over 0.01 to 2 times that mean. The testbench prints the mean (`mean_up_hi_ua`, `mean_top_hi_ua`, `mean_down_lo_ua`, `mean_bottom_lo_ua`), the transistors' high-pass corner there (`hp_up_hi_khz`, ...) and the worst opening over a link's swings, from 2/3 of the mean to twice the mean (`eye_up_hi_pct`, ...).

Results of `signoff sim runs/model_runs.toml model_runs --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` on 2026-12-24, with every block drawn and extracted, all from the model fitted at that corner. `doc/runs/model_runs.txt` and the two plots still hold the last `make model-runs`, at tt and ss_cold before the shelf and skew.

| corner | range | long eye (%) | opening (mV) | settled swing (mV) | wander (mV) | sensitivity (uA pp) | linear up to (uA pp) | overload (uA pp) |
|---|---|---|---|---|---|---|---|---|
| tt | high | 89.4 | 85.9 | 96.1 | 9.3 | 1.65 | 189 | at least 2000 |
| tt | low | 88.5 | 138.7 | 156.7 | 14.0 | 9.4 | 1243 | at least 10000 |
| ss_hot | high | 90.2 | 100.7 | 111.6 | 9.4 | 1.54 | 138 | at least 2000 |
| ss_hot | low | 90.2 | 169.2 | 187.6 | 16.0 | 7.7 | 1047 | at least 10000 |
| ss_cold | high | 90.4 | 93.6 | 103.6 | 11.2 | 1.46 | 114 | at least 2000 |
| ss_cold | low | 87.6 | 170.0 | 194.1 | 23.4 | 7.9 | 617 | at least 10000 |
| ff_hot | high | 88.1 | 74.5 | 84.5 | 7.1 | 1.77 | 203 | at least 2000 |
| ff_hot | low | 87.8 | 117.1 | 133.4 | 14.1 | 9.1 | 1360 | at least 10000 |
| ff_cold | high | 87.8 | 70.6 | 80.5 | 10.2 | 1.93 | 235 | at least 2000 |
| ff_cold | low | 85.8 | 111.1 | 129.5 | 14.7 | 12.1 | 1400 | at least 10000 |

The model's eye never closed within the sweep, so each overload figure is the top of the sweep (see the limits below). The linear range is smallest at ss_cold, 114 uA pp in the high range and 617 uA pp in the low range, and the sensitivity is poorest at ff_cold, 1.93 and 12.1 uA pp.

The long eyes carry the seeded noise, and the long runs of PRBS15 bring out the baseline wander. The offset loop's corner is a time constant of several hundred bits, and the running disparity of PRBS15 over that span moves the baseline by 7 to 23 mV peak to peak. The run took 39 minutes with two corners at once, about 13 minutes a corner, most of it in the three fits and the transistors' eye, and the bench has a time-out of 30 minutes.

![Long eyes](model_long_eye.png)

![Dynamic range](model_dynamic_range.png)

## Limits of the model

- The model's sink has no current limit. The transistors' sink reaches about 170 uA at ss_hot, so sweep points with a mean photocurrent above that go beyond what the front end can cancel.
- Nothing in the model closes the eye at overload. The swing limits compress the intersymbol interference with the swing, so the opening over the settled swing only grows, and `overload_*_ua` reads the top of the sweep with `overload_*_closes` at 0. On the transistors the overload is set by the sink's limit and by the input stage leaving its operating range, neither of which the model carries, so the model's overload figure is a lower bound that the front end does not reach.
- The parameters belong to one mean photocurrent per range. The runs at the range thresholds refit the model at each mean; the other runs use the testbench's means of 10 and 100 uA.
- The edge skew is fitted at the eye testbench's swings and holds at every amplitude above a few mV, where it may overstate the skew of small signals.
- The input noise is fitted from 1 to 300 MHz only. The rising part is extrapolated above that, and the long runs cut it at 3 GHz.
- The range pin only blends the two parameter sets. The recovery after a range toggle, which the `dcstep` testbench measures on the transistors, is not modelled beyond what the offset loop gives.
- The output common mode, the offset and the swing limits are fixed per corner and do not follow the supply during a run.
