MALOR inter-finger loop gains by double injection at single breaks and in modes, driving points, both ranges, split return
.include ../cells/malor_afe.spice
.include lib/return_split.spice
.include lib/limiter_input.spice
.include lib/photodiode.spice

vdd vdd 0 {vdd}
vpd vpd 0 {vdd}
vrng rng 0 0

* SPLIT RETURN
xafe_split iin_split outp_split outn_split rngpin_split iref_split vdd 0 vpd ctl_split dsplit_m1 dsplit_m2 dsplit_m3 dsplit_m4 dsplit_m5 dsplit_m6 dsplit_m7 dsplit_m8 dsplit_r1 dsplit_r2 dsplit_r3 dsplit_r4 dsplit_r5 dsplit_r6 dsplit_r7 dsplit_r8 malor_afe
rrng_split rng rngpin_split 1k
iiref_split vdd iref_split 20u
rirefpar_split vdd iref_split 1meg
xpd_split vpd iin_split photodiode
imean_split vpd iin_split dc 10u
xlim_split outp_split outn_split 0 limiter_input
xret_split_m nsplit_m1 nsplit_m2 nsplit_m3 nsplit_m4 nsplit_m5 nsplit_m6 nsplit_m7 nsplit_m8 0 return_split_main
xret_split_r nsplit_r1 nsplit_r2 nsplit_r3 nsplit_r4 nsplit_r5 nsplit_r6 nsplit_r7 nsplit_r8 0 return_split_replica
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
izin_split 0 iin_split dc 0 ac 0
izdum_split 0 xafe_split.idum dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(nsplit_m1) v(dsplit_m1) i(vsplit_m1) v(nsplit_m2) v(dsplit_m2) i(vsplit_m2) v(nsplit_m3) v(dsplit_m3) i(vsplit_m3) v(nsplit_m4) v(dsplit_m4) i(vsplit_m4) v(nsplit_m5) v(dsplit_m5) i(vsplit_m5) v(nsplit_m6) v(dsplit_m6) i(vsplit_m6) v(nsplit_m7) v(dsplit_m7) i(vsplit_m7) v(nsplit_m8) v(dsplit_m8) i(vsplit_m8)
save v(nsplit_r1) v(dsplit_r1) i(vsplit_r1) v(nsplit_r2) v(dsplit_r2) i(vsplit_r2) v(nsplit_r3) v(dsplit_r3) i(vsplit_r3) v(nsplit_r4) v(dsplit_r4) i(vsplit_r4) v(nsplit_r5) v(dsplit_r5) i(vsplit_r5) v(nsplit_r6) v(dsplit_r6) i(vsplit_r6) v(nsplit_r7) v(dsplit_r7) i(vsplit_r7) v(nsplit_r8) v(dsplit_r8) i(vsplit_r8)
save v(iin_split) v(xafe_split.idum)
save v(vdd)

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
  alter imean_split dc = $&mean

  foreach net split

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
