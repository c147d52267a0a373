set out_dir build/layout
set top malor_bias

# GEOMETRY
set y_n 6.0               ;# NMOS row and its diodes
set y_p 14.2              ;# PMOS mirror
set y_cap 27.0            ;# decoupling capacitors
set x_p 10.0              ;# centre of the PMOS mirror
set n_pitch 2.0
set x_cap_p 0.0           ;# xdecp, vdd over vbp
set x_cap_c 20.0          ;# xdecc, vbc over vss
set x_pb -5.0             ;# vbp diode
set x_ns 21.5             ;# vbs diode
set x_no 24.5             ;# vbo diode
set x_nc 27.5             ;# vbc diode
set x_res 30.5
set y_res [expr {$y_n + 8.1}]
set x_vss 28.5            ;# vss riser, also tied to the xdecc bottom plate
set x_pref 1.0            ;# pref riser between the two rows
set y_top_via [expr {$y_cap - 9.6}]   ;# via3 to each top plate, clear of the MIM by more than capm.11

# NMOS buses across the row
set y_vss [expr {$y_n - 0.85}]
set y_npref [expr {$y_n - 0.25}]
set y_nvbp [expr {$y_n + 0.35}]
set y_tap_low [expr {$y_n - 3.0}]
set y_tap_high [expr {$y_n + 2.8}]

# PMOS buses across the mirror
set y_vdd [expr {$y_p - 1.6}]
set y_ppref [expr {$y_p - 0.8}]
set y_vbc $y_p
set y_vbs [expr {$y_p + 0.8}]
set y_vbo [expr {$y_p + 1.6}]

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc tap_strip {x1 x2 y} {
    at $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    sky130::subconn_draw
    at $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    sky130::mcon_draw
}

# Riser on metal3 from a metal2 bus at y1 to one at y2
proc riser {x y1 y2} {
    vwire metal3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    via 2 $x $y1
    via 2 $x $y2
}

# DEVICE CELLS
# The generator's w is per finger. Single devices keep only their top gate contact, which is joined to the
# drain where the device is a diode.
set unit_n [device sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 1 guard 0 botc 0}]
set unit_np [device sky130_fd_pr__nfet_01v8 {w 1.95 l 1 nf 1 guard 0 botc 0}]
set mirror_p [device sky130_fd_pr__pfet_01v8 {w 5 l 1 nf 18 guard 1 viagt 100 viagb 100}]
set diode_s [device sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 botc 0}]
set diode_o [device sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1 guard 0 botc 0}]
set diode_c [device sky130_fd_pr__nfet_01v8 {w 1.2 l 0.15 nf 1 guard 0 botc 0}]
set diode_p [device sky130_fd_pr__pfet_01v8 {w 4 l 0.25 nf 1 guard 1 botc 0 viagt 100}]
set res_c [device sky130_fd_pr__res_high_po_0p69 {w 0.69 l 14.8 guard 0}]
set decap [device sky130_fd_pr__cap_mim_m3_1 {w 15.7 l 15.7}]

cellname create $top
load $top

# NMOS MIRROR ROW
# Every finger has its gate on iref. Each output (B for vbp, P for pref) is interleaved with the diode (R)
# about the row centre. The 1.95 um fingers sit 25 nm higher so their gate pads line up with the others.
set pattern {B P R B B B R P B}
set count(B) 0
set count(P) 0
set count(R) 0
set names {B xnb P xnp R xnref}
for {set k 0} {$k < 9} {incr k} {
    set x [expr {2.0 + $k * $n_pitch}]
    set kind [lindex $pattern $k]
    set n [incr count($kind)]
    if {$kind eq "P"} {
        place $unit_np [dict get $names $kind]_$n $x [expr {$y_n + 0.025}]
    } else {
        place $unit_n [dict get $names $kind]_$n $x $y_n
    }
    via 1 [expr {$x - 0.645}] $y_vss
    set drain [expr {$x + 0.645}]
    switch $kind {
        B { via 1 $drain $y_nvbp }
        P { via 1 $drain $y_npref }
        R { rect metal1 [expr {$drain - 0.115}] [expr {$y_n + 0.7}] [expr {$drain + 0.115}] [expr {$y_n + 1.1}] }
    }
}

# gate bar on iref over the top contacts
rect metal1 1.52 [expr {$y_n + 1.005}] 18.48 [expr {$y_n + 1.235}]

hwire metal2 1.2 [expr {$x_vss + 0.2}] $y_vss 0.3
hwire metal2 [expr {$x_pref - 0.2}] 18.8 $y_npref 0.3
hwire metal2 [expr {$x_pb + 0.07}] 18.8 $y_nvbp 0.3

# DIODES FOR VBS, VBO AND VBC
# Drain on the right stripe for vbs and vbo, on the left for vbc so that its source meets the resistor.
place $diode_s xns $x_ns $y_n
via 1 [expr {$x_ns - 0.645}] $y_vss
rect metal1 [expr {$x_ns + 0.45}] [expr {$y_n + 2.005}] [expr {$x_ns + 0.76}] [expr {$y_n + 2.235}]
rect metal1 [expr {$x_ns + 0.53}] [expr {$y_n + 1.7}] [expr {$x_ns + 0.76}] [expr {$y_n + 2.235}]

place $diode_o xno $x_no $y_n
via 1 [expr {$x_no - 1.145}] $y_vss
rect metal1 [expr {$x_no + 0.95}] [expr {$y_n + 1.005}] [expr {$x_no + 1.26}] [expr {$y_n + 1.235}]
rect metal1 [expr {$x_no + 1.03}] [expr {$y_n + 0.7}] [expr {$x_no + 1.26}] [expr {$y_n + 1.235}]

place $diode_c xnc $x_nc $y_n
rect metal1 [expr {$x_nc - 0.335}] [expr {$y_n + 0.605}] [expr {$x_nc + 0.145}] [expr {$y_n + 0.835}]
rect metal1 [expr {$x_nc - 0.335}] [expr {$y_n + 0.3}] [expr {$x_nc - 0.105}] [expr {$y_n + 0.835}]

foreach {x y_bus} [list [expr {$x_ns + 0.645}] $y_vbs [expr {$x_no + 1.145}] $y_vbo] {
    via 1 $x $y_npref
    vwire metal2 $x [expr {$y_npref - 0.15}] [expr {$y_nvbp + 0.15}] 0.3
    riser $x $y_nvbp $y_bus
}
set x_drain_c [expr {$x_nc - 0.22}]
via 1 $x_drain_c [expr {$y_n + 0.3}]
vwire metal2 $x_drain_c [expr {$y_n + 0.15}] [expr {$y_n + 0.95}] 0.3
riser $x_drain_c [expr {$y_n + 0.8}] $y_vbc

# CASCODE RESISTOR
# cs runs on metal2 from the diode's source to the lower end, and the upper end returns to vss on metal3.
place $res_c xrc $x_res $y_res
set x_source_c [expr {$x_nc + 0.22}]
via 1 $x_source_c [expr {$y_n - 0.2}]
hwire metal2 [expr {$x_source_c - 0.13}] [expr {$x_res + 0.15}] [expr {$y_n - 0.2}] 0.26
via 1 $x_res [expr {$y_n - 0.2}]
set y_res_top [expr {$y_res + 8.4}]
via 1 $x_res $y_res_top
via 2 $x_res $y_res_top
hwire metal3 [expr {$x_vss - 0.2}] [expr {$x_res + 0.2}] $y_res_top 0.4

# SUBSTRATE TAPS
tap_strip 0.5 29.0 $y_tap_low
tap_strip 0.5 29.0 $y_tap_high
foreach y [list $y_tap_low $y_tap_high] {
    via 1 [expr {$x_vss - 0.6}] $y
    hwire metal2 [expr {$x_vss - 0.73}] [expr {$x_vss + 0.14}] $y 0.26
}
vwire metal3 $x_vss [expr {$y_tap_low - 0.2}] [expr {$y_cap - 7.85}] 0.4
foreach y [list $y_tap_low $y_vss $y_tap_high] { via 2 $x_vss $y }

# PMOS MIRROR
# One device of 18 fingers on pref with a shared vdd source on the even stripes. The drains are split
# between the outputs (C vbc, S vbs, O vbo) and the diode (R) symmetrically about the centre stripe.
place $mirror_p xpmir $x_p $y_p
set drains {C S R C O C R S C}
set drain_bus {C vbc S vbs O vbo R ppref}
for {set k 0} {$k <= 18} {incr k} {
    set x [expr {$x_p - 11.61 + 1.29 * $k}]
    if {$k % 2 == 0} {
        via 1 $x $y_vdd
        continue
    }
    set kind [lindex $drains [expr {$k / 2}]]
    via 1 $x [set y_[dict get $drain_bus $kind]]
    if {$kind eq "R"} {
        rect metal1 [expr {$x - 0.115}] [expr {$y_p + 2.4}] [expr {$x + 0.115}] [expr {$y_p + 2.75}]
    }
}

# gate bar on pref over the top contacts
rect metal1 [expr {$x_p - 11.445}] [expr {$y_p + 2.705}] [expr {$x_p + 11.445}] [expr {$y_p + 2.935}]

# guard ring to vdd at both ends of its lower bar
foreach x [list [expr {$x_p - 12.1}] [expr {$x_p + 12.1}]] {
    via 1 $x [expr {$y_p - 3.33}]
    vwire metal2 $x [expr {$y_p - 3.46}] $y_vdd 0.3
}

hwire metal2 [expr {$x_pb - 1.7}] [expr {$x_p + 12.15}] $y_vdd 0.3
hwire metal2 [expr {$x_pref - 0.2}] [expr {$x_p + 5.3}] $y_ppref 0.3
hwire metal2 [expr {$x_p - 10.5}] [expr {$x_drain_c + 0.2}] $y_vbc 0.3
hwire metal2 [expr {$x_p - 10.5}] [expr {$x_ns + 0.845}] $y_vbs 0.3
hwire metal2 [expr {$x_p - 5.3}] [expr {$x_no + 1.345}] $y_vbo 0.3

riser $x_pref $y_npref $y_ppref

# VBP DIODE
# Source on the left stripe, drain on the right joined to the gate and dropped to the vbp riser.
place $diode_p xpb $x_pb $y_p
via 1 [expr {$x_pb - 0.27}] $y_vdd
rect metal1 [expr {$x_pb - 0.145}] [expr {$y_p + 2.025}] [expr {$x_pb + 0.385}] [expr {$y_p + 2.255}]
rect metal1 [expr {$x_pb + 0.155}] [expr {$y_p + 1.7}] [expr {$x_pb + 0.385}] [expr {$y_p + 2.255}]
via 1 [expr {$x_pb + 0.27}] [expr {$y_p + 0.5}]
vwire metal2 [expr {$x_pb + 0.27}] [expr {$y_p - 0.55}] [expr {$y_p + 0.63}] 0.3
set x_vbp [expr {$x_pb + 0.27}]
via 1 [expr {$x_pb - 0.6}] [expr {$y_p + 2.655}]
rect metal2 [expr {$x_pb - 0.8}] $y_vdd [expr {$x_pb - 0.1}] [expr {$y_p + 2.8}]

# DECOUPLING CAPACITORS
# Each bottom plate is met on metal3 by its riser, and each top plate by a metal4 strap from a via3 below it.
place $decap xdecp $x_cap_p $y_cap
place $decap xdecc $x_cap_c $y_cap
vwire metal3 $x_vbp [expr {$y_nvbp - 0.2}] [expr {$y_cap - 7.85}] 0.4
via 2 $x_vbp $y_nvbp
via 2 $x_vbp [expr {$y_p - 0.4}]

set x_vdd_top [expr {$x_cap_p - 6.5}]
set x_vbc_top [expr {$x_cap_c - 6.0}]
foreach {x y_bus} [list $x_vdd_top $y_vdd $x_vbc_top $y_vbc] {
    vwire metal3 $x [expr {$y_bus - 0.2}] [expr {$y_top_via + 0.2}] 0.4
    via 2 $x $y_bus
    via 3 $x $y_top_via
    vwire metal4 $x [expr {$y_top_via - 0.3}] [expr {$y_cap - 7.655 + 0.4}] 0.6
}

# PORTS
port_label iref metal1 2.0 [expr {$y_n + 1.12}] 1
port_label vbp metal2 -3.0 $y_nvbp 2
port_label vbc metal2 26.0 $y_vbc 3
port_label vbs metal2 0.0 $y_vbs 4
port_label vbo metal2 24.0 $y_vbo 5
port_label vdd metal2 -3.0 $y_vdd 6
port_label vss metal2 26.0 $y_vss 7

# WRITE
select top cell
puts "size [box width] x [box height] (internal units of 5 nm)"
cellname delete (UNNAMED)
cd $out_dir
writeall force
gds write $top.gds
quit -noprompt
