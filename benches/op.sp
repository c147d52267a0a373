MALOR supply power, output common mode and buffer device margins at the mean photocurrent, both ranges
* Run by malor.op_bench, which includes the fixture and photodiode after the corner's netlist and writes the
* buffer's device probes over the two placeholders. Each device NAME of each copy COPY comes back as
* NAME_COPY_vdsat, NAME_COPY_margin (Vds less Vdsat) and NAME_COPY_id, taken over all of its fingers.

* Each case has its own copy of the front end on its own supply source, so the
* power of each range is read from its own source over the last 100 ns.

vpd vpd 0 {vdd}

* HIGH RANGE AT 10 uA
vdd_hi vdd_hi 0 {vdd}
vrng_hi rng_hi 0 0
xhi iin_hi outp_hi outn_hi rng_hi vdd_hi 0 vpd up_hi down_hi fixture
xpd_hi vpd iin_hi photodiode
imean_hi vpd iin_hi dc 10u

* LOW RANGE AT 100 uA
vdd_lo vdd_lo 0 {vdd}
vrng_lo rng_lo 0 {vdd}
xlo iin_lo outp_lo outn_lo rng_lo vdd_lo 0 vpd up_lo down_lo fixture
xpd_lo vpd iin_lo photodiode
imean_lo vpd iin_lo dc 100u

* LOW RANGE ZERO LEVEL
* The photocurrent falls from the mean to zero at 150 ns, as on a run of zeros,
* and raises outn before the servo and the offset loop can answer.
vdd_z vdd_z 0 {vdd}
xz iin_z outp_z outn_z rng_lo vdd_z 0 vpd up_z down_z fixture
xpd_z vpd iin_z photodiode
imean_z vpd iin_z pwl(0 100u 150n 100u 150.1n 0)

* LOW RANGE ONE LEVEL
* The photocurrent steps from the mean to 200 uA at 150 ns and is held, which lowers
* om and with it the drain of the main level-shift sink.
vdd_one vdd_one 0 {vdd}
xone iin_one outp_one outn_one rng_lo vdd_one 0 vpd up_one down_one fixture
xpd_one vpd iin_one photodiode
imean_one vpd iin_one pwl(0 100u 150n 100u 150.1n 200u)

.control
save v(vdd_hi) v(vdd_lo) i(vdd_hi) i(vdd_lo) v(outp_hi) v(outn_hi) v(outp_lo) v(outn_lo)
save v(vdd_z) v(outp_z) v(outn_z)
${device_saves}
tran 0.1n 200n

* DEVICE PROBES
${device_vectors}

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
* Vsd of the follower current sources is read between the supply and the output pins.
let margin_p_hi = v(vdd_hi) - v(outp_hi) - xcsp_hi_vdsat
let margin_n_hi = v(vdd_hi) - v(outn_hi) - xcsn_hi_vdsat
let margin_p_lo = v(vdd_lo) - v(outp_lo) - xcsp_lo_vdsat
let margin_n_lo = v(vdd_lo) - v(outn_lo) - xcsn_lo_vdsat
meas tran margin_p_hi_v min margin_p_hi from=100n to=200n
meas tran margin_n_hi_v min margin_n_hi from=100n to=200n
meas tran margin_p_lo_v min margin_p_lo from=100n to=200n
meas tran margin_n_lo_v min margin_n_lo from=100n to=200n
compose margins values margin_p_hi_v margin_n_hi_v margin_p_lo_v margin_n_lo_v
let cs_margin_v = vecmin(margins)
print cs_margin_v
let margin_p_z = v(vdd_z) - v(outp_z) - xcsp_z_vdsat
let margin_n_z = v(vdd_z) - v(outn_z) - xcsn_z_vdsat
meas tran margin_p_z_v min margin_p_z from=170n to=200n
meas tran margin_n_z_v min margin_n_z from=170n to=200n
compose margins_zero values margin_p_z_v margin_n_z_v
let cs_margin_zero_v = vecmin(margins_zero)
print cs_margin_zero_v

* SERVO MARGIN
* The input pair, then its tail source
meas tran servo_a_hi_v min xsa_hi_margin from=100n to=200n
meas tran servo_b_hi_v min xsb_hi_margin from=100n to=200n
meas tran servo_a_lo_v min xsa_lo_margin from=100n to=200n
meas tran servo_b_lo_v min xsb_lo_margin from=100n to=200n
meas tran tail_hi_v min xst_hi_margin from=100n to=200n
meas tran tail_lo_v min xst_lo_margin from=100n to=200n
let servo_pair_margin_v = servo_a_hi_v
print servo_pair_margin_v
let servo_pair_margin_v = servo_b_hi_v
print servo_pair_margin_v
let servo_pair_margin_v = servo_a_lo_v
print servo_pair_margin_v
let servo_pair_margin_v = servo_b_lo_v
print servo_pair_margin_v
let servo_pair_margin_v = tail_hi_v
print servo_pair_margin_v
let servo_pair_margin_v = tail_lo_v
print servo_pair_margin_v

* SINK MARGIN ON A LOW-RANGE ONE
meas tran sink_n_one_v min xskn_one_margin from=170n to=200n
meas tran sink_p_one_v min xskp_one_margin from=170n to=200n
let sink_margin_one_v = sink_n_one_v
print sink_margin_one_v
let sink_margin_one_v = sink_p_one_v
print sink_margin_one_v

* FOLLOWER CURRENT
meas tran follower_hi_a avg xfn_hi_id from=100n to=200n
meas tran follower_lo_a avg xfn_lo_id from=100n to=200n
let follower_ua = abs(follower_hi_a) * 1e6
print follower_ua
let follower_ua = abs(follower_lo_a) * 1e6
print follower_ua
.endc
.end
