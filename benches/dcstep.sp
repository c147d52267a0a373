MALOR offset loop recovery after a step of the mean photocurrent and after a range change each way
.include lib/fixture.spice
.include lib/photodiode.spice

* Every event is at 0.5 us, where malor/dcstep.py expects it. Each case has
* its own copy of the front end and starts from its own operating point, so
* the run is only as long as the slowest recovery (five loop time constants
* of up to 2.9 us at ss_hot, with margin).

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* HIGH RANGE STEP: 10 to 15 uA
vrng_hi rng_hi 0 0
xhi iin_hi outp_hi outn_hi rng_hi vdd 0 vpd up_hi down_hi fixture
xpd_hi vpd iin_hi photodiode
imean_hi vpd iin_hi dc 10u
istep_hi vpd iin_hi pwl(0 0 0.5u 0 0.5001u 5u)

* LOW RANGE STEP: 100 to 150 uA
vrng_lo rng_lo 0 {vdd}
xlo iin_lo outp_lo outn_lo rng_lo vdd 0 vpd up_lo down_lo fixture
xpd_lo vpd iin_lo photodiode
imean_lo vpd iin_lo dc 100u
istep_lo vpd iin_lo pwl(0 0 0.5u 0 0.5001u 50u)

* HIGH TO LOW RANGE AT 15 uA
vrng_hl rng_hl 0 pwl(0 0 0.5u 0 0.5001u {vdd})
xhl iin_hl outp_hl outn_hl rng_hl vdd 0 vpd up_hl down_hl fixture
xpd_hl vpd iin_hl photodiode
imean_hl vpd iin_hl dc 15u

* LOW TO HIGH RANGE AT 15 uA
vrng_lh rng_lh 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
xlh iin_lh outp_lh outn_lh rng_lh vdd 0 vpd up_lh down_lh fixture
xpd_lh vpd iin_lh photodiode
imean_lh vpd iin_lh dc 15u

.control
save v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo) v(outp_hl) v(outn_hl) v(outp_lh) v(outn_lh)
tran 10n 30u 0 25n
set wr_singlescale
set wr_vecnames
let step_hi = v(outp_hi) - v(outn_hi)
let step_lo = v(outp_lo) - v(outn_lo)
let toggle_hl = v(outp_hl) - v(outn_hl)
let toggle_lh = v(outp_lh) - v(outn_lh)
wrdata dcstep.txt step_hi step_lo toggle_hl toggle_lh
.endc
.end
