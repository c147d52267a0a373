MALOR output offset with the offset loop closed, untrimmed
.include lib/fixture.spice
.include lib/photodiode.spice

.param photo=10u lowrange=0

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 {lowrange*vdd}
xdut iin outp outn rng vdd 0 vpd fixture
xpd vpd iin photodiode
imean vpd iin dc {photo}

* One mismatch sample holds across alterparam and reset, so every case below
* sees the same offsets. Each case prints under its own name, and offset_mv
* takes the one farthest from zero, because the statistic needs one value a
* sample and a worst case must still come through.
.control
save v(outp) v(outn)
op
let offset_hi_mv = (v(outp) - v(outn)) * 1000
print offset_hi_mv
set case_hi = "$&offset_hi_mv"

alterparam photo=0
reset
op
let offset_dark_hi_mv = (v(outp) - v(outn)) * 1000
print offset_dark_hi_mv
set case_dark_hi = "$&offset_dark_hi_mv"

alterparam lowrange=1
reset
op
let offset_dark_lo_mv = (v(outp) - v(outn)) * 1000
print offset_dark_lo_mv
set case_dark_lo = "$&offset_dark_lo_mv"

alterparam photo=100u
reset
op
let offset_lo_mv = (v(outp) - v(outn)) * 1000
print offset_lo_mv

* WORST CASE
let offset_mv = offset_lo_mv
foreach case $case_hi $case_dark_hi $case_dark_lo
  let other = $case
  if abs(other) > abs(offset_mv)
    let offset_mv = other
  end
end
print offset_mv
.endc
.end
