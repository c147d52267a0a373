* The controller's range output reaches the front end through the standard cell that the flow places there
* (sky130_fd_sc_hd__buf_2): the same devices and sizes, with junction areas for 0.29 um diffusions, and the
* output wiring to the front end's pin.
.subckt range_buffer a x vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn2 x mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xn3 x mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xp2 x mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 x mid vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire x vss 20f
.ends range_buffer
