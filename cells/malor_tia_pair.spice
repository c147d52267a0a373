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
* Every element below the input row is split in two halves, one on each side of the core's centre line, with
* the replica's halves inside the main TIA's. Suffix 1 is the left half and 2 the right.
xmm2_1 om vbc mx vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=25 ps=25 ; 33 uA/um keeps vbc low enough for its source at ss_cold
xmm2_2 om vbc mx vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=25 ps=25
xmm3_1 om vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8 ad=9.3 as=9.3 pd=72 ps=72 ; with its twin, 32 times the bias diode
xmm3_2 om vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8 ad=9.3 as=9.3 pd=72 ps=72
xrm2_1 or vbc rx vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=25 ps=25
xrm2_2 or vbc rx vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=25 ps=25
xrm3_1 or vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8 ad=9.3 as=9.3 pd=72 ps=72
xrm3_2 or vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8 ad=9.3 as=9.3 pd=72 ps=72
xmd2_1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=25 ps=25 ; dummy at the row end, beside the main half
xmd2_2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=3.48 pd=25 ps=25
xmd3_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8 ad=9.3 as=9.3 pd=72 ps=72 ; dummy at the row end
xmd3_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8 ad=9.3 as=9.3 pd=72 ps=72

* FEEDBACK
* Each half of Rf and of R2 is two units of the full element in series, and the halves are in parallel, so
* every corner keeps the full element's value. Each Cf and C2 half is the square whose area and perimeter give
* half the capacitance at tt.
xmrf_1a om mrf1 vss sky130_fd_pr__res_high_po w=0.69 l=10.4 ; 5.4 kohm for the four, 4.6 kohm at ff_cold
xmrf_1b mrf1 iin vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xmrf_2a om mrf2 vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xmrf_2b mrf2 iin vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xmcf_1 om iin sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56 ; 15 fF, 30 fF for the pair
xmcf_2 om iin sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
xmr2_1a om mr21 vss sky130_fd_pr__res_high_po w=0.69 l=1.1 ; 1.04 kohm for the four, 0.87 kohm in parallel with Rf
xmr2_1b mr21 mmid1 vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xmr2_2a om mr22 vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xmr2_2b mr22 mmid2 vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xmc2_1 om mmid1 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33 ; 41 fF, 80 fF for the pair, damps the low range with the buffer level shift on om
xmc2_2 om mmid2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xrrf_1a or rrf1 vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xrrf_1b rrf1 idum vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xrrf_2a or rrf2 vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xrrf_2b rrf2 idum vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xrcf_1 or idum sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
xrcf_2 or idum sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
xrr2_1a or rr21 vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xrr2_1b rr21 rmid1 vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xrr2_2a or rr22 vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xrr2_2b rr22 rmid2 vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xrc2_1 or rmid1 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33
xrc2_2 or rmid2 sky130_fd_pr__cap_mim_m3_1 w=4.33 l=4.33

* RESISTOR DUMMIES
* An R2 unit closes the R2 end of each resistor group and an Rf unit its Rf end.
xmrd_1a vss vss vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xmrd_1b vss vss vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xmrd_2a vss vss vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xmrd_2b vss vss vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xrrd_1a vss vss vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xrrd_1b vss vss vss sky130_fd_pr__res_high_po w=0.69 l=10.4
xrrd_2a vss vss vss sky130_fd_pr__res_high_po w=0.69 l=1.1
xrrd_2b vss vss vss sky130_fd_pr__res_high_po w=0.69 l=10.4

* RANGE SWITCHES
* Each half switches its own R2 half, in an isolated p-well in deep n-well tied to its R2 side. Tied to vss,
* the body effect at a source near 0.9 V leaves the switch nearly off at ss_cold.
xmsw_1 mmid1 rng iin mmid1 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 24 um for the pair
xmsw_2 mmid2 rng iin mmid2 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsw_1 rmid1 rng idum rmid1 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsw_2 rmid2 rng idum rmid2 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* DUMMY PHOTODIODE
xcdum idum vpd sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 150 fF, returned to the photodiode cathode so both inputs see its ripple alike
.ends malor_tia_pair
