MALOR core alone: main TIA transimpedance from iin to om in the high range
.include ../cells/malor_bias.spice
.include ../cells/malor_buffer.spice
.include lib/photodiode.spice
.include lib/limiter_input.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

* CORE
* Dark input, so no DC flows in Rf and the core needs no offset loop. The finger sources go straight to ground.
xcore iin idum om or rng vbc vbp vdd 0 vpd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 malor_tia_pair
xpd vpd iin photodiode
iac vpd iin dc 0 ac 1
vrng rngdrv 0 0
rrng rngdrv rng 1k

* BIAS AND LOAD
xbias iref vbp vbc vbs vbo vdd 0 malor_bias
iiref vdd iref 20u
rirefpar vdd iref 1meg
xbuf om or outp outn vbs vdd 0 malor_buffer
xlim outp outn 0 limiter_input

.control
save v(om)
ac dec 20 1meg 100meg
let tz_core = mag(v(om))
meas ac tz_core_ohm find tz_core at=10meg
let tz_core_dbohm = 20 * log10(tz_core_ohm)
print tz_core_dbohm
.endc
.end
