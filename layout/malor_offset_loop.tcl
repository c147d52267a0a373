set out_dir build/layout
set top malor_offset_loop

# DEVICE COLUMN
# One column of single-finger devices, bottom to top, each centred on x = 0 in its own guard ring. The
# terminals are: left stripe, right stripe, gate, body. Matched groups keep one orientation: the input pair
# as D P N N P D, the mirror as D O O D, the folding sources and their diode as D P N B B B B N P D.
set column {
    nfet xsink    5    1    iin   sd    ctl   vss
    res  xrs      0.35 3    sd    vss   -     vss
    nfet xbypass  3    0.15 sd    vss   rng   vss
    nfet xstand   1    2    idum  vss   vbo   vss
    nfet xextra   3    2    ex    vss   vbo   vss
    nfet xsw      1    0.15 idum  ex    rng   vss
    nfet xtail    1    9.5  tail  vss   vbo   vss
    nfet xtaillo  1    14   taillo vss  vbo   vss
    nfet xswtail  1    0.15 tail  taillo rng  vss
    nfet xbfold   3    9.5  bfold vss   vbo   vss
    nfet xbload   9    9.5  bload vss   vbo   vss
    nfet xdrv_1   2    4    ctl   vss   x     vss
    nfet xdrv_2   2    4    ctl   vss   x     vss
    nfet xdrv_3   2    4    ctl   vss   x     vss
    nfet xdrv_4   2    4    ctl   vss   x     vss
    gap  -        0    0    -     -     -     -
    nfet xmd_1    2    20   m     vss   m     vss
    nfet xmo_1    2    20   x     vss   m     vss
    nfet xmo_2    2    20   x     vss   m     vss
    nfet xmd_2    2    20   m     vss   m     vss
    gap  -        0    0    -     -     -     -
    nfet xpaird1  2.5  5    vss   vss   vss   vss
    nfet xinp_1   2.5  5    fp    tail  outp  vss
    nfet xinn_1   2.5  5    fn    tail  outn  vss
    nfet xinn_2   2.5  5    fn    tail  outn  vss
    nfet xinp_2   2.5  5    fp    tail  outp  vss
    nfet xpaird2  2.5  5    vss   vss   vss   vss
    well -        0    0    -     -     -     -
    pfet xcp      4    1    x     fp    vss   vdd
    pfet xcn      4    1    m     fn    vss   vdd
    gap  -        0    0    -     -     -     -
    pfet xfoldd1  3    20   vdd   vdd   vdd   vdd
    pfet xfp_1    3    20   fp    vdd   bfold vdd
    pfet xfn_1    3    20   fn    vdd   bfold vdd
    pfet xdfold_1 3    20   bfold vdd   bfold vdd
    pfet xdfold_2 3    20   bfold vdd   bfold vdd
    pfet xdfold_3 3    20   bfold vdd   bfold vdd
    pfet xdfold_4 3    20   bfold vdd   bfold vdd
    pfet xfn_2    3    20   fn    vdd   bfold vdd
    pfet xfp_2    3    20   fp    vdd   bfold vdd
    pfet xfoldd2  3    20   vdd   vdd   vdd   vdd
    gap  -        0    0    -     -     -     -
    pfet xdload_1 10   1    bload vdd   bload vdd
    pfet xdload_2 10   1    bload vdd   bload vdd
    pfet xdload_3 10   1    bload vdd   bload vdd
    pfet xdload_4 10   1    bload vdd   bload vdd
    pfet xload_1  10   1    ctl   vdd   bload vdd
    pfet xload_2  10   1    ctl   vdd   bload vdd
    pfet xload_3  10   1    ctl   vdd   bload vdd
    pfet xload_4  10   1    ctl   vdd   bload vdd
    well -        0    0    -     -     -     -
    res  xrz      0.35 10   x     xz    -     vss
}

# SPINES
# Every net runs on one vertical metal3 spine beside the column, and each terminal reaches it on its own
# metal2 stub. The spines of x and m sit between vss and the folding nets, away from bload and bfold,
# which move with the supply.
set spines {outp outn iin idum rng vbo vdd bload bfold vss x m fp fn tail taillo ex ctl xz sd}
set spine_x0 -13.0
set spine_pitch 1.0

# MIM CAPACITORS, flipped so that the bottom-plate bar faces the column
set x_caps 30.0
set caps {
    xcc 29 6 xz    ctl
    xcg 30 1 ctl   vss
    xcf 30 1 bfold vdd
    xcb 30 2 vbo   vss
}

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc spine_of {net} {
    global spines spine_x0 spine_pitch
    set k [lsearch -exact $spines $net]
    if {$k < 0} { error "no spine for $net" }
    return [expr {$spine_x0 - $k * $spine_pitch}]
}

# A stub from a terminal's metal1 to its net's spine: via1 on the terminal, metal2 across, via2 on the
# spine. The spine's extent is kept per net and drawn at the end.
proc stub {net x y} {
    global reach
    set xs [spine_of $net]
    via 1 $x $y
    hwire metal2 $xs $x $y 0.3
    via 2 $xs $y
    if {[info exists reach($net)]} {
        lassign $reach($net) low high
        set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set reach($net) [list $y $y]
    }
}

cellname create $top
load $top

# COLUMN
set y 0.0
set previous 0.0
set well_start {}
set wells {}
set cells {}
foreach {kind id w l left right gate body} $column {
    if {$kind eq "gap"} { set y [expr {$y + 2.0}]; continue }
    if {$kind eq "well"} { set y [expr {$y + 3.0}]; continue }

    # device cell, one per size and kind
    if {$kind eq "res"} {
        set key "res $w $l"
        if {![dict exists $cells $key]} {
            dict set cells $key [device sky130_fd_pr__res_high_po_0p35 [list w $w l $l guard 1 viagb 100]]
        }
        set half [expr {$l / 2.0 + 2.9}]
    } else {
        set key "$kind $w $l"
        if {![dict exists $cells $key]} {
            dict set cells $key [device sky130_fd_pr__${kind}_01v8 [list w $w l $l nf 1 guard 1 viagb 100]]
        }
        set half [expr {$w / 2.0 + 1.1}]
    }
    set y [expr {$y + $half}]
    if {$previous > 0} { set y [expr {$y + 1.7}] }
    place [dict get $cells $key] $id 0 $y

    if {$kind eq "res"} {
        # contacts at both ends, body ring tied at the bottom
        set pad [expr {$l / 2.0 + 1.0}]
        stub $left 0 [expr {$y - $pad}]
        stub $right 0 [expr {$y + $pad}]
        stub $body 0 [expr {$y - $l / 2.0 - 2.645}]
    } else {
        set stripe [expr {$l / 2.0 + 0.145}]
        set quarter [expr {$w / 4.0}]
        set pad [expr {$w / 2.0 + ($kind eq "nfet" ? 0.275 : 0.32)}]
        set ring [expr {$w / 2.0 + ($kind eq "nfet" ? 0.805 : 0.83)}]

        # stripes: left one above the middle, right one below, so their stubs never meet
        stub $left [expr {-$stripe}] [expr {$y + $quarter}]
        stub $right $stripe [expr {$y - $quarter}]

        # gate raised above the guard ring on a metal1 strap
        set top_pad [expr {$y + $pad}]
        set y_gate [expr {$y + $w / 2.0 + 1.4}]
        rect metal1 -0.145 [expr {$top_pad - 0.1}] 0.145 [expr {$y_gate + 0.18}]
        stub $gate 0 $y_gate

        # A short gate's lower contact pad stays unconnected and is widened to the metal1 minimum area.
        if {$l < 0.26} {
            rect metal1 -0.3 [expr {$y - $w / 2.0 - 0.36}] 0.3 [expr {$y - $w / 2.0 - 0.19}]
        }

        # body ring, contacted along its bottom side
        stub $body 0 [expr {$y - $ring}]
    }

    if {$kind eq "pfet"} {
        if {$well_start eq ""} { set well_start [expr {$y - $half}] }
        set well_end [expr {$y + $half}]
    } elseif {$well_start ne ""} {
        lappend wells $well_start $well_end
        set well_start {}
    }
    set y [expr {$y + $half}]
    set previous $y
}
if {$well_start ne ""} { lappend wells $well_start $well_end }
set y_top $y

# one n-well under each PMOS group, so neighbouring rings never leave a narrow well gap
foreach {low high} $wells {
    rect nwell -11.2 [expr {$low - 0.2}] 11.2 [expr {$high + 0.2}]
}

# CAPACITORS
set y_cap 0.0
foreach {id side units top_net bottom_net} $caps {
    set cell [device sky130_fd_pr__cap_mim_m3_1 [list w $side l $side nx 1 ny $units]]
    set pitch [expr {$side + 1.6}]
    set height [expr {$units * $pitch}]
    set y_mid [expr {$y_cap + $height / 2.0}]
    place $cell $id $x_caps $y_mid h

    # bottom plate: the generator's metal4 bar, now on the column side
    set x_bar [expr {$x_caps - $side / 2.0 - 0.67}]
    set y_bottom [expr {$y_mid - 1.0}]
    hwire metal4 [spine_of $bottom_net] $x_bar $y_bottom 0.6
    via 3 [spine_of $bottom_net] $y_bottom
    lappend cap_taps $bottom_net $y_bottom

    # top plate: up from its upper edge, then across to the spine
    set y_edge [expr {$y_mid + $height / 2.0 - 0.8}]
    set y_link [expr {$y_edge + 1.6}]
    set x_plate [expr {$units > 1 ? $x_caps + 0.73 : $x_caps}]
    vwire metal4 $x_plate [expr {$y_edge - 0.4}] [expr {$y_link + 0.3}] 0.6
    hwire metal4 [spine_of $top_net] [expr {$x_plate + 0.3}] $y_link 0.6
    via 3 [spine_of $top_net] $y_link
    lappend cap_taps $top_net $y_link
    set y_cap [expr {$y_link + 2.0}]
}
foreach {net ytap} $cap_taps {
    lassign $reach($net) low high
    set reach($net) [list [expr {min($low, $ytap)}] [expr {max($high, $ytap)}]]
}

# SPINES
foreach net $spines {
    lassign $reach($net) low high
    vwire metal3 [spine_of $net] [expr {$low - 0.3}] [expr {$high + 0.3}] 0.4
}

# PORTS
set index 1
foreach net {outp outn iin idum rng vbo vdd vss ctl} {
    lassign $reach($net) low high
    port_label $net metal3 [spine_of $net] [expr {($low + $high) / 2.0}] $index
    incr index
}

# WRITE
select top cell
puts "size [box width] x [box height] (internal units of 5 nm)"
cellname delete (UNNAMED)
cd $out_dir
writeall force
gds write $top.gds
quit -noprompt
