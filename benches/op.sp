MALOR supply power, output common mode, follower source headroom and servo pair margin at the mean photocurrent, both ranges
.include lib/fixture.spice
.include lib/photodiode.spice

* Each range has its own copy of the front end on its own supply source, so the
* power of each is read from its own source over the last 100 ns.

vpd vpd 0 {vdd}

* HIGH RANGE AT 10 uA
vdd_hi vdd_hi 0 {vdd}
vrng_hi rng_hi 0 0
xhi iin_hi outp_hi outn_hi rng_hi vdd_hi 0 vpd fixture
xpd_hi vpd iin_hi photodiode
imean_hi vpd iin_hi dc 10u

* LOW RANGE AT 100 uA
vdd_lo vdd_lo 0 {vdd}
vrng_lo rng_lo 0 {vdd}
xlo iin_lo outp_lo outn_lo rng_lo vdd_lo 0 vpd fixture
xpd_lo vpd iin_lo photodiode
imean_lo vpd iin_lo dc 100u

* LOW RANGE ZERO LEVEL
* The photocurrent falls from the mean to zero at 150 ns, as on a run of zeros,
* and raises outn before the servo and the offset loop can answer.
vdd_z vdd_z 0 {vdd}
xz iin_z outp_z outn_z rng_lo vdd_z 0 vpd fixture
xpd_z vpd iin_z photodiode
imean_z vpd iin_z pwl(0 100u 150n 100u 150.1n 0)

* The source margin is Vsd less Vdsat of the follower current sources, read
* from the devices, which the buffer keeps as drawn in its schematic.
.control
save v(vdd_hi) v(vdd_lo) i(vdd_hi) i(vdd_lo) v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)
save @m.xhi.xafe.xbuf.xcsp.msky130_fd_pr__pfet_01v8[vdsat] @m.xhi.xafe.xbuf.xcsn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xlo.xafe.xbuf.xcsp.msky130_fd_pr__pfet_01v8[vdsat] @m.xlo.xafe.xbuf.xcsn.msky130_fd_pr__pfet_01v8[vdsat]
save v(vdd_z) v(outp_z) v(outn_z)
save @m.xz.xafe.xbuf.xcsp.msky130_fd_pr__pfet_01v8[vdsat] @m.xz.xafe.xbuf.xcsn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xhi.xafe.xbuf.xfn.msky130_fd_pr__pfet_01v8[id] @m.xlo.xafe.xbuf.xfn.msky130_fd_pr__pfet_01v8[id]
save @m.xhi.xafe.xbuf.xsa.msky130_fd_pr__nfet_01v8[vds] @m.xhi.xafe.xbuf.xsa.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xhi.xafe.xbuf.xsb.msky130_fd_pr__nfet_01v8[vds] @m.xhi.xafe.xbuf.xsb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlo.xafe.xbuf.xsa.msky130_fd_pr__nfet_01v8[vds] @m.xlo.xafe.xbuf.xsa.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlo.xafe.xbuf.xsb.msky130_fd_pr__nfet_01v8[vds] @m.xlo.xafe.xbuf.xsb.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1n 200n

* POWER
let p_hi = -i(vdd_hi) * v(vdd_hi)
let p_lo = -i(vdd_lo) * v(vdd_lo)
meas tran p_hi_w avg p_hi from=100n to=200n
meas tran p_lo_w avg p_lo from=100n to=200n
let power_mw = p_hi_w * 1e3
print power_mw
let power_mw = p_lo_w * 1e3
print power_mw

* OUTPUT COMMON MODE
meas tran outp_hi_v avg v(outp_hi) from=100n to=200n
meas tran outn_hi_v avg v(outn_hi) from=100n to=200n
meas tran outp_lo_v avg v(outp_lo) from=100n to=200n
meas tran outn_lo_v avg v(outn_lo) from=100n to=200n
let out_cm_v = outp_hi_v
print out_cm_v
let out_cm_v = outn_hi_v
print out_cm_v
let out_cm_v = outp_lo_v
print out_cm_v
let out_cm_v = outn_lo_v
print out_cm_v

* SOURCE MARGIN
let margin_p_hi = v(vdd_hi) - v(outp_hi) - @m.xhi.xafe.xbuf.xcsp.msky130_fd_pr__pfet_01v8[vdsat]
let margin_n_hi = v(vdd_hi) - v(outn_hi) - @m.xhi.xafe.xbuf.xcsn.msky130_fd_pr__pfet_01v8[vdsat]
let margin_p_lo = v(vdd_lo) - v(outp_lo) - @m.xlo.xafe.xbuf.xcsp.msky130_fd_pr__pfet_01v8[vdsat]
let margin_n_lo = v(vdd_lo) - v(outn_lo) - @m.xlo.xafe.xbuf.xcsn.msky130_fd_pr__pfet_01v8[vdsat]
meas tran margin_p_hi_v min margin_p_hi from=100n to=200n
meas tran margin_n_hi_v min margin_n_hi from=100n to=200n
meas tran margin_p_lo_v min margin_p_lo from=100n to=200n
meas tran margin_n_lo_v min margin_n_lo from=100n to=200n
compose margins values margin_p_hi_v margin_n_hi_v margin_p_lo_v margin_n_lo_v
let cs_margin_v = vecmin(margins)
print cs_margin_v
let margin_p_z = v(vdd_z) - v(outp_z) - @m.xz.xafe.xbuf.xcsp.msky130_fd_pr__pfet_01v8[vdsat]
let margin_n_z = v(vdd_z) - v(outn_z) - @m.xz.xafe.xbuf.xcsn.msky130_fd_pr__pfet_01v8[vdsat]
meas tran margin_p_z_v min margin_p_z from=170n to=200n
meas tran margin_n_z_v min margin_n_z from=170n to=200n
compose margins_zero values margin_p_z_v margin_n_z_v
let cs_margin_zero_v = vecmin(margins_zero)
print cs_margin_zero_v

* SERVO PAIR MARGIN
let servo_a_hi = @m.xhi.xafe.xbuf.xsa.msky130_fd_pr__nfet_01v8[vds] - @m.xhi.xafe.xbuf.xsa.msky130_fd_pr__nfet_01v8[vdsat]
let servo_b_hi = @m.xhi.xafe.xbuf.xsb.msky130_fd_pr__nfet_01v8[vds] - @m.xhi.xafe.xbuf.xsb.msky130_fd_pr__nfet_01v8[vdsat]
let servo_a_lo = @m.xlo.xafe.xbuf.xsa.msky130_fd_pr__nfet_01v8[vds] - @m.xlo.xafe.xbuf.xsa.msky130_fd_pr__nfet_01v8[vdsat]
let servo_b_lo = @m.xlo.xafe.xbuf.xsb.msky130_fd_pr__nfet_01v8[vds] - @m.xlo.xafe.xbuf.xsb.msky130_fd_pr__nfet_01v8[vdsat]
meas tran servo_a_hi_v min servo_a_hi from=100n to=200n
meas tran servo_b_hi_v min servo_b_hi from=100n to=200n
meas tran servo_a_lo_v min servo_a_lo from=100n to=200n
meas tran servo_b_lo_v min servo_b_lo from=100n to=200n
let servo_pair_margin_v = servo_a_hi_v
print servo_pair_margin_v
let servo_pair_margin_v = servo_b_hi_v
print servo_pair_margin_v
let servo_pair_margin_v = servo_a_lo_v
print servo_pair_margin_v
let servo_pair_margin_v = servo_b_lo_v
print servo_pair_margin_v

* FOLLOWER CURRENT
meas tran follower_hi_a avg @m.xhi.xafe.xbuf.xfn.msky130_fd_pr__pfet_01v8[id] from=100n to=200n
meas tran follower_lo_a avg @m.xlo.xafe.xbuf.xfn.msky130_fd_pr__pfet_01v8[id] from=100n to=200n
let follower_ua = abs(follower_hi_a) * 1e6
print follower_ua
let follower_ua = abs(follower_lo_a) * 1e6
print follower_ua
.endc
.end
