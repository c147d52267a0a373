# Supply floor set by the dummy capacitor

With the photodiode cathode and vpd on one node, a ripple v on that node drives jwC v into each input: the
photodiode's 150 fF at the main input and the replica's MIM dummy at idum. The front end subtracts the two, so what
reaches v(outp, outn) is about

    |H(f)| = 2 pi f |C_dummy - C_pd| |Zt(f)|

The photodiode's capacitance is the user's and does not follow the kit's capacitor corners, while the 8.5 x 8.5 um
MIM does. An ac run of the MIM alone at 1 MHz gave 149.6 fF at tt, 170.5 fF with high capacitors and 130.3 fF with
low capacitors, so the mismatch is 20 fF at the capacitor corners, 13 to 14% (the area term's tolerance alone is
about 11.5%, and the fringe adds to it).

Taking Zt(f) from the `ac` runs of each corner (`signoff sim signoff/malor.toml ac`, extracted core, other blocks
schematic) gives the floor below. It is the least the `supply` testbench can read at that corner, whatever the
rest of the front end does.

| corner | C_dummy - C_pd | high range, 10 kHz to 10 MHz | high range, 10 MHz to 1 GHz | low range, 10 MHz to 1 GHz |
|---|---|---|---|---|
| tt | -0.4 fF | -79.4 dB | -47.1 dB | -56.4 dB |
| ss_hot | +20.5 fF | -42.9 dB | -12.6 dB (562 MHz) | -20.8 dB |
| ss_cold | +20.5 fF | -43.4 dB | -12.2 dB (631 MHz) | -19.1 dB |
| ff_hot | -19.7 fF | -45.7 dB | -12.5 dB (668 MHz) | -22.6 dB |
| ff_cold | -19.7 fF | -46.0 dB | -11.4 dB (841 MHz) | -22.6 dB |

- In band the floor rises at 20 dB a decade up to the transimpedance's own corner, so it peaks near the bandwidth
  and not at 300 MHz.
- The high range's floor at the capacitor corners is 1.4 to 2.6 dB under the project's -10 dB bound, so every
  other path from the supply must stay well below it there.
- Below 10 MHz the floor is more than 12 dB under the -30 dB bound, so the low band is set by the rest of the
  front end (the offset loop's sink first).
- A user who filters the cathode's bias removes this floor with the ripple itself.
