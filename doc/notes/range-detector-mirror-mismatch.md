# Range detector's mirror mismatch

## Cause

The detector's PMOS mirror was first three 20 / 1 um devices. At 10 uA they run in weak inversion, where a
millivolt of threshold mismatch moves the mirrored current by about 2.5%, and at 20 um2 each their threshold
sigma is near 1 mV. The up trip point sits at 50 uA of sink current, so the mirror alone gave it a sigma of about
2 uA. In the high range the correction current's sigma is only 0.6 uA, so the detector's own mismatch set the
spread, and on 9 samples at tt the up trip point read 40.5 to 48.9 uA (sigma 2.6 uA) against the 40 to 50 uA
window.

## Fix

The mirror devices are 40 / 4 um, eight times the area. They stay near weak inversion, so that the copy keeps
about 0.2 V of Vds at ss_cold (the copy's drain moves from 0.68 to 0.60 V at tt and from 0.49 to 0.41 V at
ss_cold). The same 9 samples then read the up trip point at 41.7 to 47.1 uA (sigma 1.7 uA), and the nominal
part at 45.5 instead of 45.1 uA.

The down trip point hardly moved (sigma 3.8 uA before and 3.5 uA after), because the low range's correction
current sets its spread (`range-detector.md`).

Runs: before, `signoff sim signoff/malor.toml detect --corner tt`, stopped after 9 of its 30 samples, and after,
the same with `--samples 9`, both with the other blocks extracted and the `.dc` version of the testbench. Only the
mirror's sizes changed between them, so each sample should draw the same values. The down trip points of the two
runs agree sample by sample within 1.6 uA, which supports that.
