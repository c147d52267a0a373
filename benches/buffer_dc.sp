MALOR buffer alone: output levels with the TIA outputs stood in by NMOS diodes and the limiter input as load
.include ../cells/malor_bias.spice
.include ../cells/malor_buffer.spice
.include lib/limiter_input.spice

vdd vdd 0 {vdd}

* TIA OUTPUT STAND-IN
* One diode-connected NMOS at the input device's current density sets om and or at the TIA output level at
* each corner, and 150 Ohm to each stands for the TIA's output resistance. A single diode keeps its own
* mismatch out of the offset.
itia vdd tia 680u
xtia tia tia 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
rom tia om 150
ror tia or 150

* BIAS AND LOAD
xbias iref vbp vbc vbs vbo vdd 0 malor_bias
iiref vdd iref 20u
rirefpar vdd iref 1meg
xbuf om or outp outn vbs vdd 0 malor_buffer
xlim outp outn 0 limiter_input

.control
save v(om) v(or) v(outp) v(outn)
op
let out_cm_v = v(outp)
print out_cm_v
let out_cm_v = v(outn)
print out_cm_v
let offset_mv = (v(outp) - v(outn)) * 1000
print offset_mv
let om_v = v(om)
print om_v
.endc
.end
