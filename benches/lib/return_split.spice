* Source straps and bus of one TIA as in return_single.spice, returned through two 0.44 nH halves at the ends
* of the bus.
.include return_path.spice

.subckt return_split s1 s2 s3 s4 s5 s6 s7 s8 gnd seg1=4 seg2=4 seg3=4 seg4=4 seg5=4 seg6=4 seg7=4

* STRAPS
ls1 s1 t1 8p
rs1 t1 b1 0.94
ls2 s2 t2 8p
rs2 t2 b2 0.94
ls3 s3 t3 8p
rs3 t3 b3 0.94
ls4 s4 t4 8p
rs4 t4 b4 0.94
ls5 s5 t5 8p
rs5 t5 b5 0.94
ls6 s6 t6 8p
rs6 t6 b6 0.94
ls7 s7 t7 8p
rs7 t7 b7 0.94
ls8 s8 t8 8p
rs8 t8 b8 0.94

* BUS
lb1 b1 u1 {seg1*1p}
rb1 u1 b2 {seg1*0.0125}
lb2 b2 u2 {seg2*1p}
rb2 u2 b3 {seg2*0.0125}
lb3 b3 u3 {seg3*1p}
rb3 u3 b4 {seg3*0.0125}
lb4 b4 u4 {seg4*1p}
rb4 u4 b5 {seg4*0.0125}
lb5 b5 u5 {seg5*1p}
rb5 u5 b6 {seg5*0.0125}
lb6 b6 u6 {seg6*1p}
rb6 u6 b7 {seg6*0.0125}
lb7 b7 u7 {seg7*1p}
rb7 u7 b8 {seg7*0.0125}

* RETURN
xret1 b1 gnd return_path scale=2
xret8 b8 gnd return_path scale=2
.ends return_split

* DRAWN ROW
.subckt return_split_main s1 s2 s3 s4 s5 s6 s7 s8 gnd
xbus s1 s2 s3 s4 s5 s6 s7 s8 gnd return_split seg1=4.8 seg2=1.6 seg3=4.8 seg4=1.6 seg5=4.8 seg6=1.6 seg7=4.8
.ends return_split_main

.subckt return_split_replica s1 s2 s3 s4 s5 s6 s7 s8 gnd
xbus s1 s2 s3 s4 s5 s6 s7 s8 gnd return_split seg1=1.6 seg2=4.8 seg3=1.6 seg4=4.8 seg5=1.6 seg6=4.8 seg7=1.6
.ends return_split_replica
