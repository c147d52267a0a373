.subckt malor_bias iref vbp vbc vbs vbo vdd vss
* The NMOS mirror on iref is drawn as one row of separate 2 um fingers (1.95 um for xnp), and the PMOS
* mirror on pref as one device of 18 fingers of 5 um whose drains are split between the outputs, so nf
* below counts the drawn fingers and the junction areas are those of the drawn stripes.

* REFERENCE INPUT
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 20 uA from the pin

* PMOS REFERENCE, 20 UA
xnp pref iref vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=1 nf=2 ad=1.13 as=1.13 pd=8.96 ps=8.96 ; 3% down for the 1 Mohm from vdd at the pin and the mirror Vds
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; low density keeps the sources' Vdsat near 0.1 V

* BUFFER LINE VBS, 20 UA
xps vbs pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xns vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OFFSET LOOP LINE VBO, 10 UA
xpo vbo pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xno vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOAD GATE VBP, 50 UA
xnb vbp iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/32 of each TIA load

* CASCODE GATE VBC, 40 UA
* The diode copies the cascode at its current density and its source sits on a resistor drop of
* about 0.3 V, so the cascode source, and with it Vds of the input device, settles near that drop
* with the same body effect.
xpc vbc pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
xnc vbc vbc cs vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 ; 1/40 of the cascode
xrc cs vss vss sky130_fd_pr__res_high_po w=0.69 l=14.8 ; 7.5 kohm

* BIAS LINE DECOUPLING
xdecp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF
xdecc vbc vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF
.ends malor_bias
