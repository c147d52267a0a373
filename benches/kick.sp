MALOR finger currents after a picosecond kick at an end finger of each TIA in turn
.include ../cells/malor_afe.spice
.include lib/return_single.spice
.include lib/limiter_input.spice
.include lib/photodiode.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 0

* KICK AT MAIN FINGER 1
xafe_m iin_m outp_m outn_m rngpin_m iref_m vdd 0 dm_m1 dm_m2 dm_m3 dm_m4 dm_m5 dm_m6 dm_m7 dm_m8 dm_r1 dm_r2 dm_r3 dm_r4 dm_r5 dm_r6 dm_r7 dm_r8 malor_afe
rrng_m rng rngpin_m 1k
iiref_m vdd iref_m 20u
rirefpar_m vdd iref_m 1meg
xpd_m vpd iin_m photodiode
imean_m vpd iin_m dc 10u
xlim_m outp_m outn_m 0 limiter_input
xret_m_m nm_m1 nm_m2 nm_m3 nm_m4 nm_m5 nm_m6 nm_m7 nm_m8 0 return_single
xret_m_r nm_r1 nm_r2 nm_r3 nm_r4 nm_r5 nm_r6 nm_r7 nm_r8 0 return_single
vsense_m_m1 dm_m1 nm_m1 0
vsense_m_m2 dm_m2 nm_m2 0
vsense_m_m3 dm_m3 nm_m3 0
vsense_m_m4 dm_m4 nm_m4 0
vsense_m_m5 dm_m5 nm_m5 0
vsense_m_m6 dm_m6 nm_m6 0
vsense_m_m7 dm_m7 nm_m7 0
vsense_m_m8 dm_m8 nm_m8 0
vsense_m_r1 dm_r1 nm_r1 0
vsense_m_r2 dm_r2 nm_r2 0
vsense_m_r3 dm_r3 nm_r3 0
vsense_m_r4 dm_r4 nm_r4 0
vsense_m_r5 dm_r5 nm_r5 0
vsense_m_r6 dm_r6 nm_r6 0
vsense_m_r7 dm_r7 nm_r7 0
vsense_m_r8 dm_r8 nm_r8 0
ikick_m 0 dm_m1 pwl(0 0 5p 0 5.5p 0.4m 6p 0)

* KICK AT REPLICA FINGER 1
xafe_r iin_r outp_r outn_r rngpin_r iref_r vdd 0 dr_m1 dr_m2 dr_m3 dr_m4 dr_m5 dr_m6 dr_m7 dr_m8 dr_r1 dr_r2 dr_r3 dr_r4 dr_r5 dr_r6 dr_r7 dr_r8 malor_afe
rrng_r rng rngpin_r 1k
iiref_r vdd iref_r 20u
rirefpar_r vdd iref_r 1meg
xpd_r vpd iin_r photodiode
imean_r vpd iin_r dc 10u
xlim_r outp_r outn_r 0 limiter_input
xret_r_m nr_m1 nr_m2 nr_m3 nr_m4 nr_m5 nr_m6 nr_m7 nr_m8 0 return_single
xret_r_r nr_r1 nr_r2 nr_r3 nr_r4 nr_r5 nr_r6 nr_r7 nr_r8 0 return_single
vsense_r_m1 dr_m1 nr_m1 0
vsense_r_m2 dr_m2 nr_m2 0
vsense_r_m3 dr_m3 nr_m3 0
vsense_r_m4 dr_m4 nr_m4 0
vsense_r_m5 dr_m5 nr_m5 0
vsense_r_m6 dr_m6 nr_m6 0
vsense_r_m7 dr_m7 nr_m7 0
vsense_r_m8 dr_m8 nr_m8 0
vsense_r_r1 dr_r1 nr_r1 0
vsense_r_r2 dr_r2 nr_r2 0
vsense_r_r3 dr_r3 nr_r3 0
vsense_r_r4 dr_r4 nr_r4 0
vsense_r_r5 dr_r5 nr_r5 0
vsense_r_r6 dr_r6 nr_r6 0
vsense_r_r7 dr_r7 nr_r7 0
vsense_r_r8 dr_r8 nr_r8 0
ikick_r 0 dr_r1 pwl(0 0 5p 0 5.5p 0.4m 6p 0)

.control
set wr_singlescale
set wr_vecnames
save i(vsense_m_m1) i(vsense_m_m2) i(vsense_m_m3) i(vsense_m_m4) i(vsense_m_m5) i(vsense_m_m6) i(vsense_m_m7) i(vsense_m_m8) i(vsense_r_r1) i(vsense_r_r2) i(vsense_r_r3) i(vsense_r_r4) i(vsense_r_r5) i(vsense_r_r6) i(vsense_r_r7) i(vsense_r_r8)
tran 1p 10n 0 2p
linearize i(vsense_m_m1) i(vsense_m_m2) i(vsense_m_m3) i(vsense_m_m4) i(vsense_m_m5) i(vsense_m_m6) i(vsense_m_m7) i(vsense_m_m8) i(vsense_r_r1) i(vsense_r_r2) i(vsense_r_r3) i(vsense_r_r4) i(vsense_r_r5) i(vsense_r_r6) i(vsense_r_r7) i(vsense_r_r8)
let f1 = i(vsense_m_m1)
let f2 = i(vsense_m_m2)
let f3 = i(vsense_m_m3)
let f4 = i(vsense_m_m4)
let f5 = i(vsense_m_m5)
let f6 = i(vsense_m_m6)
let f7 = i(vsense_m_m7)
let f8 = i(vsense_m_m8)
wrdata kick_m.txt f1 f2 f3 f4 f5 f6 f7 f8
let f1 = i(vsense_r_r1)
let f2 = i(vsense_r_r2)
let f3 = i(vsense_r_r3)
let f4 = i(vsense_r_r4)
let f5 = i(vsense_r_r5)
let f6 = i(vsense_r_r6)
let f7 = i(vsense_r_r7)
let f8 = i(vsense_r_r8)
wrdata kick_r.txt f1 f2 f3 f4 f5 f6 f7 f8
.endc
.end
