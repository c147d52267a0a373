MALOR transimpedance, bandwidth and high-pass corner in both ranges
.include lib/fixture.spice
.include lib/photodiode.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* HIGH RANGE
vrng_hi rng_hi 0 0
xhi iin_hi outp_hi outn_hi rng_hi vdd 0 vpd fixture
xpd_hi vpd iin_hi photodiode
imean_hi vpd iin_hi dc 10u
iac_hi vpd iin_hi dc 0 ac 1

* LOW RANGE
vrng_lo rng_lo 0 {vdd}
xlo iin_lo outp_lo outn_lo rng_lo vdd 0 vpd fixture
xpd_lo vpd iin_lo photodiode
imean_lo vpd iin_lo dc 100u
iac_lo vpd iin_lo dc 0 ac 1

.control
save v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)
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
.endc
.end
