.subckt malor_range_detect ctl rng vbo up down vdd vss

* SINK COPY
* A fifth of the offset loop's sink (xsink 5 / 1 um over 3 kOhm, bypassed on rng), so the copy follows the sink in
* both ranges. Its gate is its only load on ctl.
xcopy mir ctl cs vss sky130_fd_pr__nfet_01v8 w=1.19 l=1 ad=0.345 as=0.345 pd=2.96 ps=2.96 ; meets the sink's current density near weak inversion
xcr cs vss vss sky130_fd_pr__res_high_po w=0.35 l=20 ; not 15, because the end resistance does not scale with length
xcb cs rng vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; a fifth of xbypass

* MIRROR
* Near weak inversion, so the copy keeps 0.2 V of Vds at ss_cold. There each millivolt of threshold mismatch
* moves the current by about 2.5%, and the large area holds the up trip point's sigma from the mirror near 0.7 uA.
xmd mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40 / 4 um for matching
xmu cu mir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as xmd
xmn cd mir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as xmd

* THRESHOLDS
* Each reference is a 1 um by 2 um unit of vbo's diode (5 uA) scaled by its width. A threshold in mean
* photocurrent is five times its reference, so it moves by 2.5 uA for every 0.1 um of width.
xrefu cu vbo vss vss sky130_fd_pr__nfet_01v8 w=1.96 l=2 ad=0.568 as=0.568 pd=4.5 ps=4.5 ; 9.8 uA, I_up of 50 uA
xrefd cd vbo vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 7 uA, I_down of 31 uA at tt with the copy's low-range ratio

* STANDING SINK COPIES
* A fifth of xstand (1 uA) and of xextra behind its switch (3 uA more in the low range), at each comparator, so
* both thresholds are referred to the photocurrent in either range
xstu cu vbo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 1 uA
xexu exu vbo vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=4.2 ad=0.365 as=0.365 pd=3.10 ps=3.10 ; 3 uA
xswu cu rng exu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; narrowest, it carries 3 uA
xstd cd vbo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 1 uA
xexd exd vbo vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=4.2 ad=0.365 as=0.365 pd=3.10 ps=3.10 ; 3 uA
xswd cd rng exd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xswu

* OUTPUTS
* cu and cd swing nearly rail to rail about each trip point. The first inverter of each chain is long, so it
* draws little current while its input passes slowly through the middle. up follows cu and down is cd inverted.
xiu1p bu cu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS, for a threshold near mid-rail
xiu1n bu cu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; a few uA at mid-rail
xiu2p up bu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives a flip-flop input
xiu2n up bu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the PMOS
xid1p bd cd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the up chain
xid1n bd cd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as the up chain
xid2p ed bd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the up chain
xid2n ed bd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the up chain
xid3p down ed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the up chain
xid3n down ed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the up chain
.ends malor_range_detect
