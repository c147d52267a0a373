* stage extracted with one input finger lost
.subckt stage in out bias vdd vss vt
X1 vdd bias out vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58
+ as=1.45 ps=10.58 w=5 l=1
X5 vdd bias out vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X6 tail bias vt vt sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=1
X7 tail tail vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Cw0 out vss 2.5e-15
Cw1 in out 0.3e-15
.ends stage
