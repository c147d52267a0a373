.subckt malor_offset_loop outp outn iin idum rng vbo vdd vss ctl

* BIAS FROM VBO
xtail tail vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=9.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.1 uA, sets gm of the pair and so the corner
xbfold bfold vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=9.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbload bload vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=9.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdfold bfold bfold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdload bload bload vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
xinp fp outp tail vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 25 um2 for a 3 mV 3-sigma offset
xinn fn outn tail vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FOLDING SOURCES AND CASCODES
xfp fp bfold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfn fn bfold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp x vss fp vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn m vss fn vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIRROR
xmd m m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo x m vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
xdrv ctl x vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload ctl bload vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcc xz ctl sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF integrating capacitor
xrz x xz vss sky130_fd_pr__res_high_po w=0.35 l=52 ; 53 kOhm
xcg ctl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF

* SINK AT THE MAIN INPUT
xsink iin ctl vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STANDING SINK AT THE REPLICA INPUT
xstand idum vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA, half the vbo diode
xextra ex vbo vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 15 uA more in the low range
xsw idum rng ex vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drops 0.22 V at ss_cold, xextra stays saturated
.ends malor_offset_loop
