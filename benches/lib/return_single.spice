* Straps and bus at 1 pH/um of metal: 10 um strap of 2 um met1 per finger, 4 um of bus between fingers
.include return_path.spice

.subckt return_single s1 s2 s3 s4 s5 s6 s7 s8 gnd

* STRAPS
ls1 s1 t1 10p
rs1 t1 b1 0.6
ls2 s2 t2 10p
rs2 t2 b2 0.6
ls3 s3 t3 10p
rs3 t3 b3 0.6
ls4 s4 t4 10p
rs4 t4 b4 0.6
ls5 s5 t5 10p
rs5 t5 b5 0.6
ls6 s6 t6 10p
rs6 t6 b6 0.6
ls7 s7 t7 10p
rs7 t7 b7 0.6
ls8 s8 t8 10p
rs8 t8 b8 0.6

* BUS
lb1 b1 u1 4p
rb1 u1 b2 0.05
lb2 b2 u2 4p
rb2 u2 b3 0.05
lb3 b3 u3 4p
rb3 u3 b4 0.05
lb4a b4 m4 2p
rb4a m4 c 0.025
lb4b c m5 2p
rb4b m5 b5 0.025
lb5 b5 u5 4p
rb5 u5 b6 0.05
lb6 b6 u6 4p
rb6 u6 b7 0.05
lb7 b7 u7 4p
rb7 u7 b8 0.05

* RETURN
xret c gnd return_path scale=1
.ends return_single
