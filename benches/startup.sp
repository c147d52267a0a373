MALOR power-up: supply ramp with the photodiode at its mean current, both ranges
.include lib/fixture.spice
.include lib/photodiode.spice

* The supply rises from 0 V to vdd in 1 us, where malor/startup.py expects the
* ramp to end. The low-range pin sits on that supply, so it comes up with it,
* and the reference current rises over the same 1 us. The photocurrent is
* present from the start.

vdd vdd 0 pwl(0 0 1u {vdd})

* Cathode and vpd on the supply, so both input capacitances see the ramp
vpd vpd vdd 0

* HIGH RANGE AT 10 uA
vrng_hi rng_hi 0 0
xhi iin_hi outp_hi outn_hi rng_hi vdd 0 vpd up_hi down_hi fixture ramp=1u
xpd_hi vpd iin_hi photodiode
imean_hi vpd iin_hi dc 10u

* LOW RANGE AT 100 uA
xlo iin_lo outp_lo outn_lo vdd vdd 0 vpd up_lo down_lo fixture ramp=1u
xpd_lo vpd iin_lo photodiode
imean_lo vpd iin_lo dc 100u

* The offset loop's time constant is 0.9 to 4.6 us, so the run lasts 30 us after
* the ramp, at steps of at most 50 ns.
.control
save v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)
tran 10n 31u 0 50n
set wr_singlescale
set wr_vecnames
let diff_hi = v(outp_hi) - v(outn_hi)
let mean_hi = (v(outp_hi) + v(outn_hi)) / 2
let diff_lo = v(outp_lo) - v(outn_lo)
let mean_lo = (v(outp_lo) + v(outn_lo)) / 2
wrdata startup.txt diff_hi mean_hi diff_lo mean_lo
.endc
.end
