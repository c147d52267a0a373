MALOR transimpedance, bandwidth and high-pass corner in both ranges, with the corner at each end of each range's span
.include lib/fixture.spice
.include lib/photodiode.spice

* The high range spans dark to 65 uA and the low range 15 to 250 uA of mean photocurrent. The corner
* follows the sink current, so it is printed at both ends of each span as well as at the testbench mean.

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* HIGH RANGE
vrng_hi rng_hi 0 0
xhi iin_hi outp_hi outn_hi rng_hi vdd 0 vpd up_hi down_hi fixture
xpd_hi vpd iin_hi photodiode
imean_hi vpd iin_hi dc 10u
iac_hi vpd iin_hi dc 0 ac 1

xhi_dark iin_hi_dark outp_hi_dark outn_hi_dark rng_hi vdd 0 vpd up_hi_dark down_hi_dark fixture
xpd_hi_dark vpd iin_hi_dark photodiode
iac_hi_dark vpd iin_hi_dark dc 0 ac 1

xhi_top iin_hi_top outp_hi_top outn_hi_top rng_hi vdd 0 vpd up_hi_top down_hi_top fixture
xpd_hi_top vpd iin_hi_top photodiode
imean_hi_top vpd iin_hi_top dc 65u
iac_hi_top vpd iin_hi_top dc 0 ac 1

* LOW RANGE
vrng_lo rng_lo 0 {vdd}
xlo iin_lo outp_lo outn_lo rng_lo vdd 0 vpd up_lo down_lo fixture
xpd_lo vpd iin_lo photodiode
imean_lo vpd iin_lo dc 100u
iac_lo vpd iin_lo dc 0 ac 1

xlo_bottom iin_lo_bottom outp_lo_bottom outn_lo_bottom rng_lo vdd 0 vpd up_lo_bottom down_lo_bottom fixture
xpd_lo_bottom vpd iin_lo_bottom photodiode
imean_lo_bottom vpd iin_lo_bottom dc 15u
iac_lo_bottom vpd iin_lo_bottom dc 0 ac 1

xlo_top iin_lo_top outp_lo_top outn_lo_top rng_lo vdd 0 vpd up_lo_top down_lo_top fixture
xpd_lo_top vpd iin_lo_top photodiode
imean_lo_top vpd iin_lo_top dc 250u
iac_lo_top vpd iin_lo_top dc 0 ac 1

.control
save v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)
save v(outp_hi_dark) v(outn_hi_dark) v(outp_hi_top) v(outn_hi_top)
save v(outp_lo_bottom) v(outn_lo_bottom) v(outp_lo_top) v(outn_lo_top)
ac dec 40 1k 10g
let zt_hi = v(outp_hi) - v(outn_hi)
let zt_lo = v(outp_lo) - v(outn_lo)
let zt_hi_db = db(zt_hi)
let zt_lo_db = db(zt_lo)
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt zt_hi zt_lo
let zt_hi_re = real(zt_hi)
let zt_lo_re = real(zt_lo)
meas ac tz_hi_dbohm find zt_hi_db at=10meg
meas ac tz_lo_dbohm find zt_lo_db at=10meg
meas ac tz_hi_real find zt_hi_re at=10meg
meas ac tz_lo_real find zt_lo_re at=10meg
let edge_hi = tz_hi_dbohm - 3
let edge_lo = tz_lo_dbohm - 3
meas ac bw_hi_hz when zt_hi_db=edge_hi fall=1 from=10meg
meas ac bw_lo_hz when zt_lo_db=edge_lo fall=1 from=10meg
meas ac hp_hi_hz when zt_hi_db=edge_hi rise=last to=10meg
meas ac hp_lo_hz when zt_lo_db=edge_lo rise=last to=10meg
let bw_hi_mhz = bw_hi_hz / 1e6
let bw_lo_mhz = bw_lo_hz / 1e6
let hp_hi_khz = hp_hi_hz / 1e3
let hp_lo_khz = hp_lo_hz / 1e3
print bw_hi_mhz bw_lo_mhz hp_hi_khz hp_lo_khz
let tz_polarity = tz_hi_real / abs(tz_hi_real)
print tz_polarity
let tz_polarity = tz_lo_real / abs(tz_lo_real)
print tz_polarity

* CORNER AT THE ENDS OF EACH SPAN
let zt_hi_dark_db = db(v(outp_hi_dark) - v(outn_hi_dark))
let zt_hi_top_db = db(v(outp_hi_top) - v(outn_hi_top))
let zt_lo_bottom_db = db(v(outp_lo_bottom) - v(outn_lo_bottom))
let zt_lo_top_db = db(v(outp_lo_top) - v(outn_lo_top))
meas ac mid_hi_dark find zt_hi_dark_db at=10meg
meas ac mid_hi_top find zt_hi_top_db at=10meg
meas ac mid_lo_bottom find zt_lo_bottom_db at=10meg
meas ac mid_lo_top find zt_lo_top_db at=10meg
let edge_hi_dark = mid_hi_dark - 3
let edge_hi_top = mid_hi_top - 3
let edge_lo_bottom = mid_lo_bottom - 3
let edge_lo_top = mid_lo_top - 3
meas ac hp_hi_dark_hz when zt_hi_dark_db=edge_hi_dark rise=last to=10meg
meas ac hp_hi_top_hz when zt_hi_top_db=edge_hi_top rise=last to=10meg
meas ac hp_lo_bottom_hz when zt_lo_bottom_db=edge_lo_bottom rise=last to=10meg
meas ac hp_lo_top_hz when zt_lo_top_db=edge_lo_top rise=last to=10meg
let hp_hi_khz = hp_hi_dark_hz / 1e3
print hp_hi_khz
let hp_hi_khz = hp_hi_top_hz / 1e3
print hp_hi_khz
let hp_lo_khz = hp_lo_bottom_hz / 1e3
print hp_lo_khz
let hp_lo_khz = hp_lo_top_hz / 1e3
print hp_lo_khz
.endc
.end
