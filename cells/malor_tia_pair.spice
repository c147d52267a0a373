.subckt malor_tia_pair iin idum om or rng vbc vbp vdd vss vpd sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sr1 sr2 sr3 sr4 sr5 sr6 sr7 sr8

* INPUT ROW
* Eight separate instances per TIA with a source pin each, so every finger gets its own mismatch draw and the
* return network sees every inter-finger loop. 80 um in all puts about 100 fF on the input.
xmm1_1 mx iin sm1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_2 mx iin sm2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_3 mx iin sm3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_4 mx iin sm4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_5 mx iin sm5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_6 mx iin sm6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_7 mx iin sm7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm1_8 mx iin sm8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_1 rx idum sr1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_2 rx idum sr2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_3 rx idum sr3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_4 rx idum sr4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_5 rx idum sr5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_6 rx idum sr6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_7 rx idum sr7 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrm1_8 rx idum sr8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; end dummy, keeps the outer fingers' surroundings like the inner ones
xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; end dummy

* CASCODES AND LOADS
xmm2 om vbc mx vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=50 ps=50 ; 33 uA/um keeps vbc low enough for its source at ss_cold
xmm3 om vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=16 ad=18.6 as=18.6 pd=144 ps=144 ; 32 times the bias diode
xrm2 or vbc rx vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=6.96 pd=50 ps=50
xrm3 or vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=16 ad=18.6 as=18.6 pd=144 ps=144

* FEEDBACK
xmrf om iin vss sky130_fd_pr__res_high_po w=0.69 l=10.4 ; 5.4 kohm, 4.6 kohm at ff_cold
xmcf om iin sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 ; 30 fF
xmr2 om mmid vss sky130_fd_pr__res_high_po w=0.69 l=1.1 ; 1.04 kohm, 0.87 kohm in parallel with Rf
xmc2 om mmid sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; 80 fF, damps the low range with the buffer level shift on om
xrrf or idum vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xrcf or idum sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xrr2 or rmid vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xrc2 or rmid sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xmrd vss vss vss sky130_fd_pr__res_high_po w=0.69 l=1.1 ; end dummy of the resistor group
xrrd vss vss vss sky130_fd_pr__res_high_po w=0.69 l=1.1 ; end dummy

* RANGE SWITCHES
* Each body is an isolated p-well in deep n-well, tied to the R2 side. Tied to vss, the body effect at a
* source near 0.9 V leaves the switch nearly off at ss_cold.
xmsw mmid rng iin mmid sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrsw rmid rng idum rmid sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* DUMMY PHOTODIODE
xcdum idum vpd sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 150 fF, returned to the photodiode cathode so both inputs see its ripple alike
.ends malor_tia_pair
