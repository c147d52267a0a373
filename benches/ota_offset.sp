MALOR offset loop alone: OTA input offset with the loop closed through its own sink
.include ../cells/malor_bias.spice
.include lib/limiter_input.spice

.param photo=10u

vdd vdd 0 {vdd}

* BIAS
xbias iref vbp vbc vbs vbo vdd 0 malor_bias
iiref vdd iref 20u
rirefpar vdd iref 1meg

* LOOP
* The sink drains outp through a 4.8 kOhm poly resistor, so more sink current lowers outp and the OTA
* holds outp at outn plus its own input offset. Each input is driven through the follower's output
* resistance (about 3 kOhm) and loaded by the limiter input.
xofs outp outn iin idum rng vbo vdd 0 ctl malor_offset_loop
vtop top 0 {1.33 + photo * 4.8k}
rtop top outp 4.8k
rin outp iin 3k
vcm cm 0 1.33
rcm cm outn 3k
xlim outp outn 0 limiter_input
vrng rngdrv 0 0
rrng rngdrv rng 1k
vdum dum 0 1.33
rdum dum idum 20k

.control
save v(outp) v(outn)
op
let ota_offset_mv = (v(outp) - v(outn)) * 1000
print ota_offset_mv
.endc
.end
