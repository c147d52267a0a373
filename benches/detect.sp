MALOR range detector: trip points in mean photocurrent with the offset loop closed, both ranges, and up at power-up in strong light
.include lib/fixture.spice
.include lib/photodiode.spice

* One instance for every case, so that under mismatch each sample is one part and its trip points move with its
* own correction current

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 dc 0
xdut iin outp outn rng vdd 0 vpd up down fixture
xpd vpd iin photodiode
imean vpd iin dc 0

.control
save v(vdd) v(up) v(down) v(xdut.ctl)

* STRONG LIGHT IN THE HIGH RANGE
* At 300 uA the high range's sink cannot follow, so the loop rails with ctl near vdd
alter imean dc=300u
op
let supply = v(vdd)
set supply_v = "$&supply"
let half = supply / 2
set half_v = "$&half"
let detect_railed_ctl_v = v(xdut.ctl)
print detect_railed_ctl_v
let detect_up_railed = v(up) gt half
print detect_up_railed

* Each trip point is found by halving an interval of mean photocurrent nine times, to within 0.13 uA, with the
* loop closed at every step. The flag must be deasserted at one end of the interval and asserted at the other,
* or the trip point is not printed. A .dc sweep gave the same trip points, but every point of a sweep with
* the loop closed falls back to gmin stepping, so it took four times as long.

* HIGH RANGE, UP
set low_a = 30u
set high_a = 78u
alter imean dc=$low_a
op
let flag_low = v(up) gt $half_v
set flag_low_v = "$&flag_low"
alter imean dc=$high_a
op
let flag_high = v(up) gt $half_v
set flag_high_v = "$&flag_high"
let step = 0
set step_v = "$&step"
while $step_v < 9
  let middle = ($low_a + $high_a) / 2
  set middle_a = "$&middle"
  alter imean dc=$middle_a
  op
  let asserted = v(up) gt $half_v
  if asserted
    set high_a = "$middle_a"
  else
    set low_a = "$middle_a"
  end
  let step = $step_v + 1
  set step_v = "$&step"
end
if $flag_low_v = 0
  if $flag_high_v = 1
    let detect_up_ua = ($low_a + $high_a) / 2 * 1e6
    print detect_up_ua
    set up_ua = "$&detect_up_ua"
  end
end

* LOW RANGE, DOWN
alter vrng dc=$supply_v
set low_a = 0
set high_a = 64u
alter imean dc=$low_a
op
let flag_low = v(down) gt $half_v
set flag_low_v = "$&flag_low"
alter imean dc=$high_a
op
let flag_high = v(down) gt $half_v
set flag_high_v = "$&flag_high"
let step = 0
set step_v = "$&step"
while $step_v < 9
  let middle = ($low_a + $high_a) / 2
  set middle_a = "$&middle"
  alter imean dc=$middle_a
  op
  let asserted = v(down) gt $half_v
  if asserted
    set low_a = "$middle_a"
  else
    set high_a = "$middle_a"
  end
  let step = $step_v + 1
  set step_v = "$&step"
end
if $flag_low_v = 1
  if $flag_high_v = 0
    let detect_down_ua = ($low_a + $high_a) / 2 * 1e6
    print detect_down_ua
    set down_ua = "$&detect_down_ua"
  end
end

let detect_hyst_ua = $up_ua - $down_ua
print detect_hyst_ua
.endc
.end
