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

* HIGH RANGE, UP
* Each trip point is found in 2 uA steps and then read in 0.2 uA steps over 4 uA about it. Every point of a
* sweep with the loop closed falls back to gmin stepping, so the fine sweep is kept short.
dc imean 20u 80u 2u
let up_level = v(up) - $half_v
meas dc coarse_up when up_level=0 rise=1
let start = coarse_up - 2u
let stop = coarse_up + 2u
set start_a = "$&start"
set stop_a = "$&stop"
dc imean $start_a $stop_a 0.2u
let up_level = v(up) - $half_v
meas dc detect_up_a when up_level=0 rise=1
let detect_up_ua = detect_up_a * 1e6
print detect_up_ua
set up_ua = "$&detect_up_ua"

* LOW RANGE, DOWN
* down falls as the photocurrent rises through I_down, so the sweeps run upwards and take that edge
alter vrng dc=$supply_v
dc imean 0 50u 2u
let down_level = v(down) - $half_v
meas dc coarse_down when down_level=0 fall=1
let start = coarse_down - 2u
let stop = coarse_down + 2u
set start_a = "$&start"
set stop_a = "$&stop"
dc imean $start_a $stop_a 0.2u
let down_level = v(down) - $half_v
meas dc detect_down_a when down_level=0 fall=1
let detect_down_ua = detect_down_a * 1e6
print detect_down_ua

let detect_hyst_ua = $up_ua - detect_down_ua
print detect_hyst_ua
.endc
.end
