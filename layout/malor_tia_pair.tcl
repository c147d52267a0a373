# SIZES OF THE FEEDBACK PARTS
set rf_length 10.4        ;# res_high_po w=0.69, PCell length
set r2_length 1.1
set cf_side 3.7           ;# cap_mim_m3_1, square
set c2_side 6.2

set out_dir build/layout
set top malor_tia_pair

# GEOMETRY
set pitch 1.6             ;# finger pitch along the input row
set y_finger 14.0
set y_cascode 32.0
set y_load 48.0
set x_device 8.0          ;# replica cascode, load and output line
set x_input 15.0          ;# iin and idum lines
set x_drain 16.5          ;# links from the finger drain buses to the cascodes
set x_res_f 1.0
set x_res_2 3.0
set x_res_dummy 5.0
set x_cap_2 6.9
set x_cap_f 15.4
set x_cap_dummy 24.9
set x_switch 34.0
set x_c2_link 10.5

set y_res [expr {56.0 + $rf_length / 2 + 2.1}]   ;# resistor ends clear the vdd bus
set rf_pad [expr {$rf_length / 2 + 0.9975}]      ;# centre of the generator's contact pad
set r2_pad [expr {$r2_length / 2 + 0.9975}]
set y_tap_res [expr {$y_res + $rf_length / 2 + 2.85}]
set y_cap [expr {$y_tap_res + 6.0}]
set y_switch [expr {$y_res - $rf_pad + 1.0}]      ;# switch stripes reach both feedback bars
set y_rng [expr {$y_switch - 12.29}]              ;# lower gate pad of the switch
set y_vdd 52.83

# DRAWING HELPERS
# Coordinates are in um in the replica's half. With side at -1 every x is mirrored into the main TIA's half
# and placed cells are flipped.
set side 1

source [file join [file dirname [info script]] draw.tcl]

proc at {x1 y1 x2 y2} {
    global side
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    if {$a > $b} { lassign [list $a $b] b a }
    box values [grid $a]um [grid $y1]um [grid $b]um [grid $y2]um
}

proc tap_strip {x1 x2 y} {
    at $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    sky130::subconn_draw
    at $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    sky130::mcon_draw
}

proc place {cell id x y {mirrored 1}} {
    global side
    set orient [expr {$side < 0 && $mirrored ? "h" : "0"}]
    getcell $cell $orient child 0 0 parent [grid [expr {$side * $x}]]um [grid $y]um
    identify $id
}

# DEVICE CELLS
set finger [device sky130_fd_pr__nfet_01v8 {w 10 l 0.15 nf 1 guard 0}]
set cascode [device sky130_fd_pr__nfet_01v8 {w 12 l 0.15 nf 4 guard 1 viagb 100}]
set load [device sky130_fd_pr__pfet_01v8 {w 8 l 0.25 nf 16 guard 1 viagt 100}]
set switch [device sky130_fd_pr__nfet_01v8 {w 24 l 0.15 nf 1 guard 1 viagl 100}]
set rf [device sky130_fd_pr__res_high_po_0p69 [list w 0.69 l $rf_length guard 0]]
set r2 [device sky130_fd_pr__res_high_po_0p69 [list w 0.69 l $r2_length guard 0]]
set cf [device sky130_fd_pr__cap_mim_m3_1 [list w $cf_side l $cf_side]]
set c2 [device sky130_fd_pr__cap_mim_m3_1 [list w $c2_side l $c2_side]]
set cdummy [device sky130_fd_pr__cap_mim_m3_1 {w 8.5 l 8.5}]

cellname create $top
load $top

# INPUT ROW
# Both TIAs have their centroid on the centre line. A dummy closes each end.
set pattern {D M R R M M R R M M R R M M R R M D}
set count(M) 0
set count(R) 0
set finger_x {}
for {set k 0} {$k < 18} {incr k} {
    set x [expr {($k - 8.5) * $pitch}]
    set kind [lindex $pattern $k]
    if {$kind eq "D"} {
        place $finger xmd[expr {$k == 0 ? 1 : 2}] $x $y_finger
        rect metal1 [expr {$x - 0.335}] 5.4 [expr {$x + 0.335}] 22.8
        continue
    }
    set n [incr count($kind)]
    set pin [expr {$kind eq "M" ? "sm$n" : "sr$n"}]
    place $finger [expr {$kind eq "M" ? "xmm1_$n" : "xrm1_$n"}] $x $y_finger
    lappend finger_x $pin [grid [expr {$x - 0.22}]]

    # source strap to its own pin
    via 1 [expr {$x - 0.22}] 11.0
    vwire metal2 [expr {$x - 0.22}] 9.8 11.2 0.28
    via 2 [expr {$x - 0.22}] 10.0
    vwire metal3 [expr {$x - 0.22}] 2.0 10.1 0.4

    # drain to its bus
    via 1 [expr {$x + 0.22}] [expr {$kind eq "M" ? 15.5 : 13.5}]

    # gate, contacted at both ends
    set top_bus [expr {$kind eq "M" ? 20.2 : 21.0}]
    set bottom_bus [expr {$kind eq "M" ? 7.8 : 7.0}]
    rect metal1 [expr {$x - 0.145}] 19.16 [expr {$x + 0.145}] [expr {$top_bus + 0.13}]
    rect metal1 [expr {$x - 0.145}] [expr {$bottom_bus - 0.13}] [expr {$x + 0.145}] 8.84
    via 1 $x $top_bus
    via 1 $x $bottom_bus
}

# gate and drain buses
hwire metal2 -15.2 12.3 20.2 0.3
hwire metal2 -15.2 12.3 7.8 0.3
hwire metal2 -10.7 15.2 21.0 0.3
hwire metal2 -10.7 15.2 7.0 0.3
hwire metal2 -16.7 12.52 15.5 0.3
hwire metal2 -10.48 16.7 13.5 0.3

# substrate taps above and below the row
tap_strip -14.2 14.2 5.5
tap_strip -14.2 14.2 22.6

# CENTRE LINES
# shared bias buses
hwire metal2 -8.24 8.24 38.295 0.3
hwire metal2 -10.2 10.2 43.66 0.3
hwire metal2 [expr {-$x_switch}] $x_switch $y_rng 0.3
hwire metal2 [expr {-$x_switch + 2.605}] [expr {$x_switch - 2.605}] $y_vdd 0.3

# vss spine from the input row to the resistor taps
tap_strip -22.5 22.5 $y_tap_res
vwire metal1 0 22.6 $y_tap_res 0.3

# EACH TIA
foreach side {-1 1} {
    set tia [expr {$side < 0 ? "m" : "r"}]

    # input and drain links from the row
    set gate_buses [expr {$side < 0 ? {7.8 20.2} : {7.0 21.0}}]
    set drain_bus [expr {$side < 0 ? 15.5 : 13.5}]
    vwire metal3 $x_input 6.8 $y_cap 0.4
    foreach y $gate_buses { via 2 $x_input $y }
    vwire metal3 $x_drain [expr {$drain_bus - 0.2}] 27.2 0.4
    via 2 $x_drain $drain_bus
    via 2 $x_drain 27.0

    # cascode: sources on the outer and middle stripes
    place $cascode x${tia}m2 $x_device $y_cascode
    foreach dx {-0.96 0 0.96} { via 1 [expr {$x_device + $dx}] 27.0 }
    hwire metal2 [expr {$x_device - 1.14}] [expr {$x_drain + 0.2}] 27.0 0.3
    foreach dx {-0.48 0.48} { via 1 [expr {$x_device + $dx}] 37.0 }
    hwire metal2 [expr {$x_device - 0.66}] [expr {$x_device + 0.66}] 37.0 0.3
    via 2 $x_device 37.0
    rect metal1 [expr {$x_device - 1.95}] 38.16 [expr {$x_device + 0.865}] 38.43
    rect metal1 [expr {$x_device - 1.95}] 25.57 [expr {$x_device + 0.385}] 25.84
    rect metal1 [expr {$x_device - 1.95}] 25.57 [expr {$x_device - 1.75}] 38.43
    via 1 [expr {$x_device + 0.24}] 38.295
    vwire metal1 $x_device 22.6 25.25 0.4

    # load: sources on the even stripes
    place $load x${tia}m3 $x_device $y_load
    for {set k 0} {$k < 17} {incr k} {
        set x [expr {$x_device - 4.32 + 0.54 * $k}]
        via 1 $x [expr {$k % 2 ? 45.0 : 51.0}]
    }
    hwire metal2 [expr {$x_device - 3.96}] [expr {$x_device + 3.96}] 45.0 0.3
    hwire metal2 [expr {$x_device - 4.5}] [expr {$x_device + 4.75}] 51.0 0.3
    rect metal2 [expr {$x_device + 4.17}] 50.85 [expr {$x_device + 4.75}] [expr {$y_vdd + 0.15}]
    via 2 $x_device 45.0
    rect metal1 [expr {$x_device - 5.5}] 43.53 [expr {$x_device + 4.195}] 43.795
    rect metal1 [expr {$x_device - 5.5}] 52.205 [expr {$x_device + 4.195}] 52.47
    rect metal1 [expr {$x_device - 5.5}] 43.53 [expr {$x_device - 5.3}] 52.47
    via 1 [expr {$x_device - 2.0}] 43.6625
    via 1 [expr {$x_device + 2.0}] 43.6625
    via 1 [expr {$x_device - 4.3}] $y_vdd
    via 1 [expr {$x_device + 4.3}] $y_vdd

    # output line from the cascode to the feedback parts
    vwire metal3 $x_device 36.8 [expr {$y_res + $rf_pad + 0.2}] 0.4

    # feedback resistors and the end dummy
    place $rf x${tia}rf $x_res_f $y_res
    place $r2 x${tia}r2 $x_res_2 $y_res
    place $r2 x${tia}rd $x_res_dummy $y_res
    rect metal1 [expr {$x_res_dummy - 0.295}] [expr {$y_res - $r2_length / 2 - 2.05}] \
        [expr {$x_res_dummy + 0.295}] $y_tap_res
    via 1 $x_res_f [expr {$y_res + $rf_pad}]
    hwire metal2 [expr {$x_res_f - 0.15}] [expr {$x_device + 0.2}] [expr {$y_res + $rf_pad}] 0.3
    via 2 $x_device [expr {$y_res + $rf_pad}]
    via 1 $x_res_2 [expr {$y_res + $r2_pad}]
    hwire metal2 [expr {$x_res_2 - 0.15}] [expr {$x_device + 0.2}] [expr {$y_res + $r2_pad}] 0.3
    via 2 $x_device [expr {$y_res + $r2_pad}]
    via 1 $x_res_f [expr {$y_res - $rf_pad}]
    hwire metal2 [expr {$x_res_f - 0.15}] [expr {$x_switch + 0.37}] [expr {$y_res - $rf_pad}] 0.3
    via 2 $x_input [expr {$y_res - $rf_pad}]
    via 1 $x_res_2 [expr {$y_res - $r2_pad}]
    hwire metal2 [expr {$x_res_2 - 0.15}] [expr {$x_switch - 0.07}] [expr {$y_res - $r2_pad}] 0.3
    via 2 $x_c2_link [expr {$y_res - $r2_pad}]

    # range switch in its own p-well, body on the R2 side
    place $switch x${tia}sw $x_switch $y_switch
    via 1 [expr {$x_switch + 0.22}] [expr {$y_res - $rf_pad}]
    via 1 [expr {$x_switch - 0.22}] [expr {$y_res - $r2_pad}]
    via 1 [expr {$x_switch - 0.79}] [expr {$y_res - $r2_pad}]
    rect metal1 [expr {$x_switch - 0.18}] [expr {$y_switch - 12.42}] [expr {$x_switch + 0.18}] [expr {$y_switch - 12.16}]
    # the upper gate pad is only enlarged to the metal1 minimum area
    rect metal1 [expr {$x_switch - 0.145}] [expr {$y_switch + 12.16}] [expr {$x_switch + 0.145}] [expr {$y_switch + 12.45}]
    via 1 $x_switch $y_rng
    at [expr {$x_switch - 2.575}] [expr {$y_switch - 14.57}] [expr {$x_switch + 2.575}] [expr {$y_switch + 14.57}]
    sky130::deep_nwell_draw
    at [expr {$x_switch - 2.69}] [expr {$y_vdd - 0.35}] [expr {$x_switch - 2.52}] [expr {$y_vdd + 0.35}]
    sky130::mcon_draw
    via 1 [expr {$x_switch - 2.605}] $y_vdd

    # capacitors: C2 inside, Cf over the input line, both TIAs in the same orientation
    place $c2 x${tia}c2 $x_cap_2 $y_cap 0
    place $cf x${tia}cf $x_cap_f $y_cap 0
    vwire metal3 $x_c2_link [expr {$y_res - $r2_pad - 0.2}] [expr {$y_cap - $c2_side / 2 - 0.1}] 0.4
    via 3 $x_device [expr {$y_res + $rf_pad}]
    vwire metal4 $x_device [expr {$y_res + $rf_pad - 0.2}] [expr {$y_cap - $c2_side / 2 + 0.4}] 0.6
    set y_link [expr {$y_cap - $c2_side / 2 - 0.75}]
    hwire metal4 [expr {$x_device - 0.3}] [expr {$x_cap_f + 0.3}] $y_link 0.6
    vwire metal4 $x_cap_f [expr {$y_link - 0.3}] [expr {$y_cap - $cf_side / 2 + 0.4}] 0.6
}

# DUMMY PHOTODIODE ON IDUM
# Its bottom plate is the vpd pin, the photodiode cathode's node.
set side 1
place $cdummy xcdum $x_cap_dummy $y_cap
hwire metal4 [expr {$x_cap_f + $cf_side / 2 + 0.43}] [expr {$x_cap_dummy - 4.5}] $y_cap 0.6
vwire metal3 22.0 [expr {$y_tap_res + 0.4}] [expr {$y_cap - 4.3}] 0.4

# PORTS
set side 1
port_label iin metal3 [expr {-$x_input}] 30.0 1
port_label idum metal3 $x_input 30.0 2
port_label om metal3 [expr {-$x_device}] 40.0 3
port_label or metal3 $x_device 40.0 4
port_label rng metal2 0 $y_rng 5
port_label vbc metal2 0 38.295 6
port_label vbp metal2 0 43.66 7
port_label vdd metal2 0 $y_vdd 8
port_label vss metal1 0 30.0 9
port_label vpd metal3 22.0 [expr {$y_tap_res + 0.6}] 10
set index 11
foreach tia {m r} {
    for {set n 1} {$n <= 8} {incr n} {
        set x [dict get $finger_x s$tia$n]
        port_label s$tia$n metal3 $x 2.2 $index
        incr index
    }
}

# WRITE
select top cell
puts "size [box width] x [box height] (internal units of 5 nm)"
set positions [open $out_dir/finger_positions.txt w]
foreach {pin x} $finger_x { puts $positions "$pin $x" }
close $positions
cellname delete (UNNAMED)
cd $out_dir
writeall force
gds write $top.gds
quit -noprompt
