# Finger loops

Each TIA's input device is eight nfet_01v8 instances of W = 10 um, L = 0.15 um. Their gates and drains are joined
through estimated bus wiring, and each source has its own pin. The testbenches return the sources through
`benches/lib/return_single.spice` or `return_split.spice`: a 10 pH strap with 0.6 ohm per finger, 4 pH and
0.05 ohm of bus between neighbours, and the ground return. The return is 0.22 nH at the centre of the bus
(single) or 0.44 nH at each end (split), each followed by a three-section R-L ladder fitted by
`python3 -m malor.return_fit` for Q between 29.2 and 31.5 from 1 to 100 GHz.

## Method

`benches/loops.sp` holds both returns side by side and runs every sweep in both ranges in one ngspice session.
The low range is set by driving rng to the supply and raising the mean photocurrent to 100 uA. Each break is a
voltage source in series with the finger source and a current source into its return side. `malor/loops.py`
takes the device side as the forward side of the loop and the return side as its return:

- Tv = -v(return) / v(forward) from the voltage injection,
- Ti = i(into return) / i(into forward) from the current injection,
- Middlebrook's return ratio (Tv Ti - 1) / (Tv + Ti + 2), and T as minus that, so +1 is the critical point.

This is exactly zero for a break through passive parts alone, and it matches a known unilateral loop (both are
checked in `tests/test_loops.py`). The testbench takes three views of each TIA.

- **Single breaks.** Double injection at each of the 16 finger sources in turn, with only that break's voltage
  source driven in one sweep and only its current source in the other.
- **Modes.** Double injection at all eight breaks of one TIA at once, weighted by the eight orthonormal cosine
  patterns cos(pi k (j - 1/2) / 8) over fingers j = 1 to 8, the first being the common mode. The deck writes the
  pattern-weighted sums of the return and forward voltages and of the break currents, and the same formula gives
  the modal T. The patterns are the modes of a uniform bus, so this view gives the loop gain of each
  inter-finger pattern without the dilution of a single break, but not an exact eigenvalue.
- **Driving points.** The current run of each single break joins the break and drives 1 A into it, so the
  source node's voltage is its parallel driving-point impedance. A current source at each TIA input (iin, and
  the replica's idum) gives the same there. These sweeps run to 100 GHz, because the device still has gain well
  above 40 GHz.

Single breaks and driving points take 10 MHz to 100 GHz, modes 10 MHz to 40 GHz, all at 300 points a decade.
That is 264 sweeps a corner.

`finger_t` is the largest |T| where Im T changes sign with Re T positive, over the single breaks and the modes
from 10 MHz to 40 GHz, for the single return. It reads 1 where a driving point has an unstable pole pair.
`finger_t_split` is the same for the split return. Each range prints its single-break and modal figures
separately as well (`finger_t_hi_breaks`, `finger_t_lo_modes` and so on).

### Pole fit

`malor/polefit.py` finds every interior maximum of |Z| that stands at least 1.1 times above the higher of its two
flanking minima. Over the peak frequency within a factor of 1.05 it fits Z = N(s) / (s^2 + a1 s + a0), with N of
order 3, by Sanathanan-Koerner iteration. A pair with a1 or a0 below zero has a pole in the right half-plane and is
unstable. Its Q is sqrt(a0) / a1, printed negative for an unstable pair, which the `node_q` row cannot meet. A fit
that misses its samples by more than 10% rms fails the run. `node_q` is the Q of the least damped pair over all 18
driving points of a range for the single return, an unstable pair counting before any stable one. `node_q_split` is
the same for the split return.

The sign of Re Z at a maximum of |Z| is not a test, because a nearby zero decides it. A mode that all eight
fingers share appears at one finger as a pole-zero doublet. The tests hold the case of a Q 30 resonance at
30 GHz behind 0.22 nH with a zero 1.7% below or above the pole. With the zero below, Re Z at the peak is
negative for the stable pole and positive for the unstable one, while the fit reads Q of +30 and -30.

### Withdrawn rule

The earlier version of this analysis read 1 wherever the series driving-point impedance at a break had its
reactance rising through zero with negative resistance. These notes claimed that this caught a mode shared by
all fingers that the break gain misses. That claim is withdrawn. The series impedance at a break stays
capacitive on a shared mode, and the rule did not fire on any of the oscillating gate-feed variants. The rule is
removed and the modes and driving points above replace it.

## Kick

`benches/kick.sp` injects a 1 ps, 0.4 mA triangle into the source of finger 1 of one TIA and runs 10 ns from the
operating point. Four copies of the front end are kicked at once, one per range and TIA. `kick_decay` is the
peak of each finger current less its final average from 8 to 10 ns over its peak from 0.1 to 1 ns, and reads 2
unless that ratio is below 0.5.

- The deck sets reltol to 1e-7 for itself. Its `.options` line follows signoff's `reltol=1e-4` in the generated
  `run.sp` and wins, because the early peak and the number of time points both change when it is taken out.
  `malor/kick.py` also reads the reltol that `run.sp` sets last and fails unless it is 1e-7.
- `kick_swing_mv` is the largest move of the kicked source in the 20 ps after the kick starts. It stays near
  2.3 mV, so the kick is linear.
- `kick_over_tol` is the early peak over the eight fingers, divided by reltol times the finger bias plus
  abstol (about 20 pA on 192 uA). A late figure is resolved down to about 1 / `kick_over_tol` of the early one.

## Results on the schematic

The figures come from `signoff sim signoff/malor.toml loops --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2` and
the same for `kick`, on the schematic with estimated wire loads. Each `finger_t` column is the larger of the two
ranges.

| corner | finger_t breaks | finger_t modes | finger_t_split | node_q | node_q at | kick_decay max | kick_swing_mv | kick_over_tol |
|---|---|---|---|---|---|---|---|---|
| tt | 2.01e-5 | 7.06e-7 | 1.64e-5 | 1.16 to 1.17 | 34.7 GHz | 4.39e-6 | 2.26 to 2.27 | 68 to 171 |
| ss_hot | 1.28e-5 | 4.35e-7 | 1.02e-5 | 1.29 to 1.29 | 33.6 GHz | 2.45e-6 | 2.14 to 2.15 | 75 to 150 |
| ss_cold | 2.08e-5 | 7.34e-7 | 1.66e-5 | 1.13 to 1.14 | 33.7 GHz | 2.46e-6 | 2.22 to 2.24 | 94 to 188 |
| ff_hot | 2.27e-5 | 8.12e-7 | 1.90e-5 | 1.15 to 1.19 | 35.8 GHz | 5.70e-6 | 2.31 to 2.33 | 56 to 137 |
| ff_cold | 5.14e-5 | 1.91e-6 | 4.33e-5 | 0.87 to 0.93 | 35.2 GHz | 1.91e-6 | 2.33 to 2.36 | 140 to 360 |

- Every driving-point pair is stable at every corner in both ranges. The least damped one is the source-node
  resonance of the return inductance against the finger near 34 GHz, with Q near 1.
- The modes read 20 to 40 times lower than the single breaks. The path from one finger through the shared gate
  to the others is matched by the same path back, so the circuit is nearly reciprocal across each pattern.
- The low range reads below the high range on both loop-gain views at every corner, and `node_q` differs
  between the ranges by at most 6%.
- `return_q` reads 29.3 to 31.5 at 1, 10, 40 and 100 GHz at every corner, since the ladder has no corner
  dependence.
- Every `kick_decay` lies below 1 / `kick_over_tol` (at most 0.018), so every finger current has fallen below the
  solver's floor by 8 ns. The figure bounds the decay to that floor and no further.

The split return reads slightly lower than the single one on both loop-gain views, and its `node_q` lies within
1% of the single return's, so the choice between them does not rest on stability at these sizes. We keep the single return, which has one inductor less to draw and is the
arrangement that the reference case moved to (On the stability of MMIC's using transistors with inductive source
feedback, Section 4).

One corner of `loops` takes about 75 s on one core (6 min 17 s of CPU for the five corners). One corner of
`kick` takes about 9 s on the design.

## Planted variants

Two patches in `tests/faults/` change `cells/malor_tia_pair.spice` in a copy. Both put 0.5 nH in each TIA's
gate feed, between the input and the centre of the finger gate bus (iin to mgc, idum to rgc), and add a
capacitor from every finger source to vss.

| variant | patch | faults | transient at tt | loops at tt | kick at tt |
|---|---|---|---|---|---|
| 20 fF per source | `gate_feed_oscillates.patch` | `gate_feed_oscillates` (finger_loops), `gate_feed_oscillates_kick` (kick) | grows from 54 nA to 0.84 mA and holds it at 30.3 GHz | `finger_t` 1, `node_q` -46 to -25 at 30.2 to 30.5 GHz | `kick_decay` 2 |
| 11.4 fF per source | `gate_feed_rings.patch` | `gate_feed_rings` (node_q) | rings at 32.9 GHz and falls from 1.95 to 0.77 uA over 19 ns | `finger_t` 4.5e-3, `node_q` 51 (low range) and 1985 (high range) | `kick_decay` at most 0.49 |

The single breaks read only 2e-3 to 5e-3 on both variants, and the modes less, so the driving-point fit is the
view that sees them. The ringing variant's Q of about 2000 in the high range agrees with its transient, whose
envelope falls by a factor of 2.5 in 19 ns (Q of about 2100 at 32.9 GHz).

The transients come from a plain ngspice deck (`build/transient/gate_feed.sp`, not kept) built from the kick's
generated deck with the patched cell: the high-range copy with main finger 1 kicked alone, reltol 1e-6,
20 ns. The peak-to-peak finger current was read in 1 ns windows. The loops and kick figures come from
`signoff sim signoff/malor.toml loops --corner tt` and `... kick --corner tt` on a patched copy of the project.
The oscillating variant's kick takes 6 minutes at tt on one core, because the solver follows the oscillation at
reltol 1e-7.

The project's row `node_q` holds the design to at most 5. The design reads at most 1.30 at the five corners, and
a pair of Q 5 loses e^-pi of its amplitude every 5 cycles.

## Gate resistance

The kit's MOS models have no gate resistance (rgatemod = 0), so the distributed poly resistance of a 10 um
finger is absent. We ran `ac`, `noise` and `loops` at tt on a copy of the project with a resistor in series with
every finger gate, once at 270 ohm (poly contacted at both ends, as drawn) and once at 1.1 kOhm (one end). The
modified cell was not committed.

| gate resistance | bw_hi_mhz | noise_hi_na | finger_t | node_q | node_q at |
|---|---|---|---|---|---|
| none | 874.2 | 87.08 | 2.01e-5 | 1.17 | 34.7 GHz |
| 270 ohm | 885.2 | 87.36 | 7.18e-5 | 1.07 | 38.4 GHz |
| 1.1 kOhm | 919.1 | 88.23 | 2.13e-5 | 1.44 | 41.9 GHz |

The high-range bandwidth rises by 1.3% and 5.1% and the noise by 0.3% and 1.3%. The gate resistance moves the
source-node resonance up in frequency. At 270 ohm it lowers `node_q`, and at 1.1 kOhm it raises it to 1.44,
which is still far from the bound.

The shared mode of the oscillating variant is damped far more. With 270 ohm per finger added to the
`gate_feed_oscillates` copy, `loops` at tt reads `finger_t` of 3.7e-4 and a stable pair of Q 5.0 to 5.7 at
30.8 GHz, where the variant without it has Q of -46 to -25. Leaving the gate resistance out is therefore the
conservative side for stability.
