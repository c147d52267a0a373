.subckt limiter_input inp inn vss
vlim vl vss 1.8
cwp inp vss 20f
cwn inn vss 20f
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
rl1 vl d1 2k
rl2 vl d2 2k
itail tail vss 400u
.ends limiter_input
