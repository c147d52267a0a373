MALOR bias alone: Vds of the input fingers that the cascode line sets, both TIAs and both ranges
.include lib/fixture.spice
.include lib/photodiode.spice

* The bias feeds the front end as built: the fixture's reference is 20 uA with 1 MOhm across it, and every
* line drives the blocks it serves. The cascode copies the vbc diode at its current density, so its source,
* the drain of the eight input fingers, settles near the drop of the bias resistor.

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* HIGH RANGE AT 10 uA
vrng_hi rng_hi 0 0
xhi iin_hi outp_hi outn_hi rng_hi vdd 0 vpd up_hi down_hi fixture
xpd_hi vpd iin_hi photodiode
imean_hi vpd iin_hi dc 10u

* LOW RANGE AT 100 uA
vrng_lo rng_lo 0 {vdd}
xlo iin_lo outp_lo outn_lo rng_lo vdd 0 vpd up_lo down_lo fixture
xpd_lo vpd iin_lo photodiode
imean_lo vpd iin_lo dc 100u

.control
save v(xhi.xafe.xtia.mx) v(xhi.xafe.xtia.rx) v(xlo.xafe.xtia.mx) v(xlo.xafe.xtia.rx) v(xhi.xafe.vbc) v(xlo.xafe.vbc)
op
let input_vds_v = v(xhi.xafe.xtia.mx)
print input_vds_v
let input_vds_v = v(xhi.xafe.xtia.rx)
print input_vds_v
let input_vds_v = v(xlo.xafe.xtia.mx)
print input_vds_v
let input_vds_v = v(xlo.xafe.xtia.rx)
print input_vds_v
let vbc_v = v(xhi.xafe.vbc)
print vbc_v
.endc
.end
