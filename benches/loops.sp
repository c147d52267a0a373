MALOR inter-finger loop gains by double injection at every finger source, single and split returns
.include ../cells/malor_afe.spice
.include lib/return_single.spice
.include lib/return_split.spice
.include lib/return_path.spice
.include lib/limiter_input.spice
.include lib/photodiode.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 0

* SINGLE RETURN
xafe_single iin_single outp_single outn_single rngpin_single iref_single vdd 0 dsingle_m1 dsingle_m2 dsingle_m3 dsingle_m4 dsingle_m5 dsingle_m6 dsingle_m7 dsingle_m8 dsingle_r1 dsingle_r2 dsingle_r3 dsingle_r4 dsingle_r5 dsingle_r6 dsingle_r7 dsingle_r8 malor_afe
rrng_single rng rngpin_single 1k
iiref_single vdd iref_single 20u
rirefpar_single vdd iref_single 1meg
xpd_single vpd iin_single photodiode
imean_single vpd iin_single dc 10u
xlim_single outp_single outn_single 0 limiter_input
xret_single_m nsingle_m1 nsingle_m2 nsingle_m3 nsingle_m4 nsingle_m5 nsingle_m6 nsingle_m7 nsingle_m8 0 return_single
xret_single_r nsingle_r1 nsingle_r2 nsingle_r3 nsingle_r4 nsingle_r5 nsingle_r6 nsingle_r7 nsingle_r8 0 return_single
vsingle_m1 dsingle_m1 nsingle_m1 dc 0 ac 0
isingle_m1 0 nsingle_m1 dc 0 ac 0
vsingle_m2 dsingle_m2 nsingle_m2 dc 0 ac 0
isingle_m2 0 nsingle_m2 dc 0 ac 0
vsingle_m3 dsingle_m3 nsingle_m3 dc 0 ac 0
isingle_m3 0 nsingle_m3 dc 0 ac 0
vsingle_m4 dsingle_m4 nsingle_m4 dc 0 ac 0
isingle_m4 0 nsingle_m4 dc 0 ac 0
vsingle_m5 dsingle_m5 nsingle_m5 dc 0 ac 0
isingle_m5 0 nsingle_m5 dc 0 ac 0
vsingle_m6 dsingle_m6 nsingle_m6 dc 0 ac 0
isingle_m6 0 nsingle_m6 dc 0 ac 0
vsingle_m7 dsingle_m7 nsingle_m7 dc 0 ac 0
isingle_m7 0 nsingle_m7 dc 0 ac 0
vsingle_m8 dsingle_m8 nsingle_m8 dc 0 ac 0
isingle_m8 0 nsingle_m8 dc 0 ac 0
vsingle_r1 dsingle_r1 nsingle_r1 dc 0 ac 0
isingle_r1 0 nsingle_r1 dc 0 ac 0
vsingle_r2 dsingle_r2 nsingle_r2 dc 0 ac 0
isingle_r2 0 nsingle_r2 dc 0 ac 0
vsingle_r3 dsingle_r3 nsingle_r3 dc 0 ac 0
isingle_r3 0 nsingle_r3 dc 0 ac 0
vsingle_r4 dsingle_r4 nsingle_r4 dc 0 ac 0
isingle_r4 0 nsingle_r4 dc 0 ac 0
vsingle_r5 dsingle_r5 nsingle_r5 dc 0 ac 0
isingle_r5 0 nsingle_r5 dc 0 ac 0
vsingle_r6 dsingle_r6 nsingle_r6 dc 0 ac 0
isingle_r6 0 nsingle_r6 dc 0 ac 0
vsingle_r7 dsingle_r7 nsingle_r7 dc 0 ac 0
isingle_r7 0 nsingle_r7 dc 0 ac 0
vsingle_r8 dsingle_r8 nsingle_r8 dc 0 ac 0
isingle_r8 0 nsingle_r8 dc 0 ac 0

* SPLIT RETURN
xafe_split iin_split outp_split outn_split rngpin_split iref_split vdd 0 dsplit_m1 dsplit_m2 dsplit_m3 dsplit_m4 dsplit_m5 dsplit_m6 dsplit_m7 dsplit_m8 dsplit_r1 dsplit_r2 dsplit_r3 dsplit_r4 dsplit_r5 dsplit_r6 dsplit_r7 dsplit_r8 malor_afe
rrng_split rng rngpin_split 1k
iiref_split vdd iref_split 20u
rirefpar_split vdd iref_split 1meg
xpd_split vpd iin_split photodiode
imean_split vpd iin_split dc 10u
xlim_split outp_split outn_split 0 limiter_input
xret_split_m nsplit_m1 nsplit_m2 nsplit_m3 nsplit_m4 nsplit_m5 nsplit_m6 nsplit_m7 nsplit_m8 0 return_split
xret_split_r nsplit_r1 nsplit_r2 nsplit_r3 nsplit_r4 nsplit_r5 nsplit_r6 nsplit_r7 nsplit_r8 0 return_split
vsplit_m1 dsplit_m1 nsplit_m1 dc 0 ac 0
isplit_m1 0 nsplit_m1 dc 0 ac 0
vsplit_m2 dsplit_m2 nsplit_m2 dc 0 ac 0
isplit_m2 0 nsplit_m2 dc 0 ac 0
vsplit_m3 dsplit_m3 nsplit_m3 dc 0 ac 0
isplit_m3 0 nsplit_m3 dc 0 ac 0
vsplit_m4 dsplit_m4 nsplit_m4 dc 0 ac 0
isplit_m4 0 nsplit_m4 dc 0 ac 0
vsplit_m5 dsplit_m5 nsplit_m5 dc 0 ac 0
isplit_m5 0 nsplit_m5 dc 0 ac 0
vsplit_m6 dsplit_m6 nsplit_m6 dc 0 ac 0
isplit_m6 0 nsplit_m6 dc 0 ac 0
vsplit_m7 dsplit_m7 nsplit_m7 dc 0 ac 0
isplit_m7 0 nsplit_m7 dc 0 ac 0
vsplit_m8 dsplit_m8 nsplit_m8 dc 0 ac 0
isplit_m8 0 nsplit_m8 dc 0 ac 0
vsplit_r1 dsplit_r1 nsplit_r1 dc 0 ac 0
isplit_r1 0 nsplit_r1 dc 0 ac 0
vsplit_r2 dsplit_r2 nsplit_r2 dc 0 ac 0
isplit_r2 0 nsplit_r2 dc 0 ac 0
vsplit_r3 dsplit_r3 nsplit_r3 dc 0 ac 0
isplit_r3 0 nsplit_r3 dc 0 ac 0
vsplit_r4 dsplit_r4 nsplit_r4 dc 0 ac 0
isplit_r4 0 nsplit_r4 dc 0 ac 0
vsplit_r5 dsplit_r5 nsplit_r5 dc 0 ac 0
isplit_r5 0 nsplit_r5 dc 0 ac 0
vsplit_r6 dsplit_r6 nsplit_r6 dc 0 ac 0
isplit_r6 0 nsplit_r6 dc 0 ac 0
vsplit_r7 dsplit_r7 nsplit_r7 dc 0 ac 0
isplit_r7 0 nsplit_r7 dc 0 ac 0
vsplit_r8 dsplit_r8 nsplit_r8 dc 0 ac 0
isplit_r8 0 nsplit_r8 dc 0 ac 0

* RETURN PATHS ALONE, 1 A TEST CURRENT
xq_single q_single 0 return_path scale=1
iq_single 0 q_single dc 0 ac 1
xq_split q_split 0 return_path scale=2
iq_split 0 q_split dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(nsingle_m1) v(dsingle_m1) i(vsingle_m1)
save v(nsingle_m2) v(dsingle_m2) i(vsingle_m2)
save v(nsingle_m3) v(dsingle_m3) i(vsingle_m3)
save v(nsingle_m4) v(dsingle_m4) i(vsingle_m4)
save v(nsingle_m5) v(dsingle_m5) i(vsingle_m5)
save v(nsingle_m6) v(dsingle_m6) i(vsingle_m6)
save v(nsingle_m7) v(dsingle_m7) i(vsingle_m7)
save v(nsingle_m8) v(dsingle_m8) i(vsingle_m8)
save v(nsingle_r1) v(dsingle_r1) i(vsingle_r1)
save v(nsingle_r2) v(dsingle_r2) i(vsingle_r2)
save v(nsingle_r3) v(dsingle_r3) i(vsingle_r3)
save v(nsingle_r4) v(dsingle_r4) i(vsingle_r4)
save v(nsingle_r5) v(dsingle_r5) i(vsingle_r5)
save v(nsingle_r6) v(dsingle_r6) i(vsingle_r6)
save v(nsingle_r7) v(dsingle_r7) i(vsingle_r7)
save v(nsingle_r8) v(dsingle_r8) i(vsingle_r8)
save v(nsplit_m1) v(dsplit_m1) i(vsplit_m1)
save v(nsplit_m2) v(dsplit_m2) i(vsplit_m2)
save v(nsplit_m3) v(dsplit_m3) i(vsplit_m3)
save v(nsplit_m4) v(dsplit_m4) i(vsplit_m4)
save v(nsplit_m5) v(dsplit_m5) i(vsplit_m5)
save v(nsplit_m6) v(dsplit_m6) i(vsplit_m6)
save v(nsplit_m7) v(dsplit_m7) i(vsplit_m7)
save v(nsplit_m8) v(dsplit_m8) i(vsplit_m8)
save v(nsplit_r1) v(dsplit_r1) i(vsplit_r1)
save v(nsplit_r2) v(dsplit_r2) i(vsplit_r2)
save v(nsplit_r3) v(dsplit_r3) i(vsplit_r3)
save v(nsplit_r4) v(dsplit_r4) i(vsplit_r4)
save v(nsplit_r5) v(dsplit_r5) i(vsplit_r5)
save v(nsplit_r6) v(dsplit_r6) i(vsplit_r6)
save v(nsplit_r7) v(dsplit_r7) i(vsplit_r7)
save v(nsplit_r8) v(dsplit_r8) i(vsplit_r8)
save v(q_single) v(q_split)
ac dec 300 1g 40g
let z_single = v(q_single)
let z_split = v(q_split)
wrdata loops_return.txt z_single z_split
destroy all
foreach break single_m1 single_m2 single_m3 single_m4 single_m5 single_m6 single_m7 single_m8 single_r1 single_r2 single_r3 single_r4 single_r5 single_r6 single_r7 single_r8 split_m1 split_m2 split_m3 split_m4 split_m5 split_m6 split_m7 split_m8 split_r1 split_r2 split_r3 split_r4 split_r5 split_r6 split_r7 split_r8
  alter v$break acmag=1
  ac dec 300 10meg 40g
  let v_return = v(n$break)
  let v_forward = v(d$break)
  let i_break = i(v$break)
  set name = loops_{$break}_v.txt
  wrdata $name v_return v_forward i_break
  destroy all
  alter v$break acmag=0
  alter i$break acmag=1
  ac dec 300 10meg 40g
  let v_return = v(n$break)
  let v_forward = v(d$break)
  let i_break = i(v$break)
  set name = loops_{$break}_i.txt
  wrdata $name v_return v_forward i_break
  destroy all
  alter i$break acmag=0
end
.endc
.end
