* stage with a device line cut short
.subckt stage in out bias vdd vss vt
X0 vss in out sky130_fd_pr__nfet_01v8 w=5 l=1
.ends stage
