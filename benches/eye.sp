MALOR PRBS7 eye at 500 Mb/s in both ranges, from the operating point at the mean photocurrent
.include lib/fixture.spice
.include lib/photodiode.spice
.include lib/prbs7.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* HIGH RANGE: 0 to 20 uA
vrng_hi rng_hi 0 0
xhi iin_hi outp_hi outn_hi rng_hi vdd 0 vpd up_hi down_hi fixture
xpd_hi vpd iin_hi photodiode
imean_hi vpd iin_hi dc 10u
xbits_hi vpd iin_hi prbs7_source swing=20u

* LOW RANGE: 0 to 200 uA
vrng_lo rng_lo 0 {vdd}
xlo iin_lo outp_lo outn_lo rng_lo vdd 0 vpd up_lo down_lo fixture
xpd_lo vpd iin_lo photodiode
imean_lo vpd iin_lo dc 100u
xbits_lo vpd iin_lo prbs7_source swing=200u

.control
save v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)
tran 5p 554n 0 20p
linearize v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)
set wr_singlescale
set wr_vecnames
let vdiff = v(outp_hi) - v(outn_hi)
wrdata eye_hi.txt vdiff
let vdiff = v(outp_lo) - v(outn_lo)
wrdata eye_lo.txt vdiff
.endc
.end
