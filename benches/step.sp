MALOR step response: photocurrent step in both ranges and a common-mode step at the outputs
.include lib/fixture.spice
.include lib/photodiode.spice

* The photocurrent steps are at 10 ns and the common-mode steps at 100 ns, and
* malor/step.py takes its windows from there. Each case has its own copy of
* the front end, because the offset loop's slow recovery from a photocurrent
* step also moves the output common mode.

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng_lo rng_lo 0 {vdd}
vrng_hi rng_hi 0 0

* PHOTOCURRENT STEP, HIGH RANGE: 10 to 15 uA
xhi iin_hi outp_hi outn_hi rng_hi vdd 0 vpd up_hi down_hi fixture
xpd_hi vpd iin_hi photodiode
imean_hi vpd iin_hi dc 10u
istep_hi vpd iin_hi pwl(0 0 10n 0 10.1n 5u)

* PHOTOCURRENT STEP, LOW RANGE: 100 to 105 uA
xlo iin_lo outp_lo outn_lo rng_lo vdd 0 vpd up_lo down_lo fixture
xpd_lo vpd iin_lo photodiode
imean_lo vpd iin_lo dc 100u
istep_lo vpd iin_lo pwl(0 0 10n 0 10.1n 5u)

* COMMON-MODE STEP
* The limiter-side idle level is held at 1.3 V through 20 kOhm to each output
* and steps up by 0.5 V, which pushes 25 uA into each follower. The servo has
* to pull the mean output back.
vidle idle 0 pwl(0 1.3 100n 1.3 101n 1.8)

xcmhi iin_cmhi outp_cmhi outn_cmhi rng_hi vdd 0 vpd up_cmhi down_cmhi fixture
xpd_cmhi vpd iin_cmhi photodiode
imean_cmhi vpd iin_cmhi dc 10u
ridle_p_hi idle outp_cmhi 20k
ridle_n_hi idle outn_cmhi 20k

xcmlo iin_cmlo outp_cmlo outn_cmlo rng_lo vdd 0 vpd up_cmlo down_cmlo fixture
xpd_cmlo vpd iin_cmlo photodiode
imean_cmlo vpd iin_cmlo dc 100u
ridle_p_lo idle outp_cmlo 20k
ridle_n_lo idle outn_cmlo 20k

.control
set wr_singlescale
set wr_vecnames

* Photocurrent steps: 50 ns at fine steps
save v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)
tran 2p 50n 0 10p
linearize v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)
let diff_hi = v(outp_hi) - v(outn_hi)
let diff_lo = v(outp_lo) - v(outn_lo)
wrdata step.txt diff_hi diff_lo

* Common-mode steps: 3 us
reset
save v(outp_cmhi) v(outn_cmhi) v(outp_cmlo) v(outn_cmlo)
tran 0.2n 3u 0 1n
linearize v(outp_cmhi) v(outn_cmhi) v(outp_cmlo) v(outn_cmlo)
let cm_hi = (v(outp_cmhi) + v(outn_cmhi)) / 2
let cm_lo = (v(outp_cmlo) + v(outn_cmlo)) / 2
wrdata cmstep.txt cm_hi cm_lo
.endc
.end
