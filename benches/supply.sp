MALOR supply to differential output with the photodiode cathode and vpd on vdd, both ranges
.include lib/fixture.spice
.include lib/photodiode.spice

* The cathode and vpd sit on vdd with no filter, the worst case a user can wire. The supply carries a unit
* ac signal for .ac and a 20 mV step with a 1 ns edge at 0.5 us for .tran.
vdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 0.5u {vdd} 0.501u {vdd + 0.02})

* HIGH RANGE AT 10 uA
vrng_hi rng_hi 0 0
xhi iin_hi outp_hi outn_hi rng_hi vdd 0 vdd up_hi down_hi fixture
xpd_hi vdd iin_hi photodiode
imean_hi vdd iin_hi dc 10u

* LOW RANGE AT 100 uA
vrng_lo rng_lo 0 {vdd}
xlo iin_lo outp_lo outn_lo rng_lo vdd 0 vdd up_lo down_lo fixture
xpd_lo vdd iin_lo photodiode
imean_lo vdd iin_lo dc 100u

.control
save v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)

* GAIN IN TWO BANDS
ac dec 40 10k 1g
let gain_hi_db = db(v(outp_hi) - v(outn_hi))
let gain_lo_db = db(v(outp_lo) - v(outn_lo))
set wr_singlescale
set wr_vecnames
wrdata supply_ac.txt gain_hi_db gain_lo_db
meas ac supply_lf_db max gain_hi_db from=10k to=10meg
print supply_lf_db
meas ac supply_lf_db max gain_lo_db from=10k to=10meg
print supply_lf_db
meas ac supply_hf_db max gain_hi_db from=10meg to=1g
print supply_hf_db
meas ac supply_hf_db max gain_lo_db from=10meg to=1g
print supply_hf_db

* 20 mV STEP
* The loop's slowest time constant is under 5 us, so 8 us after the step holds the whole excursion.
tran 2n 8.5u 0 5n
let move_hi = (v(outp_hi) - v(outn_hi)) * 1000
let move_lo = (v(outp_lo) - v(outn_lo)) * 1000
meas tran before_hi avg move_hi from=0.3u to=0.5u
meas tran before_lo avg move_lo from=0.3u to=0.5u
let move_hi = abs(move_hi - before_hi)
let move_lo = abs(move_lo - before_lo)
wrdata supply_step.txt move_hi move_lo
meas tran supply_step_mv max move_hi from=0.5u to=8.5u
print supply_step_mv
meas tran supply_step_mv max move_lo from=0.5u to=8.5u
print supply_step_mv
.endc
.end
