# Eye sampling phase

## Cause

The first eye measurement searched the sampling phase over one bit time. A waveform delayed by 0.7 ns then had
its best phase past the end of the bit, and the search sampled each bit's end as the start of the next, labelled
with the next bit's value. Its test with a delayed first-order eye read 83.5% against 96.0%.

## Fix

The phase is searched over two bit times, and the waveform must run two bits past the last one. The test with
the delayed waveform now reads the same opening as the plain one, with the phase moved by the delay.

Runs: the figures are from `tests/test_eye.py` on synthetic waveforms, not from a simulation.
