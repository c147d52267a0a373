MALOR finger currents after a picosecond kick at an end finger of each TIA in turn, both ranges
.include ../cells/malor_afe.spice
.include lib/return_single.spice
.include lib/limiter_input.spice
.include lib/photodiode.spice

* A tolerance of 1e-7 puts the solver's floor near 20 pA on a 192 uA finger, below the early peak of the small
* kick. It overrides the sign-off's reltol for this deck alone.
.options reltol=1e-7

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng_hi rng_hi 0 0
vrng_lo rng_lo 0 {vdd}

* HIGH RANGE, KICK AT MAIN FINGER 1
xafe_him iin_him outp_him outn_him rngpin_him iref_him vdd 0 vpd ctl_him dhim_m1 dhim_m2 dhim_m3 dhim_m4 dhim_m5 dhim_m6 dhim_m7 dhim_m8 nhim_r1 nhim_r2 nhim_r3 nhim_r4 nhim_r5 nhim_r6 nhim_r7 nhim_r8 malor_afe
rrng_him rng_hi rngpin_him 1k
iiref_him vdd iref_him 20u
rirefpar_him vdd iref_him 1meg
xpd_him vpd iin_him photodiode
imean_him vpd iin_him dc 10u
xlim_him outp_him outn_him 0 limiter_input
xret_him_m nhim_m1 nhim_m2 nhim_m3 nhim_m4 nhim_m5 nhim_m6 nhim_m7 nhim_m8 0 return_single_main
xret_him_r nhim_r1 nhim_r2 nhim_r3 nhim_r4 nhim_r5 nhim_r6 nhim_r7 nhim_r8 0 return_single_replica
vsense_him_1 dhim_m1 nhim_m1 0
vsense_him_2 dhim_m2 nhim_m2 0
vsense_him_3 dhim_m3 nhim_m3 0
vsense_him_4 dhim_m4 nhim_m4 0
vsense_him_5 dhim_m5 nhim_m5 0
vsense_him_6 dhim_m6 nhim_m6 0
vsense_him_7 dhim_m7 nhim_m7 0
vsense_him_8 dhim_m8 nhim_m8 0
ikick_him 0 dhim_m1 pwl(0 0 5p 0 5.5p 0.4m 6p 0)

* HIGH RANGE, KICK AT REPLICA FINGER 1
xafe_hir iin_hir outp_hir outn_hir rngpin_hir iref_hir vdd 0 vpd ctl_hir nhir_m1 nhir_m2 nhir_m3 nhir_m4 nhir_m5 nhir_m6 nhir_m7 nhir_m8 dhir_r1 dhir_r2 dhir_r3 dhir_r4 dhir_r5 dhir_r6 dhir_r7 dhir_r8 malor_afe
rrng_hir rng_hi rngpin_hir 1k
iiref_hir vdd iref_hir 20u
rirefpar_hir vdd iref_hir 1meg
xpd_hir vpd iin_hir photodiode
imean_hir vpd iin_hir dc 10u
xlim_hir outp_hir outn_hir 0 limiter_input
xret_hir_m nhir_m1 nhir_m2 nhir_m3 nhir_m4 nhir_m5 nhir_m6 nhir_m7 nhir_m8 0 return_single_main
xret_hir_r nhir_r1 nhir_r2 nhir_r3 nhir_r4 nhir_r5 nhir_r6 nhir_r7 nhir_r8 0 return_single_replica
vsense_hir_1 dhir_r1 nhir_r1 0
vsense_hir_2 dhir_r2 nhir_r2 0
vsense_hir_3 dhir_r3 nhir_r3 0
vsense_hir_4 dhir_r4 nhir_r4 0
vsense_hir_5 dhir_r5 nhir_r5 0
vsense_hir_6 dhir_r6 nhir_r6 0
vsense_hir_7 dhir_r7 nhir_r7 0
vsense_hir_8 dhir_r8 nhir_r8 0
ikick_hir 0 dhir_r1 pwl(0 0 5p 0 5.5p 0.4m 6p 0)

* LOW RANGE, KICK AT MAIN FINGER 1
xafe_lom iin_lom outp_lom outn_lom rngpin_lom iref_lom vdd 0 vpd ctl_lom dlom_m1 dlom_m2 dlom_m3 dlom_m4 dlom_m5 dlom_m6 dlom_m7 dlom_m8 nlom_r1 nlom_r2 nlom_r3 nlom_r4 nlom_r5 nlom_r6 nlom_r7 nlom_r8 malor_afe
rrng_lom rng_lo rngpin_lom 1k
iiref_lom vdd iref_lom 20u
rirefpar_lom vdd iref_lom 1meg
xpd_lom vpd iin_lom photodiode
imean_lom vpd iin_lom dc 100u
xlim_lom outp_lom outn_lom 0 limiter_input
xret_lom_m nlom_m1 nlom_m2 nlom_m3 nlom_m4 nlom_m5 nlom_m6 nlom_m7 nlom_m8 0 return_single_main
xret_lom_r nlom_r1 nlom_r2 nlom_r3 nlom_r4 nlom_r5 nlom_r6 nlom_r7 nlom_r8 0 return_single_replica
vsense_lom_1 dlom_m1 nlom_m1 0
vsense_lom_2 dlom_m2 nlom_m2 0
vsense_lom_3 dlom_m3 nlom_m3 0
vsense_lom_4 dlom_m4 nlom_m4 0
vsense_lom_5 dlom_m5 nlom_m5 0
vsense_lom_6 dlom_m6 nlom_m6 0
vsense_lom_7 dlom_m7 nlom_m7 0
vsense_lom_8 dlom_m8 nlom_m8 0
ikick_lom 0 dlom_m1 pwl(0 0 5p 0 5.5p 0.4m 6p 0)

* LOW RANGE, KICK AT REPLICA FINGER 1
xafe_lor iin_lor outp_lor outn_lor rngpin_lor iref_lor vdd 0 vpd ctl_lor nlor_m1 nlor_m2 nlor_m3 nlor_m4 nlor_m5 nlor_m6 nlor_m7 nlor_m8 dlor_r1 dlor_r2 dlor_r3 dlor_r4 dlor_r5 dlor_r6 dlor_r7 dlor_r8 malor_afe
rrng_lor rng_lo rngpin_lor 1k
iiref_lor vdd iref_lor 20u
rirefpar_lor vdd iref_lor 1meg
xpd_lor vpd iin_lor photodiode
imean_lor vpd iin_lor dc 100u
xlim_lor outp_lor outn_lor 0 limiter_input
xret_lor_m nlor_m1 nlor_m2 nlor_m3 nlor_m4 nlor_m5 nlor_m6 nlor_m7 nlor_m8 0 return_single_main
xret_lor_r nlor_r1 nlor_r2 nlor_r3 nlor_r4 nlor_r5 nlor_r6 nlor_r7 nlor_r8 0 return_single_replica
vsense_lor_1 dlor_r1 nlor_r1 0
vsense_lor_2 dlor_r2 nlor_r2 0
vsense_lor_3 dlor_r3 nlor_r3 0
vsense_lor_4 dlor_r4 nlor_r4 0
vsense_lor_5 dlor_r5 nlor_r5 0
vsense_lor_6 dlor_r6 nlor_r6 0
vsense_lor_7 dlor_r7 nlor_r7 0
vsense_lor_8 dlor_r8 nlor_r8 0
ikick_lor 0 dlor_r1 pwl(0 0 5p 0 5.5p 0.4m 6p 0)

.control
set wr_singlescale
set wr_vecnames
save i(vsense_him_1) i(vsense_him_2) i(vsense_him_3) i(vsense_him_4) i(vsense_him_5) i(vsense_him_6) i(vsense_him_7) i(vsense_him_8) v(dhim_m1)
save i(vsense_hir_1) i(vsense_hir_2) i(vsense_hir_3) i(vsense_hir_4) i(vsense_hir_5) i(vsense_hir_6) i(vsense_hir_7) i(vsense_hir_8) v(dhir_r1)
save i(vsense_lom_1) i(vsense_lom_2) i(vsense_lom_3) i(vsense_lom_4) i(vsense_lom_5) i(vsense_lom_6) i(vsense_lom_7) i(vsense_lom_8) v(dlom_m1)
save i(vsense_lor_1) i(vsense_lor_2) i(vsense_lor_3) i(vsense_lor_4) i(vsense_lor_5) i(vsense_lor_6) i(vsense_lor_7) i(vsense_lor_8) v(dlor_r1)
* A finger current above 0.8 mA has left the operating point (bias about 0.2 mA, kick peak 0.4 mA), so the
* run stops there and the measurement reads the circuit as not decaying. An oscillating circuit would
* otherwise take minutes a corner at this tolerance.
stop when i(vsense_him_1) > 0.8m
stop when i(vsense_him_2) > 0.8m
stop when i(vsense_him_3) > 0.8m
stop when i(vsense_him_4) > 0.8m
stop when i(vsense_him_5) > 0.8m
stop when i(vsense_him_6) > 0.8m
stop when i(vsense_him_7) > 0.8m
stop when i(vsense_him_8) > 0.8m
stop when i(vsense_hir_1) > 0.8m
stop when i(vsense_hir_2) > 0.8m
stop when i(vsense_hir_3) > 0.8m
stop when i(vsense_hir_4) > 0.8m
stop when i(vsense_hir_5) > 0.8m
stop when i(vsense_hir_6) > 0.8m
stop when i(vsense_hir_7) > 0.8m
stop when i(vsense_hir_8) > 0.8m
stop when i(vsense_lom_1) > 0.8m
stop when i(vsense_lom_2) > 0.8m
stop when i(vsense_lom_3) > 0.8m
stop when i(vsense_lom_4) > 0.8m
stop when i(vsense_lom_5) > 0.8m
stop when i(vsense_lom_6) > 0.8m
stop when i(vsense_lom_7) > 0.8m
stop when i(vsense_lom_8) > 0.8m
stop when i(vsense_lor_1) > 0.8m
stop when i(vsense_lor_2) > 0.8m
stop when i(vsense_lor_3) > 0.8m
stop when i(vsense_lor_4) > 0.8m
stop when i(vsense_lor_5) > 0.8m
stop when i(vsense_lor_6) > 0.8m
stop when i(vsense_lor_7) > 0.8m
stop when i(vsense_lor_8) > 0.8m
tran 1p 10n 0 2p
* linearize runs the grid to 10 ns after a stop as well, so the files carry the time the run ended
let ended = time[length(time) - 1]
set ended_s = "$&ended"
unlet ended
linearize
* Moves from the operating point keep their digits in wrdata, which prints the finger bias to 1e-14 A.
let f1 = i(vsense_him_1) - i(vsense_him_1)[0]
let f2 = i(vsense_him_2) - i(vsense_him_2)[0]
let f3 = i(vsense_him_3) - i(vsense_him_3)[0]
let f4 = i(vsense_him_4) - i(vsense_him_4)[0]
let f5 = i(vsense_him_5) - i(vsense_him_5)[0]
let f6 = i(vsense_him_6) - i(vsense_him_6)[0]
let f7 = i(vsense_him_7) - i(vsense_him_7)[0]
let f8 = i(vsense_him_8) - i(vsense_him_8)[0]
let ended = 0 * f1 + $ended_s
let bias = 0 * f1 + i(vsense_him_1)[0]
let source = v(dhim_m1) - v(dhim_m1)[0]
wrdata kick_hi_m.txt f1 f2 f3 f4 f5 f6 f7 f8 source bias ended
let f1 = i(vsense_hir_1) - i(vsense_hir_1)[0]
let f2 = i(vsense_hir_2) - i(vsense_hir_2)[0]
let f3 = i(vsense_hir_3) - i(vsense_hir_3)[0]
let f4 = i(vsense_hir_4) - i(vsense_hir_4)[0]
let f5 = i(vsense_hir_5) - i(vsense_hir_5)[0]
let f6 = i(vsense_hir_6) - i(vsense_hir_6)[0]
let f7 = i(vsense_hir_7) - i(vsense_hir_7)[0]
let f8 = i(vsense_hir_8) - i(vsense_hir_8)[0]
let ended = 0 * f1 + $ended_s
let bias = 0 * f1 + i(vsense_hir_1)[0]
let source = v(dhir_r1) - v(dhir_r1)[0]
wrdata kick_hi_r.txt f1 f2 f3 f4 f5 f6 f7 f8 source bias ended
let f1 = i(vsense_lom_1) - i(vsense_lom_1)[0]
let f2 = i(vsense_lom_2) - i(vsense_lom_2)[0]
let f3 = i(vsense_lom_3) - i(vsense_lom_3)[0]
let f4 = i(vsense_lom_4) - i(vsense_lom_4)[0]
let f5 = i(vsense_lom_5) - i(vsense_lom_5)[0]
let f6 = i(vsense_lom_6) - i(vsense_lom_6)[0]
let f7 = i(vsense_lom_7) - i(vsense_lom_7)[0]
let f8 = i(vsense_lom_8) - i(vsense_lom_8)[0]
let ended = 0 * f1 + $ended_s
let bias = 0 * f1 + i(vsense_lom_1)[0]
let source = v(dlom_m1) - v(dlom_m1)[0]
wrdata kick_lo_m.txt f1 f2 f3 f4 f5 f6 f7 f8 source bias ended
let f1 = i(vsense_lor_1) - i(vsense_lor_1)[0]
let f2 = i(vsense_lor_2) - i(vsense_lor_2)[0]
let f3 = i(vsense_lor_3) - i(vsense_lor_3)[0]
let f4 = i(vsense_lor_4) - i(vsense_lor_4)[0]
let f5 = i(vsense_lor_5) - i(vsense_lor_5)[0]
let f6 = i(vsense_lor_6) - i(vsense_lor_6)[0]
let f7 = i(vsense_lor_7) - i(vsense_lor_7)[0]
let f8 = i(vsense_lor_8) - i(vsense_lor_8)[0]
let ended = 0 * f1 + $ended_s
let bias = 0 * f1 + i(vsense_lor_1)[0]
let source = v(dlor_r1) - v(dlor_r1)[0]
wrdata kick_lo_r.txt f1 f2 f3 f4 f5 f6 f7 f8 source bias ended
.endc
.end
