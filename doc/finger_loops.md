# Finger loops

Each TIA's input device is eight nfet_01v8 instances of W = 10 um, L = 0.15 um, drawn in one interleaved row
with the other TIA's fingers (M R R M M R R M M R R M M R R M, 1.6 um pitch). Their gates and drains are joined
inside the drawn core, and each source has its own 8 um metal3 strap to its own pin. The extraction gives
capacitance only, so the testbenches return the sources through `benches/lib/return_single.spice` or
`return_split.spice`, which hold the inductance and resistance of each strap (8 pH, 0.94 ohm) and of the source
bus along the core's lower edge at 1 pH/um and 0.0125 ohm/um. The bus segments follow the drawn strap positions,
so the main TIA's bus has segments of 4.8 and 1.6 um in turn and the replica's the reverse. The return is
0.22 nH tapped at the mean strap position (single) or 0.44 nH at each end of the bus (split), each followed by a
three-section R-L ladder fitted by `python3 -m malor.return_fit` for Q between 29.2 and 31.5 from 1 to 100 GHz.

## Method

The single return is swept by `benches/loops.sp` in the high range and by `benches/loops_lo.sp` in the low range,
and the split return by `benches/loops_split.sp` in both. The three decks are written from one text by
`python3 -m malor.loops_deck`, so they differ only in the return and the ranges. The high range's deck also sweeps
the return paths alone. The split by range keeps the planted loop faults, which show in the high range, to half of
the sweeps. The low range is set by driving rng to the supply and raising the mean photocurrent to 100 uA. Each break is a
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
unstable. Its Q is sqrt(a0) / a1, printed negative for an unstable pair, which the `node_q` row cannot meet. Where
one pair misses its samples by more than 10% rms, two pairs are fitted over the same window, because two shared
modes can sit within 1% of each other, and every pole inside the window is judged. A fit of two pairs that still
misses by more than 10% fails the run. `node_q` is the Q of the least damped pair over all 18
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
operating point. Two copies of the front end are kicked at once, one per TIA, and `benches/kick_lo.sp` does the
same in the low range (both written by `python3 -m malor.kick_deck`). `kick_decay` is the
peak of each finger current less its final average from 8 to 10 ns over its peak from 0.1 to 1 ns, and reads 2
unless that ratio is below 0.5.

- The deck sets reltol to 1e-7 for itself. Its `.options` line follows signoff's `reltol=1e-4` in the generated
  `run.sp` and wins, because the early peak and the number of time points both change when it is taken out.
  `malor/kick.py` also reads the reltol that `run.sp` sets last and fails unless it is 1e-7.
- `kick_swing_mv` is the largest move of the kicked source in the 20 ps after the kick starts. It stays between
  2.6 and 3.7 mV on the drawn core, so the kick is linear.
- `kick_over_tol` is the early peak over the eight fingers, divided by reltol times the finger bias plus
  abstol (about 20 pA on 192 uA). A late figure is resolved down to about 1 / `kick_over_tol` of the early one.

## Results on the drawn core

The figures come from the CI run of `make signoff` on the first drawn core (mirror halves, capacitance only),
with the other blocks as schematics. Each column is the worst of the two ranges. The core drawn in full common
centroid reads within 4% of them on the loop gains and driving points, and its largest `kick_decay` is 6.6e-5 at
ff_cold, still below the solver's floor (`doc/core_layout.md`). The datasheet gives its figures from the latest run.

| corner | finger_t breaks | finger_t modes | finger_t_split | node_q | node_q at | kick_decay max | kick_swing_mv | kick_over_tol |
|---|---|---|---|---|---|---|---|---|
| tt | 1.72e-3 | 2.16e-5 | 1.70e-3 | 1.44 to 1.45 | 31.6 to 31.8 GHz | 1.9e-6 | 2.84 to 3.49 | 394 to 445 |
| ss_hot | 1.70e-3 | 2.10e-5 | 1.68e-3 | 1.59 to 1.60 | 30.6 GHz | 1.5e-7 | 2.61 to 3.26 | 850 to 928 |
| ss_cold | 1.68e-3 | 2.10e-5 | 1.66e-3 | 1.39 to 1.40 | 30.9 to 31.0 GHz | 8.6e-7 | 2.68 to 3.32 | 419 to 481 |
| ff_hot | 1.72e-3 | 2.18e-5 | 1.71e-3 | 1.43 to 1.47 | 32.6 to 32.7 GHz | 1.9e-6 | 3.04 to 3.71 | 207 to 251 |
| ff_cold | 1.66e-3 | 2.11e-5 | 1.64e-3 | 1.06 to 1.11 | 32.8 to 33.1 GHz | 3.6e-6 | 3.00 to 3.66 | 120 to 301 |

- Every driving-point pair is stable at every corner in both ranges. The least damped one is the source-node
  resonance of the strap and return inductance against the finger near 31 GHz, with Q near 1.5.
- The modes read about 80 times lower than the single breaks. The path from one finger through the shared gate
  to the others is matched by the same path back, so the circuit is nearly reciprocal across each pattern.
- The two ranges read within 1% of each other on every view.
- `return_q` reads 29.3 to 31.5 at 1, 10, 40 and 100 GHz at every corner, since the ladder has no corner
  dependence.
- Every `kick_decay` lies below 1 / `kick_over_tol` (at most 0.0083), so every finger current has fallen below
  the solver's floor by 8 ns. The figure bounds the decay to that floor and no further.

The split return reads slightly lower than the single one on the single breaks and slightly higher on the modes,
and its `node_q` lies within 1% of the single return's, so the choice between them does not rest on stability at
these sizes. We keep the single return, which has one inductor less to draw and is the arrangement that the
reference case moved to (On the stability of MMIC's using transistors with inductive source feedback, Section 4).

### Extracted against schematic

At tt the schematic of the same core, without the extracted wiring (`signoff sim signoff/malor.toml ac noise
loops --corner tt` on a copy without the core's `layout` key), reads:

| figure | schematic | extracted |
|---|---|---|
| `finger_t` | 2.7e-6 | 1.7e-3 |
| `node_q` | 1.17 to 1.20 at 34.9 GHz | 1.44 to 1.46 at 31.6 GHz |
| `bw_hi_mhz` | 667 | 567 |
| `noise_hi_na` | 70.8 | 71.4 |

The extracted gate and drain buses run side by side across the row and couple every finger to its neighbours,
which is what raises the single-break loop gain by almost three decades. It stays 290 times below the limit.
The extra capacitance on the source nodes lowers the source resonance by 10% and raises its Q a little.

One corner of `loops` takes about 75 s on one core and one corner of `kick` about 9 s on the design.

## Planted variants

Two patches in `tests/faults/` change `cells/malor_tia_pair.spice` in a copy and drop the core's `layout` key, so
the patched schematic is simulated. Both put 0.5 nH in each TIA's gate feed, between the input and the finger
gates, and add a capacitor from every finger source to vss.

| variant | patch | faults | transient at tt | loops at the five corners | kick |
|---|---|---|---|---|---|
| 20 fF per source | `gate_feed_oscillates.patch` | `gate_feed_oscillates` (finger_loops), `gate_feed_oscillates_kick` (kick) | oscillates at 1.75 mA peak to peak from 1 to 2 ns and 1.83 mA from 18 to 19 ns | `finger_t` 1 at every corner, `node_q` -79 to -15 | `kick_decay` 2 at every corner |
| 9.5 fF per source | `gate_feed_rings.patch` | `gate_feed_rings` (node_q) | rings and decays, 2.1 uA peak to peak from 1 to 2 ns and 13 pA from 18 to 19 ns | `node_q` 141 (high range) and 42 (low range) at tt, 19 to 37 at ff_hot and ff_cold, unstable at ss_hot and ss_cold; `finger_t` 4.5e-4 at tt | |

The single breaks read only 7e-5 to 8e-4 on both variants at the five corners, and the modes at most 3e-5, so the driving-point fit is the
view that sees them. The ringing variant's decay agrees with its fitted Q: a pair of Q 141 at 34 GHz falls by
e^-12 in 17 ns, and the transient falls by 6e-6.

The review of the first cut found 11.4 fF to ring with a Q of about 440. On the resized core that variant
oscillates in the high range (fitted Q of -69 at 33.5 GHz) and rings with two modes 0.5% apart in the low range,
so the planted ringing case uses 9.5 fF (`doc/notes/pole-fit-two-modes.md` gives the scan).

The transients come from a plain ngspice deck (not kept) built from the models of the generated `loops` deck at
tt and the patched cells: the high-range front end with the drawn-row return, main finger 1 kicked by 0.4 mA for
1 ps, reltol 1e-6, 20 ns. The loops and kick figures come from the faults of the CI run of `make signoff`.

The `kick` deck stops its transient when any finger current passes 0.8 mA. A finger carries about 0.2 mA and
the kick adds at most 0.4 mA for a picosecond, so only a circuit that has left its operating point gets there,
and `malor/kick.py` then reads every finger as not decaying (2) from the stop in the ngspice log. On the
oscillating variant the run stops between 1.0 and 1.9 ns at the five corners (`signoff sim` of `kick` on a
copy with `gate_feed_oscillates.patch` applied), and a corner takes seconds. Run to its end at reltol 1e-7 it
took 5.6 minutes at tt on one core and up to 11 minutes in CI, and it was the longest part of CI. A stable
design never meets the stop, and its figures are unchanged.

The project's row `node_q` holds the design to at most 5. The drawn core reads at most 1.60 at the five corners,
and a pair of Q 5 loses e^-pi of its amplitude every 5 cycles.

## Gate resistance

The kit's MOS models have no gate resistance (rgatemod = 0), so the distributed poly resistance of a 10 um
finger is absent. We ran `signoff sim signoff/malor.toml ac noise loops --corner tt` on copies of the project
without the core's `layout` key, once as it is and once with a resistor in series with every finger gate, at
270 ohm (poly contacted at both ends, as drawn) and at 1.1 kOhm (one end). The modified cells were not committed.

| gate resistance | bw_hi_mhz | noise_hi_na | finger_t | node_q | node_q at |
|---|---|---|---|---|---|
| none | 667.2 | 70.77 | 2.7e-6 | 1.17 to 1.20 | 34.9 GHz |
| 270 ohm | 673.3 | 70.96 | 1.7e-6 | 1.07 to 1.08 | 38.2 GHz |
| 1.1 kOhm | 693.5 | 71.55 | 5.1e-7 | 1.43 to 1.44 | 42.0 GHz |

The high-range bandwidth rises by 0.9% and 3.9% and the noise by 0.3% and 1.1%. The gate resistance moves the
source-node resonance up in frequency and lowers the loop gains. At 270 ohm it lowers `node_q`, and at 1.1 kOhm it
raises it to 1.44, which is still far from the bound.

The shared mode of the oscillating variant is damped far more. With 270 ohm per finger added to the
`gate_feed_oscillates` copy, `loops` at tt reads `finger_t` of 1.4e-5 and a stable pair of Q 4.9 to 5.5 at
31.3 GHz, where the variant without it has Q of -30 to -19. Leaving the gate resistance out is therefore the
conservative side for stability. Every drawn finger has its poly contacted at both ends.
