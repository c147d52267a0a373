.subckt malor_offset_loop outp outn iin idum rng vbo vdd vss ctl

* BIAS FROM VBO
* Hold vbo to vss above about 2 MHz. It moves with the supply through the reference's 1 MOhm and the
* bias mirrors, and every current below follows it.
xcb_1 vbo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb_2 vbo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 3.6 pF in all
xtail tail vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=9.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.1 uA, sets gm of the pair and so the corner
* The tail grows by about 70% in the low range. Its transimpedance is six times lower, so the loop there would
* otherwise settle from power-up and range changes too slowly. More would lift the corner at 250 uA.
xtaillo taillo vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswtail tail rng taillo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbfold bfold vbo vss vss sky130_fd_pr__nfet_01v8 w=3 l=9.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3.2 uA, 1.6 uA to each folding source
xbload bload vbo vss vss sky130_fd_pr__nfet_01v8 w=9 l=9.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 12 uA, puts 1/gm of the driver near Rz
xdload_1 bload bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdload_2 bload bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdload_3 bload bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdload_4 bload bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR
* Two fingers a side in common centroid between end dummies, 25 um2 a side for a 3 mV 3-sigma offset
xinp_1 fp outp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinp_2 fp outp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinn_1 fn outn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinn_2 fn outn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpaird1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; end dummy
xpaird2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; end dummy

* FOLDING SOURCES
* Long and in strong inversion, so their gm stays under the pair's and their threshold mismatch reaches
* the input at that fraction (0.76 in the high range). They keep 0.1 V over Vdsat at ss_cold with the
* cascode gates on vss.
xfp_1 fp bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfp_2 fp bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfn_1 fn bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfn_2 fn bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfold_1 bfold bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfold_2 bfold bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfold_3 bfold bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfold_4 bfold bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfoldd1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; end dummy
xfoldd2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; end dummy
* Hold the folding sources' gates to vdd above the loop's crossover. Without it their current follows
* vbo, which moves with the supply, and the mirror cannot cancel it above about 1 MHz.
xcf bfold vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF

* CASCODES AND MIRROR
xcp x vss fp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate on vss, so fp and fn are vss-referenced
xcn m vss fn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Strong inversion for the same reason as the folding sources, interleaved as md mo mo md
xmd_1 m m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd_2 m m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_1 x m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_2 x m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
* The driver runs at the mirror's current density, so x sits within a few tens of mV of m. A weak-inversion
* driver left x 0.4 V below m, and the mirror's output conductance then gave 1.3 mV of systematic offset
* at ss_hot. Its small area keeps x fast enough to follow ctl through Rz.
xdrv_1 ctl x vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_2 ctl x vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_3 ctl x vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_4 ctl x vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 40 um keeps Vdsat near 0.1 V, under the 0.23 V left at ss_hot with ctl at 1.48 V for 185 uA of sink
xload_1 ctl bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_2 ctl bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_3 ctl bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_4 ctl bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Rz close to 1/gm of the driver (about 10 kOhm). The difference sets a flat loop gain above the corner,
* and at 53 kOhm it raised the high-pass corner to 350 kHz at ss_cold.
xrz x xz vss sky130_fd_pr__res_high_po w=0.35 l=10
* 10 pF integrating capacitor in six units, the generator's largest square
xcc_1 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_2 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_3 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_4 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_5 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_6 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* Filters the second stage's noise at the sink gate (see the note on sink noise)
xcg ctl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF

* SINK AT THE MAIN INPUT
* In the high range xrs degenerates the sink, so its transconductance, and with it the loop's corner, rises
* by about 2.3 times from dark to 60 uA instead of 4. xbypass shorts it in the low range, where 270 uA would
* drop 0.8 V. A detector copy needs the same three devices, its resistor and switch driven alike.
xsink iin ctl sd vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; ctl 0.1 V under vdd at 290 uA of mean, ss_hot
xrs sd vss vss sky130_fd_pr__res_high_po w=0.35 l=3 ; about 3 kOhm, 0.2 V at 65 uA with iin near 0.8 V
xbypass sd rng vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STANDING SINK AT THE REPLICA INPUT
xstand idum vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA, half the vbo diode
xextra ex vbo vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 15 uA more in the low range
xsw idum rng ex vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drops 0.22 V at ss_cold, xextra stays saturated
.ends malor_offset_loop
