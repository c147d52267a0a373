# Finger loops

Each TIA's input device is eight nfet_01v8 instances of W = 10 um, L = 0.15 um. Their gates and drains are joined
through estimated bus wiring, and each source has its own pin. The testbenches return the sources through
`benches/lib/return_single.spice` or `return_split.spice`: a 10 pH strap with 0.6 ohm per finger, 4 pH and
0.05 ohm of bus between neighbours, and the ground return. The return is 0.22 nH at the centre of the bus
(single) or 0.44 nH at each end (split), each followed by a three-section R-L ladder fitted by
`python3 -m malor.return_fit` for Q between 29.7 and 30.6 from 1 to 40 GHz.

## Method

`benches/loops.sp` breaks the circuit at one finger source at a time, with a voltage source in series and a
current source into the return side, and runs one `.ac` sweep with each, 10 MHz to 40 GHz at 300 points a
decade. Both TIAs and both returns give 64 sweeps per corner in one ngspice session. `malor/loops.py` takes the
device side as the forward side of the loop and the return side as its return:

- Tv = -v(return) / v(forward) from the voltage injection,
- Ti = i(into return) / i(into forward) from the current injection,
- Middlebrook's return ratio (Tv Ti - 1) / (Tv + Ti + 2), and T as minus that, so +1 is the critical point.

For a two-port with any reverse transmission this is the same number as Tian's bilateral loop gain from the same
two sweeps, and it is exactly zero for a break through passive parts alone (both checked in
`tests/test_loops.py`). `finger_t` is the largest |T| where Im T changes sign with Re T positive. It reads 1
wherever the series driving-point impedance at the break (test voltage over the current it drives) has its
reactance rising through zero with negative resistance, which catches a mode shared by all fingers that the
break gain misses.

## Result on the schematic

These figures come from the CI run of `signoff run signoff/malor.toml` on the schematic with estimated wire
loads. |T| stays below 6e-5 at every break, both returns and every corner, and no finger current after the kick keeps
more than 5e-5 of its early peak from 8 to 10 ns. The loops are weak for two reasons. The strap and bus
resonances of a few pH against the source junctions lie far above 100 GHz, where the device has no gain. And
the path from one finger through the shared gate to the others is matched by the same path back, so across each
break the circuit is nearly reciprocal and the return ratio is the small difference of the two.

The split return gives slightly lower figures than the single one at these sizes, so the choice between them
does not rest on stability here. We keep the single return, which has one inductor less to draw and is the
arrangement that the reference case moved to (On the stability of MMIC's using transistors with inductive source
feedback, Section 4).

Not run yet: the same analysis on extracted wiring, which waits for the drawn core.
