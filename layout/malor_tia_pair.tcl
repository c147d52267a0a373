# SIZES OF THE FEEDBACK PARTS
# Each TIA's Rf and R2 are four units, two in series on each side of the centre line and the two sides in
# parallel, so each unit keeps the full element's length and the value holds at every corner.
set rf_length 10.4        ;# res_high_po w=0.69, PCell length
set r2_length 1.1
set cf_side 2.56          ;# cap_mim_m3_1, square, half of Cf with its extra perimeter at tt
set c2_side 4.33          ;# half of C2

set out_dir build/layout
set top malor_tia_pair

# GEOMETRY
set pitch 1.6             ;# finger pitch along the input row
set y_finger 14.0
set y_cascode 32.0
set y_load 48.0
set x_replica 9.0         ;# replica column: cascode, load, output line and resistor group
set x_main 27.0           ;# main column
set x_input 15.0          ;# iin and idum lines from the row
set x_drain 16.5          ;# links from the finger drain buses to the cascodes
set x_row_dummy 34.5      ;# dummy cascode and load at each end of their rows
set y_source_main 27.0    ;# cascode source wires
set y_source_replica 26.3
set y_om_cross 39.3
set y_or_cross 40.5
set y_iin_cross 54.6
set y_idum_cross 55.4
set y_vdd 52.83
set y_res 67.0
set y_tap_res 77.0
set y_cap 83.0
set y_dummy_cap [expr {$y_cap + 8.5}]

set rf_pad [expr {$rf_length / 2 + 0.9975}]      ;# centre of the generator's contact pad
set r2_pad [expr {$r2_length / 2 + 0.9975}]
set y_rng [expr {$y_res - 6.29}]                  ;# lower gate pad of the switch
set cap_offset 0.73                               ;# capm centre left of the generated cell's origin

# DRAWING HELPERS
# Coordinates are in um in the right half. With side at -1 every x is mirrored into the left half and placed
# cells are flipped.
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

proc place {cell id x y} {
    global side
    set orient [expr {$side < 0 ? "h" : "0"}]
    getcell $cell $orient child 0 0 parent [grid [expr {$side * $x}]]um [grid $y]um
    identify $id
}

# DEVICE CELLS
set finger [device sky130_fd_pr__nfet_01v8 {w 10 l 0.15 nf 1 guard 0}]
set cascode [device sky130_fd_pr__nfet_01v8 {w 12 l 0.15 nf 2 guard 1 viagb 100}]
set load [device sky130_fd_pr__pfet_01v8 {w 8 l 0.25 nf 8 guard 1 viagt 100}]
set switch [device sky130_fd_pr__nfet_01v8 {w 12 l 0.15 nf 1 guard 1 viagl 100}]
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
hwire metal2 [expr {-$x_main - 0.7}] [expr {$x_main + 0.7}] 38.295 0.3
hwire metal2 [expr {-$x_main - 1.3}] [expr {$x_main + 1.3}] 43.66 0.3
hwire metal2 [expr {-$x_main - 7.2}] [expr {$x_main + 7.2}] $y_rng 0.3
hwire metal2 [expr {-$x_row_dummy - 2.95}] [expr {$x_row_dummy + 2.95}] $y_vdd 0.3

# vss spine from the input row to the resistor taps
tap_strip [expr {-$x_main - 3.5}] [expr {$x_main + 3.5}] $y_tap_res
vwire metal1 0 22.6 $y_tap_res 0.3

# LINKS FROM THE INPUT ROW
# The main TIA's input and drain bus leave the row on the left and the replica's on the right. Wires across
# the centre line then reach the halves on both sides.
set side 1
vwire metal3 [expr {-$x_input}] 6.8 [expr {$y_iin_cross + 0.2}] 0.4
foreach y {7.8 20.2} { via 2 [expr {-$x_input}] $y }
via 2 [expr {-$x_input}] $y_iin_cross
vwire metal3 $x_input 6.8 [expr {$y_idum_cross + 0.2}] 0.4
foreach y {7.0 21.0} { via 2 $x_input $y }
via 2 $x_input $y_idum_cross
hwire metal2 [expr {-$x_main - 2.2}] [expr {$x_main + 2.2}] $y_iin_cross 0.3
hwire metal2 [expr {-$x_replica - 2.2}] [expr {$x_input + 0.2}] $y_idum_cross 0.3

vwire metal3 [expr {-$x_drain}] 15.3 [expr {$y_source_main + 0.2}] 0.4
via 2 [expr {-$x_drain}] 15.5
via 2 [expr {-$x_drain}] $y_source_main
vwire metal3 $x_drain 13.3 [expr {$y_source_replica + 0.2}] 0.4
via 2 $x_drain 13.5
via 2 $x_drain $y_source_replica
hwire metal2 [expr {-$x_main - 0.66}] [expr {$x_main + 0.66}] $y_source_main 0.3
hwire metal2 [expr {-$x_replica - 0.66}] [expr {$x_drain + 0.2}] $y_source_replica 0.3

# output wires joining the two halves of each TIA
hwire metal2 [expr {-$x_main - 0.2}] [expr {$x_main + 0.2}] $y_om_cross 0.3
hwire metal2 [expr {-$x_replica - 0.2}] [expr {$x_replica + 0.2}] $y_or_cross 0.3

# substrate tap under the main cascodes
tap_strip [expr {-$x_row_dummy - 1.0}] -14.2 22.6
tap_strip 14.2 [expr {$x_row_dummy + 1.0}] 22.6

# HALVES
# Each side holds one half of both TIAs, the replica's next to the centre line and the main TIA's outside it,
# so the two TIAs share their centroid (main, replica, replica, main).
foreach side {-1 1} {
    set half [expr {$side < 0 ? 1 : 2}]
    foreach tia {r m} {
        set x [expr {$tia eq "m" ? $x_main : $x_replica}]
        set y_source [expr {$tia eq "m" ? $y_source_main : $y_source_replica}]
        set y_cross [expr {$tia eq "m" ? $y_om_cross : $y_or_cross}]
        set y_in_cross [expr {$tia eq "m" ? $y_iin_cross : $y_idum_cross}]
        set x_in [expr {$x + 2.0}]
        set x_mid [expr {$x - 6.0}]
        set x_sw [expr {$x + 7.0}]

        # cascode: source on the middle stripe, drains outside
        place $cascode x${tia}m2_$half $x $y_cascode
        via 1 $x $y_source
        foreach dx {-0.48 0.48} { via 1 [expr {$x + $dx}] 37.0 }
        hwire metal2 [expr {$x - 0.66}] [expr {$x + 0.66}] 37.0 0.3
        via 2 $x 37.0
        rect metal1 [expr {$x - 1.6}] 38.16 [expr {$x + 0.385}] 38.43
        rect metal1 [expr {$x - 1.6}] 25.57 [expr {$x - 0.095}] 25.84
        rect metal1 [expr {$x - 1.6}] 25.57 [expr {$x - 1.4}] 38.43
        via 1 [expr {$x + 0.24}] 38.295
        vwire metal1 $x 22.6 25.25 0.4

        # load: sources on the even stripes
        place $load x${tia}m3_$half $x $y_load
        for {set k 0} {$k < 9} {incr k} {
            via 1 [expr {$x - 2.16 + 0.54 * $k}] [expr {$k % 2 ? 45.0 : 51.0}]
        }
        hwire metal2 [expr {$x - 1.8}] [expr {$x + 1.8}] 45.0 0.3
        hwire metal2 [expr {$x - 2.34}] [expr {$x + 2.95}] 51.0 0.3
        rect metal2 [expr {$x + 1.98}] 50.85 [expr {$x + 2.95}] [expr {$y_vdd + 0.15}]
        via 2 $x 45.0
        rect metal1 [expr {$x - 3.3}] 43.53 [expr {$x + 1.495}] 43.795
        rect metal1 [expr {$x - 3.3}] 52.205 [expr {$x + 2.035}] 52.47
        rect metal1 [expr {$x - 3.3}] 43.53 [expr {$x - 3.1}] 52.47
        via 1 [expr {$x - 1.0}] 43.6625
        via 1 [expr {$x + 1.0}] 43.6625
        via 1 [expr {$x - 2.45}] $y_vdd
        via 1 [expr {$x + 2.45}] $y_vdd

        # output line from the cascode to the capacitors
        set y_link [expr {$y_cap - $c2_side / 2 - 1.0}]
        vwire metal3 $x 36.8 [expr {$y_link + 0.2}] 0.4
        via 2 $x $y_cross

        # input and mid lines
        vwire metal3 $x_in [expr {$y_in_cross - 0.2}] [expr {$y_cap - $cf_side / 2 - 0.1}] 0.4
        via 2 $x_in $y_in_cross
        vwire metal3 $x_mid [expr {$y_res + $r2_pad - 0.2}] [expr {$y_cap - $c2_side / 2 - 0.1}] 0.4

        # resistors: R2 pair, Rf pair, dummies at both ends
        place $r2 x${tia}rd_${half}a [expr {$x - 7.0}] $y_res
        place $r2 x${tia}r2_${half}b [expr {$x - 5.0}] $y_res
        place $r2 x${tia}r2_${half}a [expr {$x - 3.0}] $y_res
        place $rf x${tia}rf_${half}a [expr {$x - 1.0}] $y_res
        place $rf x${tia}rf_${half}b [expr {$x + 1.0}] $y_res
        place $rf x${tia}rd_${half}b [expr {$x + 3.0}] $y_res
        rect metal1 [expr {$x - 7.295}] [expr {$y_res - $r2_pad - 0.3}] [expr {$x - 6.705}] $y_tap_res
        rect metal1 [expr {$x + 2.705}] [expr {$y_res - $rf_pad - 0.3}] [expr {$x + 3.295}] $y_tap_res
        hwire metal1 [expr {$x - 5.0}] [expr {$x - 3.0}] [expr {$y_res - $r2_pad}] 0.3
        hwire metal1 [expr {$x - 1.0}] [expr {$x + 1.0}] [expr {$y_res - $rf_pad}] 0.3
        foreach {dx y line} [list -5.0 [expr {$y_res + $r2_pad}] $x_mid \
                                  -3.0 [expr {$y_res + $r2_pad}] $x \
                                  -1.0 [expr {$y_res + $rf_pad}] $x \
                                  1.0 [expr {$y_res + $rf_pad}] $x_in] {
            # pad centres snapped first, so that the via keeps its full size
            set xr [expr {$x + $dx}]
            set y [grid $y]
            via 1 $xr $y
            if {$line < $xr} {
                hwire metal2 [expr {$line - 0.2}] [expr {$xr + 0.15}] $y 0.3
            } else {
                hwire metal2 [expr {$xr - 0.15}] [expr {$line + 0.2}] $y 0.3
            }
            via 2 $line $y
        }

        # range switch in its own p-well, body on the R2 side
        place $switch x${tia}sw_$half $x_sw $y_res
        set y_mid_wire [expr {$y_res + 3.5}]
        set y_in_wire [expr {$y_res - 3.5}]
        via 2 $x_mid $y_mid_wire
        hwire metal2 [expr {$x_mid - 0.2}] [expr {$x_sw - 0.07}] $y_mid_wire 0.3
        via 1 [expr {$x_sw - 0.22}] $y_mid_wire
        via 1 [expr {$x_sw - 0.79}] $y_mid_wire
        via 2 $x_in $y_in_wire
        hwire metal2 [expr {$x_in - 0.2}] [expr {$x_sw + 0.37}] $y_in_wire 0.3
        via 1 [expr {$x_sw + 0.22}] $y_in_wire
        rect metal1 [expr {$x_sw - 0.18}] [expr {$y_res - 6.42}] [expr {$x_sw + 0.18}] [expr {$y_res - 6.16}]
        # the upper gate pad is only enlarged to the metal1 minimum area
        rect metal1 [expr {$x_sw - 0.145}] [expr {$y_res + 6.16}] [expr {$x_sw + 0.145}] [expr {$y_res + 6.45}]
        via 1 $x_sw $y_rng
        at [expr {$x_sw - 2.575}] [expr {$y_res - 8.57}] [expr {$x_sw + 2.575}] [expr {$y_res + 8.57}]
        sky130::deep_nwell_draw
        at [expr {$x_sw - 2.69}] [expr {$y_res - 7.85}] [expr {$x_sw - 2.52}] [expr {$y_res - 7.15}]
        sky130::mcon_draw
        vwire metal1 [expr {$x_sw - 2.605}] [expr {$y_vdd - 0.15}] [expr {$y_res - 7.15}] 0.3
        via 1 [expr {$x_sw - 2.605}] $y_vdd

        # capacitors: C2 over the mid line, Cf over the input line, top plates on the output
        place $c2 x${tia}c2_$half [expr {$x - 4.5}] $y_cap
        place $cf x${tia}cf_$half [expr {$x + 2.5}] $y_cap
        via 3 $x $y_link
        hwire metal4 [expr {$x - 4.3}] [expr {$x + 1.8}] $y_link 0.6
        vwire metal4 [expr {$x - 4.0}] [expr {$y_link - 0.3}] [expr {$y_cap - $c2_side / 2 + 0.4}] 0.6
        vwire metal4 [expr {$x + 1.5}] [expr {$y_link - 0.3}] [expr {$y_cap - $cf_side / 2 + 0.4}] 0.6
    }
}

# ROW-END DUMMIES
# The dummy cascode has every terminal on vss and the dummy load every terminal on vdd.
foreach side {-1 1} {
    set half [expr {$side < 0 ? 1 : 2}]
    set x $x_row_dummy

    place $cascode xmd2_$half $x $y_cascode
    # staggered, since neighbouring via pads would be too close in metal1
    via 1 $x 27.0
    via 1 [expr {$x - 0.48}] 28.0
    via 1 [expr {$x + 0.48}] 28.0
    rect metal2 [expr {$x - 0.66}] 26.85 [expr {$x + 1.15}] 28.15
    rect metal1 [expr {$x + 0.095}] 38.16 [expr {$x + 1.18}] 38.43
    via 1 [expr {$x + 1.0}] 38.295
    vwire metal2 [expr {$x + 1.0}] 25.05 38.45 0.3
    via 1 [expr {$x + 0.8}] 25.215
    rect metal1 [expr {$x - 0.385}] 25.2 [expr {$x - 0.095}] 25.84
    vwire metal1 $x 22.6 25.25 0.4

    place $load xmd3_$half $x $y_load
    for {set k 0} {$k < 9} {incr k} { via 1 [expr {$x - 2.16 + 0.54 * $k}] 51.0 }
    hwire metal2 [expr {$x - 2.34}] [expr {$x + 2.95}] 51.0 0.3
    rect metal2 [expr {$x + 1.98}] 50.85 [expr {$x + 2.95}] [expr {$y_vdd + 0.15}]
    rect metal1 [expr {$x - 3.3}] 43.53 [expr {$x + 1.495}] 43.795
    rect metal1 [expr {$x - 3.3}] 52.205 [expr {$x + 2.035}] 52.47
    rect metal1 [expr {$x - 3.3}] 43.53 [expr {$x - 3.1}] 52.945
    rect metal1 [expr {$x - 3.3}] 52.715 [expr {$x - 2.6}] 52.945
    via 1 [expr {$x - 2.45}] $y_vdd
    via 1 [expr {$x + 2.45}] $y_vdd
}

# DUMMY PHOTODIODE ON IDUM
# Centred above the replica's capacitors. Its top plate is reached from the bottom-plate bar of the replica's
# right Cf, and its bottom plate is the vpd pin, the photodiode cathode's node.
set side 1
place $cdummy xcdum $cap_offset $y_dummy_cap
set x_bar [expr {$x_replica + 2.5 + $cf_side / 2 + 0.47}]
set y_over [expr {$y_cap + 3.2}]
vwire metal4 $x_bar [expr {$y_cap}] [expr {$y_over + 0.3}] 0.4
hwire metal4 -0.3 [expr {$x_bar + 0.2}] $y_over 0.6
vwire metal4 0 [expr {$y_over - 0.3}] [expr {$y_dummy_cap - 4.25 + 0.4}] 0.6
hwire metal3 -6.6 -4.3 $y_dummy_cap 0.6

# PORTS
set side 1
port_label iin metal3 [expr {-$x_input}] 30.0 1
port_label idum metal3 $x_input 30.0 2
port_label om metal3 [expr {-$x_main}] 42.0 3
port_label or metal3 $x_replica 42.0 4
port_label rng metal2 0 $y_rng 5
port_label vbc metal2 0 38.295 6
port_label vbp metal2 0 43.66 7
port_label vdd metal2 0 $y_vdd 8
port_label vss metal1 0 30.0 9
port_label vpd metal3 -6.2 $y_dummy_cap 10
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
