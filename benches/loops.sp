MALOR inter-finger loop gains by double injection at single breaks and in modes, driving points, both ranges, single return
.include ../cells/malor_afe.spice
.include lib/return_single.spice
.include lib/return_path.spice
.include lib/limiter_input.spice
.include lib/photodiode.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 0

* SINGLE RETURN
xafe_single iin_single outp_single outn_single rngpin_single iref_single vdd 0 vpd ctl_single dsingle_m1 dsingle_m2 dsingle_m3 dsingle_m4 dsingle_m5 dsingle_m6 dsingle_m7 dsingle_m8 dsingle_r1 dsingle_r2 dsingle_r3 dsingle_r4 dsingle_r5 dsingle_r6 dsingle_r7 dsingle_r8 malor_afe
rrng_single rng rngpin_single 1k
iiref_single vdd iref_single 20u
rirefpar_single vdd iref_single 1meg
xpd_single vpd iin_single photodiode
imean_single vpd iin_single dc 10u
xlim_single outp_single outn_single 0 limiter_input
xret_single_m nsingle_m1 nsingle_m2 nsingle_m3 nsingle_m4 nsingle_m5 nsingle_m6 nsingle_m7 nsingle_m8 0 return_single_main
xret_single_r nsingle_r1 nsingle_r2 nsingle_r3 nsingle_r4 nsingle_r5 nsingle_r6 nsingle_r7 nsingle_r8 0 return_single_replica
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
izin_single 0 iin_single dc 0 ac 0
izdum_single 0 xafe_single.idum dc 0 ac 0

* RETURN PATHS ALONE, 1 A TEST CURRENT
xq_single q_single 0 return_path scale=1
iq_single 0 q_single dc 0 ac 1
xq_split q_split 0 return_path scale=2
iq_split 0 q_split dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(nsingle_m1) v(dsingle_m1) i(vsingle_m1) v(nsingle_m2) v(dsingle_m2) i(vsingle_m2) v(nsingle_m3) v(dsingle_m3) i(vsingle_m3) v(nsingle_m4) v(dsingle_m4) i(vsingle_m4) v(nsingle_m5) v(dsingle_m5) i(vsingle_m5) v(nsingle_m6) v(dsingle_m6) i(vsingle_m6) v(nsingle_m7) v(dsingle_m7) i(vsingle_m7) v(nsingle_m8) v(dsingle_m8) i(vsingle_m8)
save v(nsingle_r1) v(dsingle_r1) i(vsingle_r1) v(nsingle_r2) v(dsingle_r2) i(vsingle_r2) v(nsingle_r3) v(dsingle_r3) i(vsingle_r3) v(nsingle_r4) v(dsingle_r4) i(vsingle_r4) v(nsingle_r5) v(dsingle_r5) i(vsingle_r5) v(nsingle_r6) v(dsingle_r6) i(vsingle_r6) v(nsingle_r7) v(dsingle_r7) i(vsingle_r7) v(nsingle_r8) v(dsingle_r8) i(vsingle_r8)
save v(iin_single) v(xafe_single.idum)
save v(q_single) v(q_split) v(vdd)

* RETURN PATHS
ac dec 300 1g 100g
let z_single = v(q_single)
let z_split = v(q_split)
wrdata loops_return.txt z_single z_split
destroy all

* The low range sets rng to the supply and raises the mean photocurrent to 100 uA.
op
let rail = v(vdd)
set supply = "$&rail"
destroy all

foreach setting 0 1
  set range = hi
  if $setting > 0
    set range = lo
  end
  let level = $setting * $supply
  let mean = 10u + $setting * 90u
  alter vrng dc = $&level
  alter imean_single dc = $&mean

  foreach net single

    * SINGLE BREAKS
    * Both sweeps run to 100 GHz because the current run is also the source node's driving point.
    foreach break m1 m2 m3 m4 m5 m6 m7 m8 r1 r2 r3 r4 r5 r6 r7 r8
      alter v{$net}_{$break} acmag=1
      ac dec 300 10meg 100g
      let v_return = v(n{$net}_{$break})
      let v_forward = v(d{$net}_{$break})
      let i_break = i(v{$net}_{$break})
      wrdata loops_{$range}_{$net}_{$break}_v.txt v_return v_forward i_break
      destroy all
      alter v{$net}_{$break} acmag=0
      alter i{$net}_{$break} acmag=1
      ac dec 300 10meg 100g
      let v_return = v(n{$net}_{$break})
      let v_forward = v(d{$net}_{$break})
      let i_break = i(v{$net}_{$break})
      wrdata loops_{$range}_{$net}_{$break}_i.txt v_return v_forward i_break
      destroy all
      alter i{$net}_{$break} acmag=0
    end

    * MODES
    * Orthonormal cosine patterns over the eight breaks of one TIA; the sums give the modal voltages and currents.
    foreach tia m r
      foreach mode 0 1 2 3 4 5 6 7
        let norm = 0
        foreach finger 1 2 3 4 5 6 7 8
          let norm = norm + cos(pi * $mode * ($finger - 0.5) / 8)^2
        end
        set norm = "$&norm"
        foreach kind v i
          foreach finger 1 2 3 4 5 6 7 8
            let weight = cos(pi * $mode * ($finger - 0.5) / 8) / sqrt($norm)
            alter {$kind}{$net}_{$tia}{$finger} acmag=$&weight
          end
          ac dec 300 10meg 40g
          let v_return = 0 * v(n{$net}_{$tia}1)
          let v_forward = 0 * v(n{$net}_{$tia}1)
          let i_break = 0 * v(n{$net}_{$tia}1)
          foreach finger 1 2 3 4 5 6 7 8
            let weight = cos(pi * $mode * ($finger - 0.5) / 8) / sqrt($norm)
            let v_return = v_return + weight * v(n{$net}_{$tia}{$finger})
            let v_forward = v_forward + weight * v(d{$net}_{$tia}{$finger})
            let i_break = i_break + weight * i(v{$net}_{$tia}{$finger})
          end
          wrdata loops_{$range}_{$net}_{$tia}_mode{$mode}_{$kind}.txt v_return v_forward i_break
          destroy all
          foreach finger 1 2 3 4 5 6 7 8
            alter {$kind}{$net}_{$tia}{$finger} acmag=0
          end
        end
      end
    end

    * INPUT DRIVING POINTS
    alter izin_{$net} acmag=1
    ac dec 300 10meg 100g
    let z = v(iin_{$net})
    wrdata loops_{$range}_{$net}_iin.txt z
    destroy all
    alter izin_{$net} acmag=0
    alter izdum_{$net} acmag=1
    ac dec 300 10meg 100g
    let z = v(xafe_{$net}.idum)
    wrdata loops_{$range}_{$net}_idum.txt z
    destroy all
    alter izdum_{$net} acmag=0
  end
end
.endc
.end
