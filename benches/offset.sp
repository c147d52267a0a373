MALOR output offset with the offset loop closed, untrimmed, and the buffer's margins on the same part
* Run by malor.offset_bench, which includes the fixture and photodiode after the corner's netlist and writes the
* buffer's device probes over the two placeholders. Each device NAME comes back as NAME_dut_margin (Vds less
* Vdsat, the worst of its fingers).

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 dc 0
xdut iin outp outn rng vdd 0 vpd up down fixture
xpd vpd iin photodiode
imean vpd iin dc 10u

* A small bench current at the replica input reads the feedback resistance of the range in force. The
* correction current is the sink current beyond the photocurrent and the standing sink, which equals the
* difference of the DC currents in the main and replica feedback networks.
ibump vpd xdut.xafe.idum dc 0

* HELD LOOPS
* The low range's one and zero levels are excursions from the mean that are too short for the offset loop or the
* servo to follow. Their cases hold the offset loop's ctl and the servo output db at the mean case's values,
* each through a resistor that is cut from 1 TOhm to 1 Ohm.
rhold_ctl xdut.ctl held_ctl 1e12
vhold_ctl held_ctl 0 dc 0
rhold_db xdut.xafe.xbuf.db held_db 1e12
vhold_db held_db 0 dc 0

* Each case alters the sources of the one instance and runs its own operating point, so every case sees the
* same part. Each case prints under its own name, and offset_mv takes the one farthest from zero, because the
* statistic needs one value a sample and a worst case must still come through.
.control
save v(vdd) v(outp) v(outn) v(iin) v(xdut.xafe.om) v(xdut.xafe.or) v(xdut.xafe.idum) v(xdut.ctl) v(xdut.xafe.xbuf.db)
${device_saves}

* HIGH RANGE AT THE MEAN
op
${device_vectors}
let supply = v(vdd)
set supply_v = "$&supply"
let offset_hi_mv = (v(outp) - v(outn)) * 1000
print offset_hi_mv
set case_hi = "$&offset_hi_mv"
let across_main = v(xdut.xafe.om) - v(iin)
let across_replica = v(xdut.xafe.or) - v(xdut.xafe.idum)
set main_hi = "$&across_main"
set replica_hi = "$&across_replica"
let out_cm_v = v(outp)
print out_cm_v
let out_cm_v = v(outn)
print out_cm_v
let servo_pair_margin_v = xsa_dut_margin
print servo_pair_margin_v
let servo_pair_margin_v = xsb_dut_margin
print servo_pair_margin_v
let servo_pair_margin_v = xst_dut_margin
print servo_pair_margin_v

* CORRECTION CURRENT, HIGH RANGE
alter ibump dc=1u
op
let resistance = ($replica_hi - (v(xdut.xafe.or) - v(xdut.xafe.idum))) / 1u
let correction_hi_ua = ($main_hi - $replica_hi) / resistance * 1e6
print correction_hi_ua
alter ibump dc=0

* DARK, BOTH RANGES
alter imean dc=0
op
let offset_dark_hi_mv = (v(outp) - v(outn)) * 1000
print offset_dark_hi_mv
set case_dark_hi = "$&offset_dark_hi_mv"
let out_cm_v = v(outp)
print out_cm_v
let out_cm_v = v(outn)
print out_cm_v

alter vrng dc=$supply_v
op
let offset_dark_lo_mv = (v(outp) - v(outn)) * 1000
print offset_dark_lo_mv
set case_dark_lo = "$&offset_dark_lo_mv"
let out_cm_v = v(outp)
print out_cm_v
let out_cm_v = v(outn)
print out_cm_v

* LOW RANGE AT THE MEAN
alter imean dc=100u
op
${device_vectors}
let offset_lo_mv = (v(outp) - v(outn)) * 1000
print offset_lo_mv
set case_lo = "$&offset_lo_mv"
let across_main = v(xdut.xafe.om) - v(iin)
let across_replica = v(xdut.xafe.or) - v(xdut.xafe.idum)
set main_lo = "$&across_main"
set replica_lo = "$&across_replica"
let out_cm_v = v(outp)
print out_cm_v
let out_cm_v = v(outn)
print out_cm_v
let servo_pair_margin_v = xsa_dut_margin
print servo_pair_margin_v
let servo_pair_margin_v = xsb_dut_margin
print servo_pair_margin_v
let servo_pair_margin_v = xst_dut_margin
print servo_pair_margin_v
let ctl_mean = v(xdut.ctl)
let db_mean = v(xdut.xafe.xbuf.db)
set ctl_lo = "$&ctl_mean"
set db_lo = "$&db_mean"

* CORRECTION CURRENT, LOW RANGE
alter ibump dc=5u
op
let resistance = ($replica_lo - (v(xdut.xafe.or) - v(xdut.xafe.idum))) / 5u
let correction_lo_ua = ($main_lo - $replica_lo) / resistance * 1e6
print correction_lo_ua
alter ibump dc=0

* LOW RANGE ZERO LEVEL, LOOPS HELD
* The photocurrent is zero and outn sits high, which takes Vsd from the follower current sources.
alter vhold_ctl dc=$ctl_lo
alter vhold_db dc=$db_lo
alter rhold_ctl=1
alter rhold_db=1
alter imean dc=0
op
${device_vectors}
let cs_margin_zero_v = xcsp_dut_margin
print cs_margin_zero_v
let cs_margin_zero_v = xcsn_dut_margin
print cs_margin_zero_v

* LOW RANGE ONE LEVEL, LOOPS HELD
* The photocurrent is 200 uA and om sits low, which takes Vds from the main level-shift sink.
alter imean dc=200u
op
${device_vectors}
let sink_margin_one_v = xskn_dut_margin
print sink_margin_one_v
let sink_margin_one_v = xskp_dut_margin
print sink_margin_one_v
alter rhold_ctl=1e12
alter rhold_db=1e12

* TOP OF EACH SPAN
* The low range spans 15 to 250 uA of mean photocurrent and the high range dark to 65 uA.
alter imean dc=250u
op
let offset_top_lo_mv = (v(outp) - v(outn)) * 1000
print offset_top_lo_mv
set case_top_lo = "$&offset_top_lo_mv"

alter vrng dc=0
alter imean dc=65u
op
let offset_top_hi_mv = (v(outp) - v(outn)) * 1000
print offset_top_hi_mv
set case_top_hi = "$&offset_top_hi_mv"

* WORST CASE
let offset_mv = $case_lo
foreach case $case_hi $case_dark_hi $case_dark_lo $case_top_lo $case_top_hi
  let other = $case
  if abs(other) > abs(offset_mv)
    let offset_mv = other
  end
end
print offset_mv
.endc
.end
