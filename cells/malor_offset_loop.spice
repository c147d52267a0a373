.subckt malor_offset_loop outp outn iin idum rng vbo vdd vss ctl

* BIAS FROM VBO
xtail tail vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=9.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.1 uA, sets gm of the pair and so the corner
xload ctl vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=9.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to the tail

* INPUT PAIR AND MIRROR
xinp x outp tail vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 25 um2 for a 3 mV 3-sigma offset
xinn m outn tail vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The mirror runs in weak inversion, so its gm matches the pair's and its
* threshold mismatch adds almost one for one. It is eight times the pair's area
* for that reason, and its short length keeps Vsg low enough to leave the pair
* 0.27 V of Vds at ss_cold.
xmd m m vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58
xmo x m vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58

* SECOND STAGE
xdrv ctl x vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 ad=232 as=232 pd=1600.58 ps=1600.58 ; twice the mirror, as its load is twice a side
xcc xz ctl sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF integrating capacitor
xrz x xz vss sky130_fd_pr__res_high_po w=0.35 l=52 ; 53 kOhm, above 1/gm of xdrv (39 to 47 kOhm), so the zero stays in the left half-plane
* Load the OTA output with a MIM capacitor. Without it the second stage's
* noise reaches the sink gate through about 1/gm and adds about 35 nA rms at
* the input from 1 to 300 MHz.
xcg ctl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF

* SINK AT THE MAIN INPUT
* The smallest W/L that still reaches 170 uA at ss_hot below 1.45 V, which
* keeps gm, and with it the noise, as low as the range allows.
xsink iin ctl vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* STANDING SINK AT THE REPLICA INPUT
xstand idum vbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA, half the vbo diode
xextra ex vbo vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 15 uA more in the low range
xsw idum rng ex vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drops 0.22 V at ss_cold, xextra stays saturated
.ends malor_offset_loop
