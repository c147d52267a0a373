.subckt malor_offset_loop outp outn iin idum rng vbo vdd vss ctl

* BIAS FROM VBO
xtail tail vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=9.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtaillo taillo vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=9.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswtail tail rng taillo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbfold bfold vbo vss vss sky130_fd_pr__nfet_01v8 w=3 l=9.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbload bload vbo vss vss sky130_fd_pr__nfet_01v8 w=9 l=9.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xdload_1 bload bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdload_2 bload bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdload_3 bload bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdload_4 bload bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR
xinp_1 fp outp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinp_2 fp outp tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinn_1 fn outn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinn_2 fn outn tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpaird1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpaird2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* FOLDING SOURCES
xfp_1 fp bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfp_2 fp bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfn_1 fn bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfn_2 fn bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfold_1 bfold bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfold_2 bfold bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfold_3 bfold bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdfold_4 bfold bfold vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfoldd1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfoldd2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcf bfold vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CASCODES AND MIRROR
xcp x vss fp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn m vss fn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd_1 m m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd_2 m m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_1 x m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo_2 x m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
xdrv_1 ctl x vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_2 ctl x vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_3 ctl x vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_4 ctl x vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_1 ctl bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_2 ctl bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_3 ctl bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_4 ctl bload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrz x xz vss sky130_fd_pr__res_high_po w=0.35 l=10
xcc_1 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_2 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_3 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_4 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_5 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc_6 xz ctl sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcg ctl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SINK AT THE MAIN INPUT
xsink iin ctl vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STANDING SINK AT THE REPLICA INPUT
xstand idum vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xextra ex vbo vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsw idum rng ex vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends malor_offset_loop
