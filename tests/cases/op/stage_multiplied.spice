* stage with the load drawn as two devices, one of them multiplied
.subckt stage in out bias vdd vss vt
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
X1 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=2
X2 vdd bias out vdd sky130_fd_pr__pfet_01v8 w=10 l=1
.ends stage
