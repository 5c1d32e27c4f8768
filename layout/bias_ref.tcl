# The constant-gm reference, each device placed and each net drawn for it

source [file join [file dirname [info script]] draw.tcl]

# Generated cells are read back from a folder of this block's own, because the bias mirror's
# script may write cells of the same name into build/layout at the same time
set draw::scratch build/layout/bias_ref

# Device sizes from the schematic
proc schematic {name} {
    set handle [open build/netlist/bias_ref.spice]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "X$name"} continue
        set found [dict create]
        foreach word $words {
            if {[regexp {^sky130_fd_pr__(\S+)$} $word -> model]} {dict set found model $model}
            if {[regexp {^(L|W|nf)=([0-9.]+)$} $word -> key value]} {dict set found [string tolower $key] $value}
        }
        return $found
    }
    error "the schematic holds no device $name"
}

# Generator arguments, width per finger
proc mos {name args} {
    set found [schematic $name]
    set nf [dict get $found nf]
    set finger [format %.3f [expr {double([dict get $found w]) / $nf}]]
    return [list [dict get $found model] w $finger l [dict get $found l] nf $nf {*}$args]
}

# A kit resistor or capacitor, turned a quarter if asked. The point at fractions (fx, fy) of its
# ring, or of its extent where it has none, lands on (x, y).
proc passive {name model fx fy x y turn args} {
    set draw::spot [expr {$draw::spot + 100}]
    box values [expr {2000 + $draw::spot}]um 0um [expr {2000 + $draw::spot}]um 0um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    set found [dict create]
    set all {}
    dict for {layer rects} [draw::shapes [instance list celldef $name]] {
        if {$layer in {checkpaint properties}} continue
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$turn} {set rect [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]}
            dict lappend found $layer $rect
            lappend all $rect
        }
    }
    lassign [draw::bounds $all] ex1 ey1
    set anchor [expr {[dict exists $found psubdiffcont] ? [dict get $found psubdiffcont] : $all}]
    lassign [draw::bounds $anchor] ax1 ay1 ax2 ay2
    set dx [expr {$x - $ax1 - $fx * ($ax2 - $ax1)}]
    set dy [expr {$y - $ay1 - $fy * ($ay2 - $ay1)}]
    select cell $name
    if {$turn} {clockwise 90}
    move to [draw::fit [expr {$ex1 + $dx}]]um [draw::fit [expr {$ey1 + $dy}]]um
    select clear
    set placed [dict create ring [list [expr {$ax1 + $dx}] [expr {$ay1 + $dy}] [expr {$ax2 + $dx}] [expr {$ay2 + $dy}]]]
    dict for {layer rects} $found {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            dict lappend placed $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    return $placed
}

proc ring {geometry index} {return [lindex [dict get $geometry ring] $index]}
proc column {geometry index} {return [lindex [dict get $geometry columns] $index]}
proc column_x {geometry index} {return [lindex [column $geometry $index] 0]}

# Middle of a diffusion column
proc middle {geometry index} {
    lassign [column $geometry $index] x low high
    return [list $x [expr {($low + $high) / 2.0}]]
}

# Source (0) or drain (1) columns
proc sides {geometry parity} {
    set found {}
    for {set index $parity} {$index < [llength [dict get $geometry columns]]} {incr index 2} {lappend found $index}
    return $found
}

proc gate {geometry} {return [lindex [dict get $geometry gates] 0]}

# Column to its ring side
proc to_ring {geometry index side} {
    lassign [column $geometry $index] x low high
    if {$side eq "top"} {
        draw::rect m1 [expr {$x - 0.115}] [expr {$high - 0.1}] [expr {$x + 0.115}] [expr {[ring $geometry 3] - 0.05}]
    } else {
        draw::rect m1 [expr {$x - 0.115}] [expr {[ring $geometry 1] + 0.05}] [expr {$x + 0.115}] [expr {$low + 0.1}]
    }
}

# All fingers' gates joined
proc join_gates {geometry} {
    lassign [gate $geometry] x y
    draw::rect m1 [expr {$x - 0.1}] [expr {$y - 0.115}] [expr {[lindex [lindex [dict get $geometry gates] end] 0] + 0.1}] \
                  [expr {$y + 0.115}]
}

# Strip q, after the dummy
proc strip {q} {
    global strips
    return [lindex $strips [expr {$q + 1}]]
}

# Series link between two strips
proc link {x1 x2 pad y} {
    foreach x [list $x1 $x2] {
        draw::rect m1 [expr {$x - 0.125}] $pad [expr {$x + 0.125}] $y
        draw::via 1 2 $x $y
    }
    draw::hstrap m2 [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] $y 0.32
}

draw::run {
    draw::begin bias_ref

    # pair row

    # MREF at the MK units' centroid
    set unit [mos MREF topc 1 botc 0 viagb 100 viagt 100]
    set pitch [expr {[draw::ring_width $unit] - 0.17}]
    set row_right [expr {7 * $pitch + 0.17}]
    set middle [expr {$row_right / 2.0}]
    set pair_top [draw::ring_height $unit]
    set pair [dict create]
    set index 0
    foreach name {DUMMY_L MK1 MK2 MREF MK3 MK4 DUMMY_R} {
        dict set pair $name [draw::place $name $unit [expr {$index * $pitch}] 0]
        incr index
    }
    set mref [dict get $pair MREF]
    set gate_y [lindex [gate $mref] 1]
    lassign [column $mref 0] x column_low column_high
    set rs_y [expr {$column_low + 0.7}]
    set kd_y [expr {$column_high - 0.6}]

    # dummies tied to the ring
    foreach name {DUMMY_L DUMMY_R} {
        set geometry [dict get $pair $name]
        draw::rect m1 [expr {[column_x $geometry 0] - 0.115}] 0.1 [expr {[column_x $geometry 2] + 0.115}] [expr {$pair_top - 0.1}]
    }

    # RS and KD straps
    foreach name {MK1 MK2 MK3 MK4} {
        set geometry [dict get $pair $name]
        foreach index {0 2} {
            draw::via_column 1 2 [column_x $geometry $index] [expr {$rs_y - 0.25}] [expr {$rs_y + 0.25}] 0.5
        }
        draw::via 1 2 [column_x $geometry 1] $kd_y
    }
    set first [column_x [dict get $pair MK1] 0]
    set last [column_x [dict get $pair MK4] 2]
    draw::hstrap m2 [expr {$first - 0.3}] [expr {$last + 0.3}] $rs_y 1.0
    draw::hstrap m2 [expr {[column_x [dict get $pair MK1] 1] - 0.3}] [expr {[column_x [dict get $pair MK4] 1] + 0.3}] $kd_y 0.6

    # MREF as a diode
    to_ring $mref 0 bottom
    to_ring $mref 2 bottom
    set x [column_x $mref 1]
    draw::rect m1 [expr {$x - 0.165}] [expr {$column_high - 0.2}] [expr {$x + 0.165}] [expr {$gate_y + 0.115}]

    # VBN along the gates
    draw::rect m1 [expr {$first + 0.165}] [expr {$gate_y - 0.115}] [expr {$last - 0.165}] [expr {$gate_y + 0.115}]

    # resistor array

    # Eight strings of four strips. String k has strips k, 15-k, 16+k and 31-k of the 32, so
    # each string has one strip in each quarter and all eight share the array's centroid.
    # Rings get vias on two sides only where the sides don't meet, because the generator's
    # contacts at a corner of two such sides break the mcon spacing.
    set array_top -1.0
    set array [passive ARRAY [dict get [schematic RA1] model] 0.5 1 $middle $array_top 0 \
                   l [dict get [schematic RA1] l] nx 34 viagl 100 viagr 100]
    lassign [dict get $array ring] ax1 ay1 ax2 ay2
    set strips {}
    foreach rect [dict get $array xpolycontact] {
        lassign $rect x1 y1 x2 y2
        lappend strips [format %.3f [expr {($x1 + $x2) / 2.0}]]
        if {$y1 > ($ay1 + $ay2) / 2.0} {set top_pad [list $y1 $y2]} else {set bottom_pad [list $y1 $y2]}
    }
    set strips [lsort -real -unique $strips]
    lassign $top_pad top_low top_high
    lassign $bottom_pad bottom_low bottom_high

    foreach k {0 1 2 3 4 5 6 7} {
        set low_track [expr {$bottom_high + 0.5 + $k * 0.6}]
        set high_track [expr {$top_low - 0.5 - $k * 0.6}]
        link [strip $k] [strip [expr {15 - $k}]] [expr {$bottom_high - 0.3}] $low_track
        link [strip [expr {16 + $k}]] [strip [expr {31 - $k}]] [expr {$bottom_high - 0.3}] $low_track
        link [strip [expr {15 - $k}]] [strip [expr {16 + $k}]] [expr {$top_low + 0.3}] $high_track

        # string ends on RS and VSS
        draw::via_column 1 2 [strip $k] [expr {$top_low + 0.5}] [expr {$top_high - 0.4}] 0.5
        set x [strip [expr {31 - $k}]]
        draw::rect m1 [expr {$x - 0.125}] [expr {$top_high - 0.3}] [expr {$x + 0.125}] [expr {$ay2 - 0.05}]
    }

    # dummy strips tied to the ring
    foreach x [list [lindex $strips 0] [lindex $strips end]] side [list $ax1 $ax2] {
        foreach pad [list $top_pad $bottom_pad] {
            lassign $pad y1 y2
            draw::rect m1 $side [expr {$y1 + 0.05}] $x [expr {$y2 - 0.05}]
        }
    }

    # RS plate up to the pair
    draw::rect m2 [expr {[strip 0] - 0.3}] [expr {$top_low + 0.3}] [expr {[strip 7] + 0.3}] [expr {$rs_y + 0.5}]

    # VSS rails
    draw::rect m1 0 [expr {$array_top - 0.2}] $row_right 0.25
    draw::rect m1 0 [expr {$pair_top - 0.2}] $row_right [expr {$pair_top + 0.03}]

    # reference row

    # MN3, MKC and RL over MREF
    set row_bottom [expr {$pair_top + 0.5}]
    set mp_spec [mos MP1 topc 0 botc 1 viagt 100]
    set mp_width [draw::ring_width $mp_spec]
    set mp1_left [expr {$row_right - 2 * $mp_width + 0.17}]
    set mp1 [draw::place MP1 $mp_spec $mp1_left [expr {$row_bottom + 0.3}]]
    set mp2 [draw::place MP2 [mos MP2 topc 0 botc 1 viagt 100] [expr {$mp1_left + $mp_width - 0.17}] [expr {$row_bottom + 0.3}]]
    set rl_x [expr {$mp1_left - 1.8}]
    set rl [passive RL [dict get [schematic RL] model] 0.5 0.5 $rl_x [expr {$row_bottom + 5.9}] 0 \
                l [dict get [schematic RL] l] guard 0]
    set mkc_spec [mos MKC viagb 100]
    set mkc [draw::place MKC $mkc_spec [expr {$rl_x - 0.975 - [draw::ring_width $mkc_spec]}] $row_bottom]
    set mn3_spec [mos MN3 topc 1 botc 0 viagb 100]
    set mn3 [draw::place MN3 $mn3_spec [expr {[ring $mkc 0] - 0.3 - [draw::ring_width $mn3_spec]}] $row_bottom]
    set mswbn_spec [mos MSWBN topc 1 botc 0 viagb 100]
    set mswbn [draw::place MSWBN $mswbn_spec [expr {[ring $mn3 0] - 0.3 - [draw::ring_width $mswbn_spec]}] $row_bottom]

    # MBP and switches under the VDD rail
    set mbp_spec [mos MBP topc 0 botc 1 viagt 100]
    set rail_low [expr {max([ring $mp1 3] + 0.37, $row_bottom + 12.5, $row_bottom + [draw::ring_height $mbp_spec] + 0.23)}]
    set rail_high [expr {$rail_low + 1.0}]
    set hang [expr {$rail_low + 0.17}]
    set mbp [draw::place MBP $mbp_spec 3.0 [expr {$hang - [draw::ring_height $mbp_spec]}]]
    set switch_spec [mos MSWBP topc 0 botc 1 viagt 100]
    set mswbp [draw::place MSWBP $switch_spec [expr {[ring $mbp 2] + 0.3}] [expr {$hang - [draw::ring_height $switch_spec]}]]
    set mswpg [draw::place MSWPG [mos MSWPG topc 0 botc 1 viagt 100] [expr {[ring $mswbp 2] - 0.17}] \
                   [expr {$hang - [draw::ring_height $switch_spec]}]]

    set vbp_y [expr {$row_bottom + 6.0}]
    set en_y [expr {$row_bottom + 9.0}]
    set pg_y [expr {$row_bottom + 10.2}]
    set ngt_y [expr {$row_bottom + 11.0}]

    # rings down to VSS
    draw::rect m1 [ring $mswbn 0] [expr {$pair_top - 0.1}] [ring $mkc 2] [expr {$row_bottom + 0.1}]

    # MKC to KD, PG and NGT
    foreach index [sides $mkc 0] {
        set x [column_x $mkc $index]
        draw::via 1 2 $x [expr {$row_bottom + 1.3}]
        draw::vstrap m2 $x $kd_y [expr {$row_bottom + 1.3}] 0.4
    }
    foreach index [sides $mkc 1] {draw::via 1 2 [column_x $mkc $index] $pg_y}
    foreach gate [draw::gates_at $mkc top] {draw::via 1 2 {*}$gate}

    # RL between VBN and NGT
    set rl_vbn [expr {[lindex [draw::bounds [dict get $rl xpolycontact]] 1] + 1.1}]
    draw::via 1 2 $rl_x $rl_vbn
    draw::vstrap m2 $rl_x $gate_y $rl_vbn 0.4
    draw::via 1 2 $rl_x $gate_y
    draw::via 1 2 $rl_x $ngt_y

    # mirror gates, PG and NGT
    set mp_gate_y [lindex [gate $mp1] 1]
    set pg_drop [expr {$mp1_left - 0.4}]
    draw::rect m1 [expr {$pg_drop - 0.16}] [expr {$mp_gate_y - 0.115}] \
                  [expr {[column_x $mp2 end] + 0.115}] [expr {$mp_gate_y + 0.115}]
    foreach index [sides $mp2 1] {
        lassign [column $mp2 $index] x low high
        draw::rect m1 [expr {$x - 0.115}] $mp_gate_y [expr {$x + 0.115}] [expr {$low + 0.2}]
        lassign [column $mp1 $index] x low high
        draw::via 1 2 $x [expr {$high - 0.3}]
    }
    draw::hstrap m2 [expr {[lindex [draw::gates_at $mkc top] 0 0] - 0.2}] [expr {[column_x $mp1 end] + 0.2}] $ngt_y 0.5
    draw::via 1 2 $pg_drop $mp_gate_y
    draw::vstrap m2 $pg_drop $mp_gate_y $pg_y 0.4
    draw::name PG m2 $pg_drop $pg_y

    # mirror sources up to the band
    set band_right [expr {$row_right - 2.5}]
    set sp_risers [list [expr {$band_right - 0.5}] [expr {$band_right - 1.7}]]
    set sp_straps [list [expr {$row_bottom + 7.9}] [expr {$row_bottom + 9.2}]]
    foreach geometry [list $mp1 $mp2] y $sp_straps riser $sp_risers {
        foreach index [sides $geometry 0] {draw::via 1 3 [column_x $geometry $index] $y}
        draw::hstrap m3 [expr {[column_x $geometry 0] - 0.3}] [expr {$riser + 0.3}] $y 0.8
    }
    draw::rect m1 $mp1_left [expr {[ring $mp1 3] - 0.2}] $row_right [expr {$rail_low + 0.1}]

    # MN3
    to_ring $mn3 0 bottom
    to_ring $mn3 2 bottom
    draw::via 1 2 [column_x $mn3 1] $vbp_y
    join_gates $mn3

    # VBN riser
    set vbn_x [lindex [gate $mn3] 0]
    draw::via 1 3 $vbn_x $gate_y
    draw::via 1 3 {*}[gate $mn3]

    # MSWBN
    to_ring $mswbn 0 bottom
    lassign [middle $mswbn 1] x y
    draw::via 1 2 $x $y
    draw::hstrap m2 [expr {$x - 0.16}] $vbn_x $y 0.32
    draw::via 2 3 $vbn_x $y

    # MBP as a diode
    lassign [gate $mbp] x mbp_gate_y
    draw::rect m1 [expr {$x - 0.1}] [expr {$mbp_gate_y - 0.115}] [expr {[column_x $mbp end] + 0.115}] [expr {$mbp_gate_y + 0.115}]
    foreach index [sides $mbp 0] {to_ring $mbp $index top}
    foreach index [sides $mbp 1] {
        lassign [column $mbp $index] x low high
        draw::rect m1 [expr {$x - 0.115}] $mbp_gate_y [expr {$x + 0.115}] [expr {$low + 0.2}]
        draw::via 1 2 $x $vbp_y
    }
    draw::hstrap m2 [expr {[column_x $mbp 1] - 0.16}] [expr {[column_x $mn3 1] + 0.16}] $vbp_y 0.4

    # parking switches
    to_ring $mswbp 0 top
    to_ring $mswpg 0 top
    lassign [middle $mswbp 1] x y
    draw::via 1 2 $x $y
    draw::vstrap m2 $x $vbp_y $y 0.32
    lassign [middle $mswpg 1] x y
    draw::via 1 2 $x $y
    draw::vstrap m2 $x $pg_y $y 0.32
    draw::hstrap m2 [expr {$x - 0.16}] [expr {$pg_drop + 0.2}] $pg_y 0.4
    lassign [gate $mswbp] first_gate switch_gate_y
    set en_x [lindex [gate $mswpg] 0]
    draw::rect m1 [expr {$first_gate - 0.145}] [expr {$switch_gate_y - 0.115}] [expr {$en_x + 0.145}] [expr {$switch_gate_y + 0.115}]
    draw::vstrap m1 $en_x $en_y $switch_gate_y 0.29
    draw::via 1 3 $en_x $en_y

    # VDD rail
    draw::rect m1 0 $rail_low $row_right $rail_high
    draw::rect m1 [ring $mbp 0] [expr {$hang - 0.25}] [ring $mswpg 2] $rail_low

    # source resistors

    # Both strips lie in one band turned a quarter, so that their length fits along the
    # reference row
    set band [passive BAND [dict get [schematic RS1] model] 1 0 $band_right [expr {$rail_high + 1.0}] 1 \
                  l [dict get [schematic RS1] l] nx 2 guard 0]
    set pads [lsort -real -index 0 [dict get $band xpolycontact]]
    lassign [lsort -real -index 1 [lrange $pads 0 1]] lower upper
    draw::rect m1 [expr {[lindex $lower 0] + 0.05}] [expr {$rail_high - 0.2}] \
                  [expr {[lindex $lower 2] - 0.05}] [expr {[lindex $upper 3] - 0.05}]
    foreach pad [lsort -real -decreasing -index 1 [lrange $pads 2 3]] y $sp_straps riser $sp_risers {
        set centre [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}]
        draw::via 1 3 $riser $centre
        draw::vstrap m3 $riser $y $centre 0.6
    }
    set startup [expr {[lindex [draw::bounds $pads] 3] + 1.0}]

    # start-up

    # MPU chain in two columns
    set mpu_spec [mos MPU1 topc 1 botc 0]
    set mpu_width [draw::ring_width $mpu_spec]
    set mpu_step [expr {[draw::ring_height $mpu_spec] - 0.17}]
    set mpu_right [expr {$row_right - 2.0}]
    set mpu_left [expr {$mpu_right - 2 * $mpu_width + 0.17}]
    set mpu [dict create]
    foreach name {MPU1 MPU2 MPU3 MPU4 MPU5 MPU6 MPU7 MPU8 MPU9 MPU10} \
            slot {{R 4} {R 3} {R 2} {R 1} {R 0} {L 0} {L 1} {L 2} {L 3} {L 4}} {
        lassign $slot side row
        if {$side eq "R"} {
            set spec [mos $name topc 1 botc 0 viagr 100]
            set left [expr {$mpu_right - $mpu_width}]
        } else {
            set spec [mos $name topc 1 botc 0]
            set left $mpu_left
        }
        dict set mpu $slot [draw::place $name $spec $left [expr {$startup + $row * $mpu_step}]]
    }
    set mpu_top [ring [dict get $mpu {L 4}] 3]

    # chain links
    foreach {from to index} {{R 4} {R 3} 0  {R 3} {R 2} 1  {R 2} {R 1} 0  {R 1} {R 0} 1
                             {L 0} {L 1} 0  {L 1} {L 2} 1  {L 2} {L 3} 0  {L 3} {L 4} 1} {
        lassign [middle [dict get $mpu $from] $index] x y1
        lassign [middle [dict get $mpu $to] $index] x y2
        draw::via 1 2 $x $y1
        draw::via 1 2 $x $y2
        draw::vstrap m2 $x $y1 $y2 0.32
    }
    lassign [middle [dict get $mpu {R 0}] 0] x1 y
    lassign [middle [dict get $mpu {L 0}] 1] x2 y
    draw::via 1 2 $x1 $y
    draw::via 1 2 $x2 $y
    draw::hstrap m2 $x2 $x1 $y 0.32

    # VDD up the right edge
    set vdd_x [expr {$row_right - 1.0}]
    lassign [middle [dict get $mpu {R 4}] 1] x su_y
    draw::via 1 2 $x $su_y
    draw::via 1 2 [expr {$mpu_right - 0.085}] $su_y
    draw::hstrap m2 [expr {$x - 0.16}] $vdd_x $su_y 0.32
    draw::via 1 2 $vdd_x [expr {$rail_low + 0.5}]
    draw::vstrap m2 $vdd_x [expr {$rail_low + 0.5}] $su_y 0.6

    # MARM and the chain's VDD
    set marm_spec [mos MARM topc 0 botc 1 viagt 100]
    set marm [draw::place MARM $marm_spec [expr {$mpu_left - 0.3 - [draw::ring_width $marm_spec]}] [expr {$mpu_top - [draw::ring_height $marm_spec]}]]
    draw::rect m1 [expr {[ring $marm 0] + 0.1}] [expr {$mpu_top - 0.2}] [expr {$mpu_right + 0.03}] [expr {$mpu_top + 0.03}]
    draw::rect m1 [expr {$mpu_right - 0.2}] $startup [expr {$mpu_right + 0.03}] $mpu_top
    to_ring $marm 0 top

    # nfets under a VSS rail
    set rail2_low [expr {$mpu_top + 0.43}]
    set hang [expr {$rail2_low + 0.17}]
    set msn_spec [mos MSN topc 1 botc 0 viagl 100]
    set msn [draw::place MSN $msn_spec [expr {$vbn_x - [draw::ring_width $msn_spec] / 2.0}] [expr {$hang - [draw::ring_height $msn_spec]}]]
    set mstart_spec [mos MSTART topc 0 botc 1 viagt 100]
    set mstart [draw::place MSTART $mstart_spec [expr {[ring $msn 0] - 1.5 - [draw::ring_width $mstart_spec]}] \
                    [expr {$hang - [draw::ring_height $mstart_spec]}]]
    set men_spec [mos MEN topc 0 botc 1 viagt 100]
    set men [draw::place MEN $men_spec [expr {[ring $mstart 0] - 0.3 - [draw::ring_width $men_spec]}] [expr {$hang - [draw::ring_height $men_spec]}]]
    set vss_x 1.0
    draw::rect m1 [expr {$vss_x - 0.5}] $rail2_low [expr {$mpu_right - $mpu_width / 2.0 + 0.5}] [expr {$rail2_low + 1.0}]
    draw::via 1 2 $vss_x [expr {$pair_top - 0.1}]
    draw::via 1 2 $vss_x [expr {$rail2_low + 0.5}]
    draw::vstrap m2 $vss_x [expr {$pair_top - 0.1}] [expr {$rail2_low + 0.5}] 0.6

    # chain gates to VSS
    foreach side {L R} {
        lassign [gate [dict get $mpu [list $side 0]]] x y
        foreach row {0 1 2 3 4} {draw::via 1 2 {*}[gate [dict get $mpu [list $side $row]]]}
        draw::via 1 2 $x [expr {$rail2_low + 0.5}]
        draw::vstrap m2 $x $y [expr {$rail2_low + 0.5}] 0.32
    }

    # CPO between SU and VDD
    set cap [schematic CPO]
    set cpo [passive CPO [dict get $cap model] 1 0 [expr {[ring $marm 0] - 1.2}] [expr {$startup + 2.8}] 0 \
                 w [dict get $cap w] l [dict get $cap l]]
    lassign [draw::bounds [dict get $cpo mimcap]] cx1 cy1 cx2 cy2
    set plate_x [expr {($cx2 + [lindex [dict get $cpo via3] 0 0]) / 2.0}]
    draw::via 2 3 $plate_x [expr {$cy2 - 0.4}]
    draw::vstrap m2 $plate_x [expr {$cy2 - 0.4}] $su_y 0.32
    lassign [draw::bounds [dict get $cpo mimcapcontact]] tx1 ty1 tx2 ty2
    set top_x [expr {($tx1 + $tx2) / 2.0}]
    set marm_x [expr {([ring $marm 0] + [ring $marm 2]) / 2.0}]
    set vdd_y [expr {$mpu_top - 0.085}]
    draw::vstrap m4 $top_x [expr {($ty1 + $ty2) / 2.0}] [expr {$vdd_y + 0.5}] 1.0
    draw::hstrap m4 [expr {$top_x - 0.5}] [expr {$marm_x + 0.3}] $vdd_y 1.0
    draw::via 1 4 $marm_x $vdd_y

    # SU
    set su_x [column_x [dict get $mpu {L 4}] 0]
    draw::via 1 2 $su_x $su_y
    lassign [gate $mstart] x y
    draw::via 1 2 $x $y
    draw::vstrap m2 $x $y $su_y 0.32
    draw::hstrap m2 [expr {$x - 0.16}] [expr {$su_x + 0.16}] $su_y 0.32
    draw::name SU m2 $x $su_y
    draw::via 1 2 [column_x $msn 1] $su_y
    draw::via 1 2 [column_x $marm 1] $su_y

    # MSN
    lassign [middle $msn 0] x y
    draw::rect m1 [expr {[ring $msn 0] + 0.05}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    draw::via 1 3 {*}[gate $msn]
    draw::vstrap m3 $vbn_x $gate_y [lindex [gate $msn] 1] 0.5

    # MSTART and MEN
    lassign [middle $mstart 1] x y
    draw::via 1 3 $x $y
    draw::vstrap m3 $x $pg_y $y 0.5
    draw::via 2 3 $x $pg_y
    lassign [middle $mstart 0] x y
    draw::rect m1 [expr {[column_x $men 1] - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.1}]
    draw::name SS m1 $x $y
    to_ring $men 0 top

    # EN
    set en2_y [expr {$startup + 1.5}]
    draw::vstrap m3 $en_x $en_y $en2_y 0.5
    draw::via 2 3 $en_x $en2_y
    draw::hstrap m2 [expr {$en_x - 0.2}] [expr {[lindex [gate $marm] 0] + 0.16}] $en2_y 0.32
    foreach geometry [list $men $marm] {
        lassign [gate $geometry] x y
        draw::via 1 2 $x $y
        draw::vstrap m2 $x $en2_y $y 0.32
    }

    # ports, in the order of the schematic
    draw::pin VDD m1 2.0 $rail_low 3.0 $rail_high 1
    draw::pin VSS m1 [expr {$middle - 1.0}] [expr {$array_top - 0.2}] [expr {$middle + 1.0}] 0.17 2
    draw::pin EN m3 [expr {$en_x - 0.25}] [expr {$rail_high + 0.5}] [expr {$en_x + 0.25}] [expr {$rail_high + 1.5}] 3
    lassign [gate $mswbn] x y
    draw::pin ENB m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.3}] 4
    draw::pin VBN m3 [expr {$vbn_x - 0.25}] [expr {$en_y - 0.4}] [expr {$vbn_x + 0.25}] [expr {$en_y + 0.6}] 5
    set x [expr {[ring $mswpg 2] + 1.0}]
    draw::pin VBP m2 $x [expr {$vbp_y - 0.2}] [expr {$x + 1.0}] [expr {$vbp_y + 0.2}] 6

    draw::write bias_ref
}
