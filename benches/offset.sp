MALOR output offset with the offset loop closed, untrimmed
.include lib/fixture.spice
.include lib/photodiode.spice

.param photo=10u lowrange=0 bump=0

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 {lowrange*vdd}
xdut iin outp outn rng vdd 0 vpd fixture
xpd vpd iin photodiode
imean vpd iin dc {photo}

* A small bench current at the replica input reads the feedback resistance of the range in force. The
* correction current is the sink current beyond the photocurrent and the standing sink, which equals the
* difference of the DC currents in the main and replica feedback networks.
ibump vpd xdut.xafe.idum dc {bump}

* One mismatch sample holds across alterparam and reset, so every case below
* sees the same offsets. Each case prints under its own name, and offset_mv
* takes the one farthest from zero, because the statistic needs one value a
* sample and a worst case must still come through.
.control
save v(outp) v(outn) v(iin) v(xdut.xafe.om) v(xdut.xafe.or) v(xdut.xafe.idum)
op
let offset_hi_mv = (v(outp) - v(outn)) * 1000
print offset_hi_mv
set case_hi = "$&offset_hi_mv"
let across_main = v(xdut.xafe.om) - v(iin)
let across_replica = v(xdut.xafe.or) - v(xdut.xafe.idum)
set main_hi = "$&across_main"
set replica_hi = "$&across_replica"

* CORRECTION CURRENT, HIGH RANGE
alterparam bump=1u
reset
op
let resistance = ($replica_hi - (v(xdut.xafe.or) - v(xdut.xafe.idum))) / 1u
let correction_hi_ua = ($main_hi - $replica_hi) / resistance * 1e6
print correction_hi_ua
alterparam bump=0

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
set case_lo = "$&offset_lo_mv"
let across_main = v(xdut.xafe.om) - v(iin)
let across_replica = v(xdut.xafe.or) - v(xdut.xafe.idum)
set main_lo = "$&across_main"
set replica_lo = "$&across_replica"

* CORRECTION CURRENT, LOW RANGE
alterparam bump=5u
reset
op
let resistance = ($replica_lo - (v(xdut.xafe.or) - v(xdut.xafe.idum))) / 5u
let correction_lo_ua = ($main_lo - $replica_lo) / resistance * 1e6
print correction_lo_ua

* WORST CASE
let offset_mv = $case_lo
foreach case $case_hi $case_dark_hi $case_dark_lo
  let other = $case
  if abs(other) > abs(offset_mv)
    let offset_mv = other
  end
end
print offset_mv
.endc
.end
