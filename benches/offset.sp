MALOR output offset with the offset loop closed, untrimmed
.include lib/fixture.spice
.include lib/photodiode.spice

.param photo=10u lowrange=0

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 {lowrange*vdd}
xdut iin outp outn rng vdd 0 fixture
xpd vpd iin photodiode
imean vpd iin dc {photo}

* One mismatch sample holds across alterparam and reset, so the dark and
* low-range cases below see the same offsets as offset_mv.
.control
save v(outp) v(outn)
op
let offset_mv = (v(outp) - v(outn)) * 1000
print offset_mv

alterparam photo=0
reset
op
let offset_dark_hi_mv = (v(outp) - v(outn)) * 1000
print offset_dark_hi_mv

alterparam lowrange=1
reset
op
let offset_dark_lo_mv = (v(outp) - v(outn)) * 1000
print offset_dark_lo_mv

alterparam photo=100u
reset
op
let offset_lo_mv = (v(outp) - v(outn)) * 1000
print offset_lo_mv
.endc
.end
