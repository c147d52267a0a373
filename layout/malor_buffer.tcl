# SIZES
set ls_length 34.2        ;# level-shift resistor halves, res_high_po w=5.73, PCell length
set mim_side 28.5         ;# cap_mim_m3_1 unit, six units a capacitor

set out_dir build/layout
set top malor_buffer

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

# met2 track at y joined to met3 at x
proc drop {x y} { via 2 $x $y }

# met3 line from (x, y1) to (x, y2) with a via2 at each end
proc riser {x y1 y2} {
    vwire metal3 $x $y1 $y2 0.4
    via 2 $x $y1
    via 2 $x $y2
}

# MOS GEOMETRY
# Stripe k of a device centred at xc: k = 0 .. nf, sources on the even stripes. Gate k lies between stripes
# k and k + 1. The gate pads sit in a row above and below the stripes, alternating for most lengths.
proc sx {xc nf l k} { return [expr {$xc + ($k - $nf / 2.0) * ($l + 0.29)}] }
proc gx {xc nf l k} { return [expr {$xc + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}] }
proc pad_y {w l side} { return [expr {$side * ($w / 2.0 + ($l >= 1 ? 0.16 : 0.205) + 0.115)}] }

# via1 on the listed stripes and a met2 bus across them
proc strap {xc yc nf l stripes y} {
    set xs {}
    foreach k $stripes {
        set x [sx $xc $nf $l $k]
        via 1 $x $y
        lappend xs $x
    }
    hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] $y 0.3
}

# metal1 bars joining the gate pads above and below the stripes
proc gate_bars {xc yc nf w l} {
    foreach side {-1 1} {
        set y [expr {$yc + [pad_y $w $l $side]}]
        hwire metal1 [sx $xc $nf $l 0] [sx $xc $nf $l $nf] $y 0.23
    }
}

# gate bar to a met2 stub at gate k, on one side
proc gate_via {xc yc nf w l k side} {
    set y [expr {$yc + [pad_y $w $l $side]}]
    via 1 [gx $xc $nf $l $k] $y
    return $y
}

# guard ring's left metal1 strip to met2 at height y
proc ring_via {xc hw type y} {
    set x [expr {$xc - $hw + ($type eq "p" ? 0.265 : 0.21)}]
    via 1 $x $y
    return $x
}

# DEVICE CELLS
set fol [device sky130_fd_pr__pfet_01v8 {w 15 l 0.2 nf 10 guard 1 viagl 100}]
set cs [device sky130_fd_pr__pfet_01v8 {w 15 l 0.6 nf 40 guard 1 viagl 100}]
set csd [device sky130_fd_pr__pfet_01v8 {w 10 l 0.6 nf 2 guard 1 viagl 100}]
set csm [device sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 1 viagl 100}]
set ptr [device sky130_fd_pr__pfet_01v8 {w 3 l 0.15 nf 1 guard 1 viagl 100}]
set sink [device sky130_fd_pr__nfet_01v8 {w 22.5 l 3 nf 16 guard 1 viagl 100}]
set nd [device sky130_fd_pr__nfet_01v8 {w 24 l 3 nf 6 guard 1 viagl 100}]
set std [device sky130_fd_pr__nfet_01v8 {w 4 l 2 nf 8 guard 1 viagl 100}]
set tail [device sky130_fd_pr__nfet_01v8 {w 1.6 l 2 nf 1 guard 1 viagl 100}]
set pair [device sky130_fd_pr__nfet_01v8 {w 2 l 8 nf 1 guard 1 viagl 100}]
set loads [device sky130_fd_pr__pfet_01v8 {w 2 l 4 nf 8 guard 1 viagl 100}]
set ps [device sky130_fd_pr__pfet_01v8 {w 10 l 0.5 nf 16 guard 1 viagl 100}]
set lsr [device sky130_fd_pr__res_high_po_5p73 [list w 5.73 l $ls_length guard 0]]
set mim [device sky130_fd_pr__cap_mim_m3_1 [list w $mim_side l $mim_side]]
foreach length {40 81 24 47 45.6} {
    set r35($length) [device sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $length guard 0]]
}

cellname create $top
load $top

# ROW 1: LEVEL-SHIFT SINKS AND THEIR DIODE
# The two sinks share two stacked devices, each with the drains of main (A) and replica (B) in the order
# ABBAABBA. Fingers of 22.5 um keep every diffusion within 15 um of the guard ring's tap.
set x_sink 28.0
set sink_rows {12.3 5.0 20.5 16.5 xsk1 37.4 30.0 45.0 41.0 xsk2}
foreach {y y_source y_a y_b id} $sink_rows {
    place $sink $id $x_sink $y
    gate_bars $x_sink $y 16 22.5 3
    strap $x_sink $y 16 3 {0 2 4 6 8 10 12 14 16} $y_source
    strap $x_sink $y 16 3 {1 7 9 15} $y_a
    strap $x_sink $y 16 3 {3 5 11 13} $y_b
    ring_via $x_sink 27.1 n $y_source
}
hwire metal2 1.0 96.2 5.0 0.3
hwire metal2 1.0 31.7 30.0 0.3

# gates of the two devices joined across their guard rings
foreach k {1 7 14} {
    vwire metal1 [gx $x_sink 16 3 $k] [expr {12.3 + [pad_y 22.5 3 1]}] [expr {37.4 + [pad_y 22.5 3 -1]}] 0.5
}
set y_vsk [expr {37.4 + [pad_y 22.5 3 1]}]
gate_via $x_sink 37.4 16 22.5 3 15 1

set x_nd 70.0
set y_nd [expr {$y_vsk - [pad_y 24 3 1]}]
place $nd xnd $x_nd $y_nd
gate_bars $x_nd $y_nd 6 24 3
strap $x_nd $y_nd 6 3 {0 2 4 6} 27.5
strap $x_nd $y_nd 6 3 {1 3 5} 43.5
ring_via $x_nd 10.65 n 27.5
hwire metal2 56.3 83.7 27.5 0.3
gate_via $x_nd $y_nd 6 24 3 2 1
hwire metal2 [expr {[gx $x_sink 16 3 15] - 0.13}] [expr {[gx $x_nd 6 3 2] + 0.13}] $y_vsk 0.3
vwire metal2 [gx $x_nd 6 3 2] 43.35 $y_vsk 0.3
riser 56.5 5.0 27.5

# ROW 2: FOLLOWERS, CURRENT SOURCES AND THEIR MIRROR
# Each follower is two cells, each in its own n-well tied to its source, placed ABBA.
set y_row2 66.0
set followers {4.0 A 12.0 B 20.0 B 28.0 A}
foreach {x kind} $followers {
    place $fol xf[string tolower $kind][expr {$x < 16 ? 1 : 2}] $x $y_row2
    gate_bars $x $y_row2 10 15 0.2
    strap $x $y_row2 10 0.2 {0 2 4 6 8 10} 70.0
    strap $x $y_row2 10 0.2 {1 3 5 7 9} 62.0
    set ring [ring_via $x 3.285 p 70.0]
    hwire metal2 $ring [expr {$x - 2.3}] 70.0 0.3

    # both gate rows to one met3 line, down to the gate track
    set xg [gx $x 10 0.2 4]
    foreach side {-1 1} {
        set y [gate_via $x $y_row2 10 15 0.2 4 $side]
        via 2 $xg $y
    }
    set y_track [expr {$kind eq "A" ? 50.5 : 52.0}]
    riser $xg $y_track [expr {$y_row2 + [pad_y 15 0.2 1]}]

    # source up to the output track
    riser [expr {$x + 1.0}] 70.0 [expr {$kind eq "A" ? 77.0 : 78.5}]
}
hwire metal2 0.98 31.7 62.0 0.4
riser 31.5 5.0 62.0
via 2 31.5 30.0

set x_cs 52.5
place $cs xcs $x_cs $y_row2
gate_bars $x_cs $y_row2 40 15 0.6
set evens {}
for {set k 0} {$k <= 40} {incr k 2} { lappend evens $k }
strap $x_cs $y_row2 40 0.6 $evens 69.0
strap $x_cs $y_row2 40 0.6 {1 7 9 15 17 23 25 31 33 39} 64.0
strap $x_cs $y_row2 40 0.6 {3 5 11 13 19 21 27 29 35 37} 61.0
ring_via $x_cs 18.635 p 69.0
set xg [gx $x_cs 40 0.6 19]
foreach side {-1 1} {
    set y [gate_via $x_cs $y_row2 40 15 0.6 19 $side]
    via 2 $xg $y
}
riser $xg 53.5 [expr {$y_row2 + [pad_y 15 0.6 1]}]
riser 45.0 64.0 77.0
riser 46.0 61.0 78.5

# source mirror diode (xcsd) and the copy that feeds the tail diode (xstp)
foreach {x id} {75.5 xcsd 80.5 xstp} {
    place $csd $id $x $y_row2
    gate_bars $x $y_row2 2 10 0.6
    strap $x $y_row2 2 0.6 {0 2} 69.0
    ring_via $x 1.725 p 69.0
    set xg [gx $x 2 0.6 0]
    foreach side {-1 1} {
        set y [gate_via $x $y_row2 2 10 0.6 0 $side]
        via 2 $xg $y
    }
    riser $xg 53.5 [expr {$y_row2 + [pad_y 10 0.6 1]}]
}
hwire metal2 34.0 96.65 69.0 0.3
via 1 75.5 65.0
hwire metal2 [gx 75.5 2 0.6 0] 75.63 65.0 0.3
via 2 [gx 75.5 2 0.6 0] 65.0
via 1 80.5 64.0
hwire metal2 80.37 81.95 64.0 0.3
riser 81.8 64.0 151.0

# vbs copy (xcsm)
set x_csm 86.0
set y_csm 55.0
place $csm xcsm $x_csm $y_csm
gate_bars $x_csm $y_csm 1 4 1
via 1 [sx $x_csm 1 1 1] 53.5
hwire metal2 [gx $x_cs 40 0.6 19] [expr {[sx $x_csm 1 1 1] + 0.13}] 53.5 0.3
via 1 [sx $x_csm 1 1 0] 56.5
ring_via $x_csm 1.425 n 56.5
hwire metal2 83.4 [expr {[sx $x_csm 1 1 0] + 0.13}] 56.5 0.3
riser 83.5 27.5 56.5
set y_vbs [gate_via $x_csm $y_csm 1 4 1 0 1]

# gate tracks to the followers and the level-shift capacitors
hwire metal2 [gx 4.0 10 0.2 4] 99.0 50.5 0.3
hwire metal2 [gx 12.0 10 0.2 4] 131.2 52.0 0.3

# output tracks to the sense resistors
hwire metal2 0.5 90.4 77.0 0.3
hwire metal2 0.5 88.15 78.5 0.3
riser 90.25 4.0 77.0
riser 88.0 4.0 78.5

# ROW 3: LEVEL-SHIFT RESISTORS
# Each resistor is two halves in series, placed D A B B A D with a dummy at each end.
set y_ls 100.0
set y_ls_top 117.6
set y_ls_bottom 81.6
set ls_cells {4.0 xrld1 11.5 xrln1 19.0 xrlp1 26.5 xrlp2 34.0 xrln2 41.5 xrld2}
foreach {x id} $ls_cells {
    place $lsr $id $x $y_ls
}

# dummies shorted and tied to vss
foreach x {4.0 41.5} {
    vwire metal1 $x 81.9 118.1 0.5
    via 1 $x 118.6
}
hwire metal2 1.0 41.63 118.6 0.3
via 1 1.7 81.9
riser 1.7 62.0 81.9
riser 2.5 118.6 134.4

# halves joined at the bottom
rect metal1 19.0 81.5 26.5 82.3
via 1 11.5 $y_ls_bottom
via 1 34.0 $y_ls_bottom
hwire metal2 11.37 34.13 $y_ls_bottom 0.3

# tops: om and or up to their tracks, gn and gp down to the sinks
foreach {x y_end} {10.0 121.0 17.5 122.5} {
    via 1 $x $y_ls_top
    riser $x $y_ls_top $y_end
}
via 1 34.0 $y_ls_top
riser 34.0 20.5 $y_ls_top
via 2 34.0 45.0
via 2 34.0 50.5
via 1 26.5 $y_ls_top
riser 26.5 16.5 $y_ls_top
via 2 26.5 41.0
via 2 26.5 52.0
hwire metal2 0.5 97.5 121.0 0.3
hwire metal2 0.5 196.0 122.5 0.3

# ROW 4: SERVO TAIL AND PAIR
set y_row4 136.0

# tail diode xstd, drains on the odd stripes and tied to its gate
set x_std 11.0
place $std xstd $x_std $y_row4
gate_bars $x_std $y_row4 8 4 2
strap $x_std $y_row4 8 2 {0 2 4 6 8} 134.4
strap $x_std $y_row4 8 2 {1 3 5 7} 137.4
ring_via $x_std 9.94 n 134.4
set xg [gx $x_std 8 2 3]
set y [gate_via $x_std $y_row4 8 4 2 3 1]
via 2 $xg $y
riser $xg 137.4 151.0

# tail xst
set x_st 25.0
place $tail xst $x_st $y_row4
gate_bars $x_st $y_row4 1 1.6 2
ring_via $x_st 1.925 n 134.4
set xs [sx $x_st 1 2 0]
via 1 $xs 135.5
vwire metal2 $xs 134.4 135.5 0.3
set xd [sx $x_st 1 2 1]
via 1 $xd 136.4
riser $xd 136.4 143.0
set y [gate_via $x_st $y_row4 1 1.6 2 0 1]
via 2 $x_st $y
riser $x_st $y 151.0

# servo pair, ABBA, each cell one finger of L = 8 um
foreach {x kind} {34.0 A 45.0 B 56.0 B 67.0 A} {
    place $pair xs[string tolower $kind][expr {$x < 50 ? 1 : 2}] $x $y_row4
    gate_bars $x $y_row4 1 2 8
    ring_via $x 4.925 n 134.4
    set xs [sx $x 1 8 0]
    set xd [sx $x 1 8 1]
    via 1 $xs 135.4
    via 1 $xd 136.6
    set y [gate_via $x $y_row4 1 2 8 0 1]
    via 2 $x $y
    riser $xs 135.4 143.0
    if {$kind eq "A"} {
        riser $xd 136.6 145.0
        riser $x $y 147.0
    } else {
        riser $xd 136.6 146.0
        riser $x $y 148.0
    }
}
hwire metal2 1.0 82.65 134.4 0.3

# target diode (xptr) in its own n-well, body and source on rx
set x_ptr 84.0
place $ptr xptr $x_ptr $y_row4
gate_bars $x_ptr $y_row4 1 3 0.15
via 1 [sx $x_ptr 1 0.15 0] 136.6
via 1 $x_ptr [expr {$y_row4 + [pad_y 3 0.15 1]}]
rect metal2 83.65 136.45 84.13 137.95
hwire metal2 82.5 83.9 137.0 0.3
vwire metal2 82.5 134.25 137.15 0.3
via 1 [sx $x_ptr 1 0.15 1] 135.0
ring_via $x_ptr 1.055 p 135.0
hwire metal2 83.0 93.65 135.0 0.3

# ROW 5: SERVO LOADS AND SINK DRIVER
set y_row5 162.0

# mirror loads, drains da, db, db, da, gates on da
set x_loads 20.0
place $loads xl $x_loads $y_row5
gate_bars $x_loads $y_row5 8 2 4
strap $x_loads $y_row5 8 4 {0 2 4 6 8} 161.3
strap $x_loads $y_row5 8 4 {1 7} 161.95
strap $x_loads $y_row5 8 4 {3 5} 162.6
set ring [ring_via $x_loads 17.995 p 161.3]
hwire metal2 [expr {$ring - 0.15}] [sx $x_loads 8 4 0] 161.3 0.3
set xg [gx $x_loads 8 4 0]
set y [gate_via $x_loads $y_row5 8 2 4 0 1]
via 2 $xg $y
riser $xg 145.0 $y
riser [sx $x_loads 8 4 1] 145.0 161.95
riser [sx $x_loads 8 4 3] 146.0 162.6
riser [sx $x_loads 8 4 8] 152.0 161.3

# sink driver xps, drains on vsk
set x_ps 50.0
place $ps xps $x_ps $y_row5
gate_bars $x_ps $y_row5 16 10 0.5
set evens {}
for {set k 0} {$k <= 16} {incr k 2} { lappend evens $k }
strap $x_ps $y_row5 16 0.5 $evens 158.0
strap $x_ps $y_row5 16 0.5 {1 3 5 7 9 11 13 15} 166.0
set ring [ring_via $x_ps 7.155 p 158.0]
hwire metal2 [expr {$ring - 0.15}] [sx $x_ps 16 0.5 0] 158.0 0.3
set xg [gx $x_ps 16 0.5 9]
set y [gate_via $x_ps $y_row5 16 10 0.5 9 -1]
via 2 $xg $y
riser $xg 146.0 $y
riser [sx $x_ps 16 0.5 0] 152.0 158.0
riser [sx $x_ps 16 0.5 15] 150.0 166.0

# SERVO TRACKS
hwire metal2 25.9 63.1 143.0 0.3      ;# tail
hwire metal2 4.7 71.3 145.0 0.3       ;# da
hwire metal2 15.5 97.7 146.0 0.3      ;# db
hwire metal2 33.8 95.45 147.0 0.3     ;# ref
hwire metal2 44.8 92.95 148.0 0.3     ;# cm
hwire metal2 55.3 62.2 150.0 0.3      ;# vsk
hwire metal2 9.65 82.0 151.0 0.3      ;# vt
riser 62.0 $y_vsk 150.0

# vdd between the rows, to the servo capacitor and up to row 5
riser 86.5 69.0 139.0
hwire metal2 86.3 88.2 139.0 0.3
riser 88.0 139.0 152.0
hwire metal2 36.9 131.2 152.0 0.3

# SENSE AND TARGET RESISTORS
# Columns of res_high_po w=0.35 beside the capacitors
place $r35(40) xrcp 89.0 25.0
place $r35(40) xrcn 91.5 25.0
place $r35(81) xrcg 94.0 47.0
place $r35(47) xrtb 94.0 118.0
place $r35(24) xrta 96.5 76.0
place $r35(45.6) xrtc 96.5 118.5

# xrcp and xrcn: outputs at the bottom, cm at the top
via 1 89.0 4.0
hwire metal2 88.0 89.13 4.0 0.3
via 1 91.5 4.0
hwire metal2 90.25 91.63 4.0 0.3
rect metal1 89.0 45.9 91.5 46.2
via 1 91.5 46.0
hwire metal2 91.37 92.95 46.0 0.3
riser 92.75 46.0 148.0

# xrcg: vss at the bottom, cm at the top
via 1 94.0 5.3
via 1 94.0 88.5
hwire metal2 92.6 94.13 88.5 0.3
via 2 92.75 88.5

# target: xrta from vdd, xrtb to rx, xrtc to vss, all meeting at ref
via 1 96.5 63.0
vwire metal2 96.5 62.85 69.15 0.3
vwire metal1 96.5 89.0 94.7 0.25
rect metal1 94.0 93.9 96.5 94.3
via 1 95.25 94.1
riser 95.25 94.1 147.0
via 1 94.0 142.5
hwire metal2 93.5 94.13 142.5 0.3
vwire metal2 93.5 134.85 142.65 0.3
via 1 96.5 142.3
hwire metal2 96.0 96.63 142.3 0.3
riser 96.0 5.0 142.3

# CAPACITORS
# Rows of three units: xcbn, xcbp, xcbp, xcbn for the level shift, then two rows of xcc. Each row's bottom
# plates are one sheet of metal3 and its top plates meet in a metal4 comb above the row.
set mim_pitch 31.56
set x_mim {116.0 147.56 179.12}
set rows {16.0 xcbn 49.0 xcbp 82.0 xcbp 115.0 xcbn 148.0 xcc 181.0 xcc}
set count(xcbn) 0
set count(xcbp) 0
set count(xcc) 0
foreach {y name} $rows {
    foreach x $x_mim {
        place $mim ${name}[incr count($name)] $x $y
        rect metal4 [expr {$x - 1.73}] [expr {$y + 13.9}] [expr {$x + 0.27}] [expr {$y + 15.6}]
    }
    set left [expr {$name eq "xcbp" ? 101.0 : 97.2}]
    set right [expr {$name eq "xcbp" ? 196.3 : 192.0}]
    rect metal4 $left [expr {$y + 15.0}] $right [expr {$y + 15.6}]
    set left [expr {$name eq "xcbn" ? 98.5 : 100.82}]
    rect metal3 $left [expr {$y - 14.45}] 194.3 [expr {$y + 14.45}]
}

# gn: bottom plates of rows 1 and 4, om: their combs
vwire metal3 99.0 1.55 129.45 1.0
vwire metal4 97.5 31.0 130.6 0.6
via 2 99.0 50.5
via 2 97.5 121.0
via 3 97.5 121.0
rect metal3 97.2 120.7 97.8 121.3

# gp: bottom plates of rows 2 and 3, or: their combs
rect metal3 190.0 63.0 194.3 68.0
vwire metal4 196.0 64.0 122.8 0.6
via 2 131.05 52.0
via 2 196.0 122.5
via 3 196.0 122.5
rect metal3 195.7 122.2 196.3 122.8

# xcc: db on the combs, vdd on the bottom plates of the lower row and vss on those of the upper row
vwire metal4 97.5 145.8 196.6 0.6
via 2 97.5 146.0
via 3 97.5 146.0
rect metal3 97.2 145.7 97.8 146.3
via 2 131.05 152.0
riser 1.2 134.4 191.0
hwire metal2 1.0 131.2 191.0 0.3
via 2 131.05 191.0

# PORTS
port_label om metal2 1.0 121.0 1
port_label or metal2 1.0 122.5 2
port_label outp metal2 14.0 78.5 3
port_label outn metal2 6.0 77.0 4
port_label vbs metal2 $x_csm $y_vbs 5
port_label vdd metal2 40.0 69.0 6
port_label vss metal2 10.0 5.0 7

# WRITE
select top cell
puts "size [box width] x [box height] (internal units of 5 nm)"
cellname delete (UNNAMED)
cd $out_dir
writeall force
gds write $top.gds
quit -noprompt
