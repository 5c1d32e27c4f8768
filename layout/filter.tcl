# filter: the core and the outputs as one block, each device placed and each net drawn for it

source [file join [file dirname [info script]] draw.tcl]

# The parking switch is not sized by the sizing code, so its size comes from the schematic
proc netlist_size {path name} {
    set handle [open $path]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase "^X$name\\s.*\\sL=(\\S+)\\s+W=(\\S+)\\s+nf=(\\d+)" $line -> l w nf]} {
            return [list w $w l $l nf $nf]
        }
    }
    error "$path holds no device $name"
}

proc column {geometry index} {return [lindex [dict get $geometry columns] $index]}

proc columns_x {geometry parity} {
    set xs {}
    set index 0
    foreach column [dict get $geometry columns] {
        if {$index % 2 == $parity} {lappend xs [lindex $column 0]}
        incr index
    }
    return $xs
}

# Rings of equal height share a side. Unequal ones can't, because their contact cuts would
# not line up, so they stand a tap spacing apart.
proc next_origin {right previous height left} {
    if {$right == 0} {return $left}
    if {abs($previous - $height) < 0.001} {return [expr {$right - 0.17 + $left}]}
    return [expr {$right + 0.3 + $left}]
}

# Half width and height of a device's tap ring, and its bottom below the origin
proc ring_of {geometry x y} {
    lassign [dict get $geometry ring] x1 y1 x2 y2
    return [list [expr {$x - $x1}] [expr {$y - $y1}] [expr {$x2 - $x}] [expr {$y2 - $y}]]
}

draw::run {
    draw::begin filter
    set sizes [draw::read_sizes build/sizing/core_sizes.json]

    # neighbouring rings share one side of taps
    set tap 0.17

    # unit row

    # One row of rings, mirror-symmetric about its middle, so that M1, M2 and both copies
    # share one centroid. The M1 and LP units sit together in the middle, the M2 and BP units
    # in two clusters either side, and each cluster and each row end has a dummy.
    set unit_a [draw::kit $sizes M1 viagb 100 topc 1 botc 0]
    set unit_b [draw::kit $sizes M2 viagb 100 topc 0 botc 1]
    set row {
        DUMMY_BL b  MBP_1 b  MBP_2 b  MBP_3 b  M2_1 b  MBP_4 b  MBP_5 b
        DUMMY_AL a  M1_1 a  MLP_1 a  M1_2 a  MLP_2 a  M1_3 a  MLP_3 a  M1_4 a  DUMMY_AR a
        MBP_6 b  MBP_7 b  M2_2 b  MBP_8 b  MBP_9 b  MBP_10 b  DUMMY_BR b
    }

    # Each unit is placed once at the origin to learn its ring, then moved into the row
    set right 0
    set previous 0
    set units [dict create]
    foreach {name type} $row {
        set args [expr {$type eq "a" ? $unit_a : $unit_b}]
        set probe [draw::device ${name}_probe {*}[lrange $args 0 0] 0 0 {*}[lrange $args 1 end]]
        select cell ${name}_probe
        delete
        lassign [ring_of $probe 0 0] left below rightside above
        set x [next_origin $right $previous [expr {$below + $above}] $left]
        set previous [expr {$below + $above}]
        set geometry [draw::device $name {*}[lrange $args 0 0] $x $below {*}[lrange $args 1 end]]
        dict set units $name [dict create type $type geometry $geometry x $x]
        set right [expr {[lindex [dict get $geometry ring] 2]}]
    }
    set row_right $right
    set row_middle [expr {$row_right / 2.0}]

    # levels of the unit row, its tracks and the cascode row above it
    set rail_low -1.2
    set rail_high 0.23
    set vg2_y 0.56
    set in_low 0.8
    set in_high 1.9
    set na_y 2.6
    set track_d1 3.9
    set track_d2 4.55
    set track_dlp 5.25
    set track_dbp 6.15
    set cascode_base 7.0
    set source_strap 8.45

    # VSS rail under the whole row, which every ring's bottom side joins
    draw::rect m1 -1.0 $rail_low $row_right $rail_high
    draw::rect m2 -1.0 $rail_low $row_right -0.2
    draw::via_row 1 2 -0.6 [expr {$row_right - 0.4}] -0.7 1.0

    # each unit's drain net, the metal of its jumper and the jumper's width
    set drain_routes [dict create M1 {D1 2 0.26} MLP {DLP 3 0.3} M2 {D2 2 0.26} MBP {DBP 3 0.3}]
    set tracks [dict create D1 $track_d1 DLP $track_dlp D2 $track_d2 DBP $track_dbp]
    set drains [dict create D1 {} DLP {} D2 {} DBP {}]
    set gates_na {}
    set gates_vg2 {}
    set sources_in {}
    dict for {name entry} $units {
        set geometry [dict get $entry geometry]
        lassign [column $geometry 0] source_x source_low source_high
        lassign [column $geometry 1] drain_x drain_low drain_high
        lassign [lindex [dict get $geometry gates] 0] gate_x gate_y
        set dummy [string match DUMMY* $name]

        # dummies: every terminal on the rail
        if {$dummy} {
            set top [expr {[dict get $entry type] eq "a" ? $gate_y + 0.115 : $drain_low + 0.3}]
            draw::rect m1 [expr {$source_x - 0.115}] 0.1 [expr {$drain_x + 0.115}] $top
            continue
        }

        if {[dict get $entry type] eq "a"} {
            # sources straight down to the rail
            draw::rect m1 [expr {$source_x - 0.115}] 0.1 [expr {$source_x + 0.115}] [expr {$source_low + 0.1}]
            lappend gates_na $gate_x
        } else {
            # sources on IN through a stack to the plate above
            set source_y [expr {$source_low + 0.35}]
            draw::via 1 4 $source_x $source_y
            lappend sources_in $source_x
            lappend gates_vg2 $gate_x
        }

        # drains rise from the top of their fingers to their track
        lassign [dict get $drain_routes [lindex [split $name _] 0]] net level width
        set via_y [expr {$drain_high - 0.25}]
        draw::via 1 $level $drain_x $via_y
        draw::vstrap m$level $drain_x $via_y [dict get $tracks $net] $width
        dict lappend drains $net $drain_x
    }

    # Node A's gate strap over the middle cluster. It reaches left to the stack that takes A up.
    set na_x [expr {[tcl::mathfunc::min {*}$gates_na] - 0.415}]
    set gate_y [lindex [lindex [dict get [dict get [dict get $units M1_1] geometry] gates] 0] 1]
    draw::rect m1 [expr {$na_x - 0.16}] [expr {$gate_y - 0.115}] \
                  [expr {[tcl::mathfunc::max {*}$gates_na] + 0.145}] [expr {$gate_y + 0.115}]
    draw::rect m1 [expr {$na_x - 0.16}] [expr {$gate_y - 0.115}] [expr {$na_x + 0.16}] [expr {$na_y + 0.16}]
    draw::via 1 4 $na_x $na_y

    # VG2: a met1 strap along each cluster's gates, joined under the middle on met2
    set vg2_gate_y [lindex [lindex [dict get [dict get [dict get $units M2_1] geometry] gates] 0] 1]
    set vg2_gates [lsort -real $gates_vg2]
    foreach cluster [list [lrange $vg2_gates 0 5] [lrange $vg2_gates 6 end]] {
        set x1 [lindex $cluster 0]
        set x2 [lindex $cluster end]
        draw::rect m1 [expr {$x1 - 0.145}] [expr {$vg2_gate_y - 0.115}] [expr {$x2 + 0.145}] [expr {$vg2_gate_y + 0.115}]
        draw::via 1 2 $x1 $vg2_y
        draw::via 1 2 $x2 $vg2_y
    }
    draw::hstrap m2 -2.2 [expr {[lindex $vg2_gates end] + 0.16}] $vg2_y 0.32

    # IN: each cluster's sources on a met2 strap, and one met4 plate over the whole row
    set in_sources [lsort -real $sources_in]
    set source_y [expr {[lindex [column [dict get [dict get $units M2_1] geometry] 0] 1] + 0.35}]
    foreach cluster [list [lrange $in_sources 0 5] [lrange $in_sources 6 end]] {
        draw::hstrap m2 [expr {[lindex $cluster 0] - 0.185}] [expr {[lindex $cluster end] + 0.185}] $source_y 0.37
    }
    draw::rect m4 -1.0 $in_low $row_right $in_high

    # drain tracks above the row
    set d1 [lsort -real [dict get $drains D1]]
    set d2 [lsort -real [dict get $drains D2]]
    set dlp [lsort -real [dict get $drains DLP]]
    set dbp [lsort -real [dict get $drains DBP]]

    # cascode row

    # M2C, M1C and MLPC stand over the middle cluster, MBPC over the right-hand BP cluster.
    # The parking switch and A's capacitors stand to the left, clear of B's and A's arrays to come.
    set cascodes {M2C M2C M1C M1C MLPC MLPC MBPC MBPC}
    set probes [dict create]
    foreach {name device} $cascodes {
        set probe [draw::device ${name}_probe {*}[lrange [draw::kit $sizes $device viagb 100] 0 0] 0 0 \
                       {*}[lrange [draw::kit $sizes $device viagb 100] 1 end]]
        dict set probes $name [ring_of $probe 0 0]
        select cell ${name}_probe
        delete
    }
    set edge 0
    set previous 0
    set origins [dict create]
    foreach {name device} $cascodes {
        lassign [dict get $probes $name] left below rightside above
        set x [next_origin $edge $previous [expr {$below + $above}] $left]
        dict set origins $name $x
        set previous [expr {$below + $above}]
        set edge [expr {$x + $rightside}]
    }

    # M1C's middle over the middle cluster's, the others beside it
    set shift [expr {$row_middle - ([dict get $origins M2C] - [lindex [dict get $probes M2C] 0] \
                     + [dict get $origins MLPC] + [lindex [dict get $probes MLPC] 2]) / 2.0}]
    set placed [dict create]
    foreach {name device} $cascodes {
        lassign [dict get $probes $name] left below rightside
        set args [draw::kit $sizes $device viagb 100]
        dict set placed $name [draw::device $name {*}[lrange $args 0 0] [expr {[dict get $origins $name] + $shift}] \
                                   [expr {$cascode_base + $below}] {*}[lrange $args 1 end]]
    }
    set m2c [dict get $placed M2C]
    set m1c [dict get $placed M1C]
    set mlpc [dict get $placed MLPC]
    set mbpc [dict get $placed MBPC]

    # A's capacitors and the parking switch, leftwards from M2C
    set edge [lindex [dict get $m2c ring] 0]
    set previous [expr {[lindex [dict get $m2c ring] 3] - [lindex [dict get $m2c ring] 1]}]
    set lefts [dict create]
    foreach {name device args} {
        MPARK MPARK {viagb 100 topc 1 botc 0}
        CA_2 CA {viagl 100 viagr 100}
        CA_1 CA {viagl 100 viagr 100}
    } {
        if {$device eq "MPARK"} {
            set spec [list nfet_01v8 {*}[netlist_size build/netlist/core.spice MPARK] {*}$args]
        } else {
            set spec [draw::kit $sizes $device {*}$args]
        }
        set probe [draw::device ${name}_probe {*}[lrange $spec 0 0] 0 0 {*}[lrange $spec 1 end]]
        lassign [ring_of $probe 0 0] left below rightside above
        select cell ${name}_probe
        delete
        set x [expr {$edge - 0.3 - $rightside}]
        set previous [expr {$below + $above}]
        dict set lefts $name [draw::device $name {*}[lrange $spec 0 0] $x [expr {$cascode_base + $below}] \
                                  {*}[lrange $spec 1 end]]
        set edge [expr {$x - $left}]
    }
    set left_edge $edge

    # VSS strip along the cascode row's ring bottoms
    draw::rect m1 -1.0 [expr {$cascode_base - 0.03}] [lindex [dict get $mbpc ring] 2] [expr {$cascode_base + 0.2}]

    # drain tracks, each reaching its cascode
    set d1_links [list [expr {[lindex [column $m1c 0] 0] + 1.2}] [expr {[lindex [column $m1c end] 0] - 0.45}]]
    set dlp_links [list [expr {[lindex [column $mlpc 0] 0] - 0.3}] [expr {[lindex [column $mlpc end] 0] - 0.8}]]
    set d2_link [expr {[lindex [column $m2c 0] 0] + 0.25}]
    set dbp_links {}
    lassign [dict get $mbpc ring] bx1 by1 bx2 by2
    foreach fraction {0.12 0.34 0.62 0.85} {
        lappend dbp_links [expr {$bx1 + $fraction * ($bx2 - $bx1)}]
    }

    draw::hstrap m2 [expr {[lindex $d1 0] - 0.13}] [expr {[lindex $d1 end] + 0.13}] $track_d1 0.4
    draw::hstrap m2 [expr {min($d2_link, [lindex $d2 0]) - 0.15}] [expr {[lindex $d2 end] + 0.13}] $track_d2 0.4
    draw::hstrap m3 [expr {[lindex $dlp 0] - 0.15}] [expr {[lindex $dlp_links end] + 0.25}] $track_dlp 0.5
    draw::hstrap m3 [expr {[lindex $dbp 0] - 0.15}] [expr {max([lindex $dbp end], [lindex $dbp_links end]) + 0.2}] $track_dbp 0.6

    # Each cascode: sources on a strap low in its fingers, drains on one high in them, gates
    # joined top and bottom and carried up on met3 to their line
    set gate_lines [dict create]
    foreach {name device} $cascodes {
        set geometry [dict get $placed $name]
        set high [lindex [column $geometry 0] 2]
        set drain_strap [expr {$high - 0.5}]
        dict set placed $name drain_strap $drain_strap
        set xs [columns_x $geometry 0]
        foreach x $xs {draw::via 1 2 $x $source_strap}
        draw::hstrap m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $source_strap 0.4
        set xs [columns_x $geometry 1]
        foreach x $xs {draw::via 1 2 $x $drain_strap}
        draw::hstrap m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $drain_strap 0.4
    }

    # M2C: D2 rises on met2, A leaves its drains through the stack at na_x
    draw::vstrap m2 $d2_link $track_d2 $source_strap 0.3
    # M1C and MLPC: D1 and DLP rise on met4 past the tracks above theirs, with two cuts a
    # level at each end, because one via2 and via3 pair is 7 ohm
    foreach {links level track} [list $d1_links 2 $track_d1 $dlp_links 3 $track_dlp] {
        foreach x $links {
            foreach offset {-0.2 0.2} {
                draw::via $level 4 [expr {$x + $offset}] $track
                draw::via 2 4 [expr {$x + $offset}] $source_strap
            }
            draw::vstrap m4 $x $track $source_strap 0.9
            draw::hstrap m2 [expr {$x - 0.385}] [expr {$x + 0.385}] $source_strap 0.4
        }
    }
    foreach x $dbp_links {
        draw::via 2 3 $x $source_strap
        draw::vstrap m3 $x $track_dbp $source_strap 0.4
    }

    # gate lines of the cascodes
    set vc_low [expr {$cascode_base + 0.55}]
    set na_bus [expr {max([lindex [dict get $m2c ring] 3], [lindex [dict get $lefts CA_1 ring] 3]) + 0.2}]
    set vc1_y [expr {$na_bus + 0.75}]
    set vc2_y [expr {$na_bus + 1.55}]
    foreach {name line pick} {M2C VC2 1 M1C VC1 3 MLPC VC1 1 MBPC VC2 6} {
        set geometry [dict get $placed $name]
        set bottom [draw::gates_at $geometry bottom]
        set top [draw::gates_at $geometry top]
        set x [lindex [lindex $bottom $pick] 0]
        set bottom_y [lindex [lindex $bottom 0] 1]
        set top_y [lindex [lindex $top 0] 1]
        set xs [concat [lmap gate $bottom {lindex $gate 0}] [lmap gate $top {lindex $gate 0}] $x]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
        draw::rect m1 $x1 [expr {$bottom_y - 0.115}] $x2 [expr {$bottom_y + 0.115}]
        draw::rect m1 $x1 [expr {$top_y - 0.115}] $x2 [expr {$top_y + 0.115}]
        draw::via 1 3 $x [expr {$bottom_y - 0.045}]
        draw::via 1 3 $x [expr {$top_y + 0.045}]
        set target [expr {$line eq "VC1" ? $vc1_y : $vc2_y}]
        draw::vstrap m3 $x [expr {$bottom_y - 0.045}] [expr {$target + 0.15}] 0.3
        dict lappend gate_lines $line $x
    }
    foreach {line y} [list VC1 $vc1_y VC2 $vc2_y] {
        set xs [lsort -real [dict get $gate_lines $line]]
        draw::hstrap m3 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $y 0.3
    }

    # IN rises from the plate to M1C's drains
    set in_risers [list [expr {[lindex [column $m1c 0] 0] + 0.12}] [expr {[lindex [column $m1c end] 0] - 2.1}]]
    set m1c_drain [dict get $placed M1C drain_strap]
    draw::hstrap m2 [expr {[lindex $in_risers 0] - 0.185}] [lindex [columns_x $m1c 1] 0] $m1c_drain 0.4
    foreach x $in_risers {
        draw::via 2 4 $x $m1c_drain
        draw::vstrap m4 $x $in_low [expr {$m1c_drain + 0.3}] 0.6
    }

    # LP and BP leave to the right
    set mlpc_drain [dict get $placed MLPC drain_strap]
    set lp_x [expr {[lindex [column $mlpc end] 0] - 1.35}]
    draw::via 2 4 $lp_x $mlpc_drain
    draw::hstrap m4 [expr {$lp_x - 0.25}] [expr {$row_right + 0.5}] $mlpc_drain 0.6

    # A's capacitors: sources and drains on the strip, gates on the A bus
    foreach name {CA_1 CA_2} {
        lassign [draw::capacitor_unit [dict get $lefts $name]] gate_x gate_y
        draw::vstrap m2 $gate_x $gate_y $na_bus 0.32
    }
    set park [dict get $lefts MPARK]
    lassign [column $park 0] x low high
    draw::rect m1 [expr {$x - 0.115}] [expr {$cascode_base + 0.1}] [expr {$x + 0.115}] [expr {$low + 0.1}]
    lassign [column $park 1] park_drain low high
    draw::via 1 2 $park_drain [expr {($low + $high) / 2.0}]
    draw::vstrap m2 $park_drain [expr {($low + $high) / 2.0}] $na_bus 0.26
    lassign [lindex [dict get $park gates] 0] enb_x enb_y
    set ca_gate [lindex [lindex [draw::gates_at [dict get $lefts CA_1] top] 0] 0]
    draw::hstrap m2 [expr {$ca_gate - 0.16}] [expr {$na_x + 0.185}] $na_bus 0.32

    # bias sources on VDD above the cascodes

    set pfet_base [expr {max($na_bus, $vc2_y) + 0.8}]
    set mb1_spec [draw::kit $sizes MB1 viagt 100 topc 0 botc 1]
    set mb2_spec [draw::kit $sizes MB2 viagt 100 topc 0 botc 1]
    set probe [draw::device MB1_probe {*}[lrange $mb1_spec 0 0] 0 0 {*}[lrange $mb1_spec 1 end]]
    lassign [ring_of $probe 0 0] left below rightside above
    select cell MB1_probe
    delete
    set mb1 [draw::device MB1 {*}[lrange $mb1_spec 0 0] [expr {$na_x - 0.5 - $rightside}] \
                 [expr {$pfet_base + $below}] {*}[lrange $mb1_spec 1 end]]
    set probe [draw::device MB2_probe {*}[lrange $mb2_spec 0 0] 0 0 {*}[lrange $mb2_spec 1 end]]
    lassign [ring_of $probe 0 0] left below rightside above
    select cell MB2_probe
    delete
    set mb2 [draw::device MB2 {*}[lrange $mb2_spec 0 0] [expr {[lindex $in_risers 1] + 1.0 - $rightside + $left - 1.645}] \
                 [expr {$pfet_base + $below}] {*}[lrange $mb2_spec 1 end]]

    # sources up to the ring's top side, gates on VPB along the bottom, drains to A and B
    set pfet_drain_y [expr {[lindex [column $mb1 0] 1] + 0.6}]
    set vpb_y [lindex [lindex [draw::gates_at $mb1 bottom] 0] 1]
    set vdd_y [expr {max([lindex [dict get $mb1 ring] 3], [lindex [dict get $mb2 ring] 3])}]
    foreach geometry [list $mb1 $mb2] {
        set ring_top [lindex [dict get $geometry ring] 3]
        foreach x [columns_x $geometry 0] {
            lassign [column $geometry 0] unused low high
            draw::rect m1 [expr {$x - 0.115}] [expr {$high - 0.1}] [expr {$x + 0.115}] $ring_top
        }
        foreach x [columns_x $geometry 1] {draw::via 1 2 $x $pfet_drain_y}
        lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
        draw::rect m1 $rx1 [expr {$ry2 - 0.2}] $rx2 [expr {$vdd_y + 0.6}]
    }
    draw::rect m1 [lindex [dict get $mb1 ring] 0] $vdd_y [lindex [dict get $mb2 ring] 2] [expr {$vdd_y + 0.6}]
    set vpb_xs [concat [lmap gate [draw::gates_at $mb1 bottom] {lindex $gate 0}] \
                       [lmap gate [draw::gates_at $mb2 bottom] {lindex $gate 0}]]
    draw::rect m1 [expr {[tcl::mathfunc::min {*}$vpb_xs] - 0.145}] [expr {$vpb_y - 0.115}] \
                  [expr {[tcl::mathfunc::max {*}$vpb_xs] + 0.145}] [expr {$vpb_y + 0.115}]
    set mb1_drains [columns_x $mb1 1]
    draw::hstrap m2 [expr {[lindex $mb1_drains 0] - 0.16}] [expr {$na_x + 0.185}] $pfet_drain_y 0.32
    set mb2_drain [lindex [columns_x $mb2 1] 0]
    draw::hstrap m2 [expr {[lindex $in_risers 1] - 0.185}] [expr {$mb2_drain + 0.16}] $pfet_drain_y 0.32
    draw::via 2 4 [lindex $in_risers 1] $pfet_drain_y
    draw::vstrap m4 [lindex $in_risers 1] $m1c_drain [expr {$pfet_drain_y + 0.3}] 0.6

    # A's riser: from its strap over the middle cluster, past M2C's drains and the capacitors' bus,
    # to MB1's drains
    set m2c_drain [dict get $placed M2C drain_strap]
    draw::via 2 4 $na_x $m2c_drain
    draw::hstrap m2 $na_x [expr {[lindex [columns_x $m2c 1] 0]}] $m2c_drain 0.4
    draw::via 2 4 $na_x $na_bus
    draw::via 2 4 $na_x $pfet_drain_y
    draw::vstrap m4 $na_x $na_y [expr {$pfet_drain_y + 0.25}] 0.5

    # capacitors below the rail

    # B's capacitors in one row under the unit row, leaving room to their right for B's array
    set cb_top -2.0
    set cb_spec [draw::kit $sizes CB viagl 100 viagr 100]
    set probe [draw::device CB_probe {*}[lrange $cb_spec 0 0] 0 0 {*}[lrange $cb_spec 1 end]]
    lassign [ring_of $probe 0 0] left below rightside above
    select cell CB_probe
    delete
    set cb_gates {}
    set x $left
    set cb_bottom 0
    foreach index {1 2 3 4 5 6 7 8} {
        set geometry [draw::device CB_$index {*}[lrange $cb_spec 0 0] $x [expr {$cb_top - $above}] \
                          {*}[lrange $cb_spec 1 end]]
        set cb_bottom [lindex [dict get $geometry ring] 1]
        lassign [draw::capacitor_unit $geometry] gate_x gate_y
        draw::via 2 4 $gate_x $gate_y
        lappend cb_gates $gate_x
        set x [expr {$x + $left + $rightside + 0.3}]
    }
    set cb_gate_y [expr {$cb_top - $above + [lindex [lindex [draw::gates_at $probe top] 0] 1] + 0.045}]
    draw::hstrap m4 [expr {[lindex $cb_gates 0] - 0.3}] [expr {[lindex $cb_gates end] + 0.3}] $cb_gate_y 0.6
    foreach x [lrange $cb_gates 1 end] {
        if {[lsearch $cb_gates $x] % 2} {draw::vstrap m4 $x $cb_gate_y $in_low 0.6}
    }
    draw::rect m1 -1.0 [expr {$cb_bottom - 0.03}] [lindex $cb_gates end] [expr {$cb_bottom + 0.2}]

    # VG2's capacitors in two rows of seven, one ring side shared between the rows
    set cg_spec [draw::kit $sizes CG viagl 100 viagr 100]
    set probe [draw::device CG_probe {*}[lrange $cg_spec 0 0] 0 0 {*}[lrange $cg_spec 1 end]]
    lassign [ring_of $probe 0 0] left below rightside above
    set cg_gate_offset [lindex [lindex [draw::gates_at $probe top] 0] 1]
    select cell CG_probe
    delete
    set cg_top [expr {$cb_bottom - 1.0}]
    set index 0
    foreach row_index {0 1} {
        set y [expr {$cg_top - $above - $row_index * ($above + $below + 0.3)}]
        set x $left
        set row_bottom 0
        foreach count {1 2 3 4 5 6 7} {
            incr index
            set geometry [draw::device CG_$index {*}[lrange $cg_spec 0 0] $x $y {*}[lrange $cg_spec 1 end]]
            set row_bottom [lindex [dict get $geometry ring] 1]
            set last [lindex [draw::capacitor_unit $geometry] 0]
            set x [expr {$x + $left + $rightside + 0.3}]
        }
        set bus_y [expr {$y + $cg_gate_offset + 0.045}]
        draw::hstrap m2 -2.2 [expr {$last + 0.16}] $bus_y 0.32
        draw::via 2 3 -2.0 $bus_y
        draw::rect m1 -1.0 [expr {$row_bottom - 0.03}] [expr {$last + 1.0}] [expr {$row_bottom + 0.2}]
        set vg2_bottom $bus_y
    }
    draw::via 2 3 -2.0 $vg2_y
    draw::vstrap m3 -2.0 $vg2_bottom $vg2_y 0.4

    # VSS down the left edge joins the rail, the strips and the rings' bottoms
    draw::rect m1 -1.0 [expr {$row_bottom - 0.03}] -0.3 [expr {$cascode_base + 0.2}]

    # ports, in the order of the schematic
    lassign [dict get $mb1 ring] rx1 ry1 rx2 ry2
    draw::pin VDD m1 $rx1 $vdd_y [expr {$rx1 + 1.0}] [expr {$vdd_y + 0.6}] 1
    draw::pin VSS m1 -1.0 $rail_low -0.3 [expr {$rail_low + 0.5}] 2
    draw::pin ENB m1 [expr {$enb_x - 0.145}] [expr {$enb_y - 0.115}] [expr {$enb_x + 0.145}] [expr {$enb_y + 0.25}] 3
    draw::pin IN m4 -1.0 $in_low -0.4 $in_high 4
    draw::pin NA m4 [expr {$na_x - 0.25}] 12.0 [expr {$na_x + 0.25}] 12.5 5
    draw::pin VPB m1 [expr {[tcl::mathfunc::min {*}$vpb_xs] - 0.145}] [expr {$vpb_y - 0.115}] \
                     [expr {[tcl::mathfunc::min {*}$vpb_xs] + 0.145}] [expr {$vpb_y + 0.115}] 6
    draw::pin VG2 m2 -2.2 [expr {$vg2_y - 0.16}] -1.6 [expr {$vg2_y + 0.16}] 7
    set xs [lsort -real [dict get $gate_lines VC1]]
    draw::pin VC1 m3 [lindex $xs 0] [expr {$vc1_y - 0.15}] [expr {[lindex $xs 0] + 0.5}] [expr {$vc1_y + 0.15}] 8
    set xs [lsort -real [dict get $gate_lines VC2]]
    draw::pin VC2 m3 [lindex $xs 0] [expr {$vc2_y - 0.15}] [expr {[lindex $xs 0] + 0.5}] [expr {$vc2_y + 0.15}] 9
    set mbpc_drain [dict get $placed MBPC drain_strap]
    set xs [columns_x $mbpc 1]
    draw::pin BP m2 [lindex $xs end] [expr {$mbpc_drain - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$mbpc_drain + 0.2}] 10
    draw::pin LP m4 $row_right [expr {$mlpc_drain - 0.3}] [expr {$row_right + 0.5}] [expr {$mlpc_drain + 0.3}] 11

    draw::write filter
}
