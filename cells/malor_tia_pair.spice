.subckt malor_tia_pair iin idum om or rng vbc vbp vdd vss sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8

* MAIN INPUT FINGERS
* Eight separate instances with a source pin each, so every finger gets its own mismatch draw and the
* return network sees every inter-finger loop. 80 um in all puts about 100 fF on the input.
xmm1_1 md1 mg1 sm1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_2 md2 mg2 sm2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_3 md3 mg3 sm3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_4 md4 mg4 sm4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_5 md5 mg5 sm5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_6 md6 mg6 sm6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_7 md7 mg7 sm7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_8 md8 mg8 sm8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* MAIN GATE AND DRAIN BUSES
* estimated wiring: fingers about 4 um apart in the interleaved row, metal1 at 0.1 fF/um and 0.1 ohm/sq,
* tapped in the middle
rw_mgin iin mgc 0.5
rw_mgc4 mgc mg4 0.5
rw_mgc5 mgc mg5 0.5
rw_mg43 mg4 mg3 1
rw_mg32 mg3 mg2 1
rw_mg21 mg2 mg1 1
rw_mg56 mg5 mg6 1
rw_mg67 mg6 mg7 1
rw_mg78 mg7 mg8 1
cw_mg1 mg1 vss 0.4f
cw_mg2 mg2 vss 0.4f
cw_mg3 mg3 vss 0.4f
cw_mg4 mg4 vss 0.4f
cw_mg5 mg5 vss 0.4f
cw_mg6 mg6 vss 0.4f
cw_mg7 mg7 vss 0.4f
cw_mg8 mg8 vss 0.4f
rw_mdin mx mdc 0.5
rw_mdc4 mdc md4 0.5
rw_mdc5 mdc md5 0.5
rw_md43 md4 md3 1
rw_md32 md3 md2 1
rw_md21 md2 md1 1
rw_md56 md5 md6 1
rw_md67 md6 md7 1
rw_md78 md7 md8 1
cw_md1 md1 vss 0.4f
cw_md2 md2 vss 0.4f
cw_md3 md3 vss 0.4f
cw_md4 md4 vss 0.4f
cw_md5 md5 vss 0.4f
cw_md6 md6 vss 0.4f
cw_md7 md7 vss 0.4f
cw_md8 md8 vss 0.4f

* MAIN CASCODE AND LOAD
xmm2 om vbc mx vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=50 ps=50 ; 33 uA/um keeps vbc low enough for its source at ss_cold
xmm3 om vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=16 ad=18.6 as=18.6 pd=144 ps=144 ; 32 times the bias diode

* MAIN FEEDBACK
xmrf om iin vss sky130_fd_pr__res_high_po w=0.69 l=10.4 ; 5.4 kohm, 4.6 kohm at the low-resistance corners
xmcf om iin sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 ; 30 fF
xmr2 om mmid vss sky130_fd_pr__res_high_po w=0.69 l=1.1 ; 1.04 kohm, 0.87 kohm in parallel with Rf
xmc2 om mmid sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; 80 fF, damps the low range with the buffer level shift on om
* The switch body is an isolated p-well tied to the R2 side. Tied to vss, the body effect at a source
* near 0.9 V leaves the switch nearly off at ss_cold.
xmsw mmid rng iin mmid sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_mwell mmid vss 15f ; estimated p-well to deep n-well junction
cw_min iin vss 3f ; estimated wiring
cw_mout om vss 4f ; estimated wiring

* REPLICA INPUT FINGERS
xrm1_1 rd1 rg1 sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_2 rd2 rg2 sr2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_3 rd3 rg3 sr3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_4 rd4 rg4 sr4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_5 rd5 rg5 sr5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_6 rd6 rg6 sr6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_7 rd7 rg7 sr7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_8 rd8 rg8 sr8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* REPLICA GATE AND DRAIN BUSES
* estimated wiring
rw_rgin idum rgc 0.5
rw_rgc4 rgc rg4 0.5
rw_rgc5 rgc rg5 0.5
rw_rg43 rg4 rg3 1
rw_rg32 rg3 rg2 1
rw_rg21 rg2 rg1 1
rw_rg56 rg5 rg6 1
rw_rg67 rg6 rg7 1
rw_rg78 rg7 rg8 1
cw_rg1 rg1 vss 0.4f
cw_rg2 rg2 vss 0.4f
cw_rg3 rg3 vss 0.4f
cw_rg4 rg4 vss 0.4f
cw_rg5 rg5 vss 0.4f
cw_rg6 rg6 vss 0.4f
cw_rg7 rg7 vss 0.4f
cw_rg8 rg8 vss 0.4f
rw_rdin rx rdc 0.5
rw_rdc4 rdc rd4 0.5
rw_rdc5 rdc rd5 0.5
rw_rd43 rd4 rd3 1
rw_rd32 rd3 rd2 1
rw_rd21 rd2 rd1 1
rw_rd56 rd5 rd6 1
rw_rd67 rd6 rd7 1
rw_rd78 rd7 rd8 1
cw_rd1 rd1 vss 0.4f
cw_rd2 rd2 vss 0.4f
cw_rd3 rd3 vss 0.4f
cw_rd4 rd4 vss 0.4f
cw_rd5 rd5 vss 0.4f
cw_rd6 rd6 vss 0.4f
cw_rd7 rd7 vss 0.4f
cw_rd8 rd8 vss 0.4f

* REPLICA CASCODE AND LOAD
xrm2 or vbc rx vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=50 ps=50
xrm3 or vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=16 ad=18.6 as=18.6 pd=144 ps=144

* REPLICA FEEDBACK
xrrf or idum vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xrcf or idum sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xrr2 or rmid vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xrc2 or rmid sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xrsw rmid rng idum rmid sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
cw_rwell rmid vss 15f
cw_rin idum vss 3f ; estimated wiring
cw_rout or vss 4f ; estimated wiring

* DUMMY PHOTODIODE
xcdum idum vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 150 fF

* BIAS LINE DECOUPLING
xdecp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF
xdecc vbc vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF
.ends malor_tia_pair
