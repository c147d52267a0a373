.subckt malor_buffer om or outp outn vbs vdd vss

* FOLLOWERS
* Each follower sits in its own n-well tied to its source. The main TIA drives outn, the replica drives outp.
xfn vss gn outn outn sky130_fd_pr__pfet_01v8 w=300 l=0.2 nf=20 ad=43.5 as=52.2 pd=303.5 ps=364.2 ; 1.1 uA/um, wide for a low Vsg that lifts the sink drain
xfp vss gp outp outp sky130_fd_pr__pfet_01v8 w=300 l=0.2 nf=20 ad=43.5 as=52.2 pd=303.5 ps=364.2

* CURRENT SOURCES
xcsn outn vcs vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.6 nf=20 ad=43.5 as=43.5 pd=303.5 ps=303.5 ; 0.25 mA, low Vdsat, long for matching
xcsp outp vcs vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.6 nf=20 ad=43.5 as=43.5 pd=303.5 ps=303.5
xcsd vcs vcs vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.6 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; ratio 15, for a low follower Vsg and source Vdsat at ss_cold
xcsm vcs vbs vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; copy of the vbs diode, 20 uA

* LEVEL SHIFT
* om + Vsg does not fit under vdd at ss_cold, so each follower gate sits below its TIA output by the drop of
* a sink current in a 4 kOhm resistor. The servo sets that current. The MIM across the resistor carries the
* signal above 4 MHz and shorts the sink and resistor noise there. Its bottom plate faces the gate node.
* The mismatch of the drops is most of the raw offset between main and replica, so the resistors are wide
* and the sinks large.
* Each resistor is drawn as two halves in series (4 kOhm, 0.18% mismatch), between a dummy at each end.
xrln1 om xa vss sky130_fd_pr__res_high_po w=5.73 l=34.2
xrln2 xa gn vss sky130_fd_pr__res_high_po w=5.73 l=34.2
xrlp1 or xb vss sky130_fd_pr__res_high_po w=5.73 l=34.2
xrlp2 xb gp vss sky130_fd_pr__res_high_po w=5.73 l=34.2
xrld1 vss vss vss sky130_fd_pr__res_high_po w=5.73 l=34.2 ; dummy
xrld2 vss vss vss sky130_fd_pr__res_high_po w=5.73 l=34.2 ; dummy
* Six 28.5 um units a capacitor, 10 pF
xcbn1 om gn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbn2 om gn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbn3 om gn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbn4 om gn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbn5 om gn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbn6 om gn sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbp1 or gp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbp2 or gp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbp3 or gp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbp4 or gp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbp5 or gp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcbp6 or gp sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xskn gn vsk vss vss sky130_fd_pr__nfet_01v8 w=360 l=3 nf=16 ad=52.2 as=65.25 pd=362.32 ps=452.9 ; Vdsat 0.08 V at ss_cold, long for matching and flicker noise
xskp gp vsk vss vss sky130_fd_pr__nfet_01v8 w=360 l=3 nf=16 ad=52.2 as=65.25 pd=362.32 ps=452.9

* SENSE AND TARGET
* The target weighs vdd and a PMOS diode, so it follows the PMOS threshold and the supply and holds the
* outputs between 1.26 V (ss_hot) and 1.41 V (ff_cold). That keeps each output above 1.2 V, the sink in
* saturation and the sources 0.15 V above Vdsat at ss_cold on a low-range zero.
* Both the sensed mean and the target are divided to about 0.8 of their level by xrcg and xrtc. At full level the
* servo pair's gate sat near 1.3 V with its drain one load Vsg below vdd, which left xsb in triode at ss_cold.
xrcp outp cm vss sky130_fd_pr__res_high_po w=0.35 l=40 ; 40 kOhm
xrcn outn cm vss sky130_fd_pr__res_high_po w=0.35 l=40
xrcg cm vss vss sky130_fd_pr__res_high_po w=0.35 l=81 ; 82 kOhm
xrta vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=24 ; 25 kOhm
xrtb ref rx vss sky130_fd_pr__res_high_po w=0.35 l=47 ; 48 kOhm
xrtc ref vss vss sky130_fd_pr__res_high_po w=0.35 l=45.6 ; 47 kOhm, centres the outputs between the sink and source margins at ss_cold
xptr vss vss rx rx sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6 ; 3 uA/um

* SERVO AMPLIFIER
* A plain pair in weak inversion on one tail, so its offset is that of the pair and loads alone. Its gm into the
* 10 pF at db sets the crossover near 1 MHz, below the 4 MHz pole of the level shift.
xstp vt vcs vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.6 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; copy of xcsd, 20 uA
xstd vt vt vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xst tail vt vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; 0.9 uA, a twentieth of xstd
xsa da ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; long for matching and a Vgs that leaves the pair its Vds
xsb db cm tail vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xla da da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; weak inversion, for a low Vsg
xlb db da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* 10 pF, dominant pole. Half of it returns to vss, so db powers up near mid-supply, close to where it settles,
* rather than at vdd, from which the small tail took 17 us to slew it at ss_cold.
xcc1 db vdd sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcc2 db vdd sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcc3 db vdd sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcc4 db vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcc5 db vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xcc6 db vss sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* SINK GATE DRIVE
* xnd is 2.5 times smaller than a sink rather than 5, so its 1/gm keeps the pole of the sink gates well
* above the crossover. xps is wide for a low Vsg, which holds db and the drain of xsb up at ss_cold.
xps vsk db vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 ; 40 uA when balanced
xnd vsk vsk vss vss sky130_fd_pr__nfet_01v8 w=144 l=3 nf=6 ad=20.88 as=27.84 pd=145.74 ps=194.32
.ends malor_buffer
