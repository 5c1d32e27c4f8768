# bias_mirror: the gate lines, VPB and the enable inverters in one row

source [file join [file dirname [info script]] draw.tcl]

# Generated cells are read back from a folder of this block's own, because bias_ref's script
# may write cells of the same name into build/layout at the same time
set draw::scratch build/layout/bias_mirror

# The inverters and parks are not sized by the sizing code, so their sizes come from the schematic
proc netlist_size {path name args} {
    set handle [open $path]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    foreach line [split $text \n] {
        set pattern "^X$name\\s.*\\ssky130_fd_pr__(\\S+)\\s+L=(\\S+)\\s+W=(\\S+)\\s+nf=(\\d+)"
        if {[regexp -nocase $pattern $line -> model l w nf]} {
            return [list $model w [format %.2f [expr {$w / $nf}]] l $l nf $nf {*}$args]
        }
    }
    error "$path holds no device $name"
}

# Magic extracts a snake nx * l - 4.16 + 0.13 (nx - 1) um long, because its end contacts lie
# inside the end fingers, so each finger is drawn that much longer than a share of the length.
# Measured with w 0.35 for nx from 2 to 6.
proc snake {sizes device nx} {
    set entry [dict get $sizes $device]
    set finger [expr {([dict get $entry l] + 4.16 - 0.13 * ($nx - 1)) / $nx}]
    return [list [dict get $entry model] l [format %.2f $finger] nx $nx snake 1 viagb 100]
}

# snake resistor, ring's lower left corner at (left, bottom)
proc place_resistor {name spec left bottom} {
    set draw::spot [expr {$draw::spot + 100}]
    box values [expr {2000 + $draw::spot}]um 0um [expr {2000 + $draw::spot}]um 0um
    magic::gencell sky130::sky130_fd_pr__[lindex $spec 0] $name {*}[lrange $spec 1 end]
    set found [draw::shapes [instance list celldef $name]]
    set all {}
    dict for {layer rects} $found {
        if {$layer ni {checkpaint properties}} {lappend all {*}$rects}
    }
    lassign [draw::bounds $all] ex1 ey1
    lassign [draw::bounds [dict get $found psubdiffcont]] rx1 ry1 rx2 ry2
    set dx [expr {$left - $rx1}]
    set dy [expr {$bottom - $ry1}]
    select cell $name
    move to [draw::fit [expr {$ex1 + $dx}]]um [draw::fit [expr {$ey1 + $dy}]]um
    select clear
    set contacts {}
    foreach rect [lsort -real -index 0 [dict get $found xpolycontact]] {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {$x1 + $dx}]
        set x2 [expr {$x2 + $dx}]
        set y1 [expr {$y1 + $dy}]
        set y2 [expr {$y2 + $dy}]
        lappend contacts [list $x1 $y1 $x2 $y2]
    }
    return [dict create contacts $contacts ring [list $left $bottom [expr {$rx2 + $dx}] [expr {$ry2 + $dy}]]]
}

proc ring {geometry index} {return [lindex [dict get $geometry ring] $index]}
proc column {geometry index} {return [lindex [dict get $geometry columns] $index]}

# columns of one parity, 0 from the left end
proc columns_of {geometry parity} {
    set found {}
    set index 0
    foreach column [dict get $geometry columns] {
        if {$index % 2 == $parity} {lappend found $column}
        incr index
    }
    return $found
}

# column on met1 to a ring side
proc to_ring {geometry column side} {
    lassign $column x low high
    if {$side eq "top"} {
        draw::rect m1 [expr {$x - 0.115}] [expr {$high - 0.1}] [expr {$x + 0.115}] [expr {[ring $geometry 3] - 0.05}]
    } else {
        draw::rect m1 [expr {$x - 0.115}] [expr {[ring $geometry 1] + 0.05}] [expr {$x + 0.115}] [expr {$low + 0.1}]
    }
}

# Met1 over one side's gate contacts, reaching 0.3 um outward so that a via there clears the
# columns even at the shortest gate. Returns the points where vias land.
proc gate_strap {geometry side} {
    set gates [draw::gates_at $geometry $side]
    set y [lindex $gates 0 1]
    set out [expr {$side eq "top" ? $y + 0.3 : $y - 0.3}]
    set xs [lmap gate $gates {lindex $gate 0}]
    draw::rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {min($y - 0.115, $out - 0.16)}] \
                  [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {max($y + 0.115, $out + 0.16)}]
    return [lmap x $xs {list $x $out}]
}

# drain column 1 on the gates
proc diode {geometry side} {
    lassign [lindex [draw::gates_at $geometry $side] 0] gate_x gate_y
    lassign [column $geometry 1] x low high
    draw::rect m1 $gate_x [expr {$gate_y - 0.115}] [expr {$x + 0.115}] [expr {$gate_y + 0.115}]
    draw::vstrap m1 $x [expr {$side eq "top" ? $high : $low}] $gate_y 0.23
}

# met1 from a column's middle to x, vias up there
proc jog {geometry index x to} {
    lassign [column $geometry $index] column_x low high
    set y [expr {($low + $high) / 2.0}]
    draw::rect m1 [expr {$column_x - 0.115}] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    draw::via 1 $to $x $y
    return $y
}

draw::run {
    draw::begin bias_mirror
    set sizes [draw::read_sizes build/sizing/core_sizes.json]
    set netlist build/netlist/bias_mirror.spice

    # devices

    # pfets have their gates along the bottom and their ring tied at the top, nfets the reverse
    set hanging {MENP MENIP MPARK_VPB}
    set pfet {topc 0 botc 1 viagt 100}
    set nfet {topc 1 botc 0 viagb 100}
    set lines {
        VG2 MSG2 MRG2 RG2 MPARK_VG2 {}  SG2
        VC1 MSC1 MRC1 RC1 MPARK_VC1 CC1 SC1
        VC2 MSC2 MRC2 RC2 MPARK_VC2 CC2 SC2
    }
    set specs [dict create]
    foreach {line source replica resistor park units node} $lines {
        dict set specs $source [draw::kit $sizes $source {*}$pfet]
        dict set specs $replica [draw::kit $sizes $replica {*}$nfet]
        dict set specs $park [netlist_size $netlist $park {*}$nfet]
        if {$units ne ""} {dict set specs $units [draw::kit $sizes $units viagl 100 viagr 100]}
    }
    dict set specs MNPB [draw::kit $sizes MNPB {*}$nfet]
    dict set specs MPB [draw::kit $sizes MPB {*}$pfet]
    foreach name {MENN MENIN} {dict set specs $name [netlist_size $netlist $name {*}$nfet]}
    foreach name $hanging {dict set specs $name [netlist_size $netlist $name {*}$pfet]}

    # row levels

    # Nfets stand on the VSS rail, the sources and MPB stand just above it, the small pfets hang
    # from the VDD rail. The row is as tall as its tallest standing device.
    set pfet_base 0.5
    set top 0
    dict for {name spec} $specs {
        if {$name in $hanging} continue
        set base [expr {[lindex $spec 0] eq "pfet_01v8" ? $pfet_base : 0}]
        set top [expr {max($top, $base + [draw::ring_height $spec])}]
    }
    set rail [expr {$top + 0.4}]
    set hang [expr {$rail + 0.17}]

    # each resistor a snake of the fewest fingers that fits the row, in an even number so that
    # both ends lie at the bottom
    foreach {line source replica resistor park units node} $lines {
        for {set nx 2} {1} {incr nx 2} {
            set spec [snake $sizes $resistor $nx]
            set probe [place_resistor probe_$resistor$nx $spec 0 0]
            select cell probe_$resistor$nx
            delete
            if {[ring $probe 3] <= $top} break
        }
        dict set specs $resistor $spec
    }
    lassign [lindex [dict get $probe contacts] 0] x1 y1 x2 y2
    set node_y [expr {($y1 + $y2) / 2.0}]
    set line_y [expr {$node_y + 1.0}]
    set enb_y [expr {$line_y + 1.0}]

    set gap 0.6
    # neighbouring pfets stand further apart, so that their wells keep the 1.27 um well spacing
    set well_gap 1.7

    # gate lines

    set x 0
    set vbp {}
    set enb {}
    set line_pins [dict create]
    foreach {line source replica resistor park units node} $lines {
        set on_line {}

        # Each source has VDD on its inner columns where its fingers are even, because Magic's
        # resistance extraction puts 100 ohm or more into an outer source column, which moved
        # VC1 by 2.5 mV.
        set geometry [draw::place $source [dict get $specs $source] $x $pfet_base]
        set parity [expr {[llength [dict get $geometry columns]] % 2}]
        foreach column [columns_of $geometry $parity] {to_ring $geometry $column top}
        lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
        draw::rect m1 $rx1 [expr {$ry2 - 0.2}] $rx2 $rail
        foreach point [gate_strap $geometry bottom] {
            draw::via 1 3 {*}$point
            lappend vbp $point
        }
        foreach column [columns_of $geometry [expr {1 - $parity}]] {
            draw::via 1 2 [lindex $column 0] $line_y
            lappend on_line [lindex $column 0]
        }
        set x [expr {$rx2 + $gap}]

        # replica diode
        set geometry [draw::place $replica [dict get $specs $replica] $x 0]
        gate_strap $geometry top
        diode $geometry top
        lassign [column $geometry 1] drain_x low high
        set y [expr {min($line_y, $high - 0.16)}]
        draw::via 1 2 $drain_x $y
        if {$y < $line_y} {draw::vstrap m2 $drain_x $y $line_y 0.32}
        lappend on_line $drain_x
        dict set line_pins $line $drain_x
        lassign [column $geometry 0] source_x low high
        set y [expr {max($low + 0.16, min($node_y, $high - 0.16))}]
        draw::via 1 2 $source_x $y
        if {$y != $node_y} {draw::vstrap m2 $source_x $y $node_y 0.32}
        set x [expr {[ring $geometry 2] + $gap}]

        # resistor to the rail
        set geometry [place_resistor $resistor [dict get $specs $resistor] $x 0]
        # The generator leaves a snake's end contacts without met1
        foreach contact [dict get $geometry contacts] {
            lassign $contact x1 y1 x2 y2
            draw::rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.025}] [expr {$x2 - 0.05}] [expr {$y2 - 0.025}]
            draw::rect viali [expr {$x1 + 0.08}] [expr {$y1 + 0.085}] [expr {$x2 - 0.08}] [expr {$y2 - 0.085}]
        }
        lassign [dict get $geometry contacts] near far
        set near_x [expr {([lindex $near 0] + [lindex $near 2]) / 2.0}]
        draw::via 1 2 $near_x $node_y
        draw::hstrap m2 [expr {$source_x - 0.16}] [expr {$near_x + 0.16}] $node_y 0.4
        draw::name $node m2 [expr {($source_x + $near_x) / 2.0}] $node_y
        lassign $far fx1 fy1 fx2 fy2
        draw::rect m1 [expr {$fx1 + 0.05}] 0 [expr {$fx2 - 0.05}] [expr {$fy1 + 0.1}]
        set x [expr {[ring $geometry 2] + $gap}]

        # park switch
        set geometry [draw::place $park [dict get $specs $park] $x 0]
        to_ring $geometry [column $geometry 0] bottom
        lassign [column $geometry 1] drain_x low high
        set y [expr {($low + $high) / 2.0}]
        draw::via 1 2 $drain_x $y
        draw::vstrap m2 $drain_x $y $line_y 0.26
        lappend on_line $drain_x
        lassign [lindex [gate_strap $geometry top] 0] gate_x gate_y
        draw::vstrap m1 $gate_x $gate_y $enb_y 0.29
        draw::via 1 3 $gate_x $enb_y
        lappend enb $gate_x
        set x [expr {[ring $geometry 2] + $gap}]

        # capacitor units
        if {$units ne ""} {
            foreach name [dict get $sizes $units instances] {
                set geometry [draw::place $name [dict get $specs $units] $x 0]
                lappend on_line [lindex [draw::capacitor_unit $geometry] 0]
                set x [expr {[ring $geometry 2] + $gap}]
            }
        }

        draw::hstrap m2 [expr {[tcl::mathfunc::min {*}$on_line] - 0.16}] \
                        [expr {[tcl::mathfunc::max {*}$on_line] + 0.16}] $line_y 0.4
    }

    # VBP along the sources' gates
    set left -0.6
    set vbp_y [lindex $vbp 0 1]
    draw::hstrap m3 $left [expr {[lindex $vbp end 0] + 0.25}] $vbp_y 0.5

    # enable inverters

    # EN to ENB, then ENB to ENI, each pfet hanging over its nfet, the input on met2 along the
    # gates and the output on met3 beside them
    set inputs {}
    set outputs {}
    foreach {upper lower} {MENP MENN MENIP MENIN} {
        set width [expr {max([draw::ring_width [dict get $specs $upper]], [draw::ring_width [dict get $specs $lower]])}]
        set middle [expr {$x + $width / 2.0}]
        set spec [dict get $specs $lower]
        set low [draw::place $lower $spec [expr {$middle - [draw::ring_width $spec] / 2.0}] 0]
        set spec [dict get $specs $upper]
        set high [draw::place $upper $spec [expr {$middle - [draw::ring_width $spec] / 2.0}] \
                      [expr {$hang - [draw::ring_height $spec]}]]
        to_ring $low [column $low 0] bottom
        to_ring $high [column $high 0] top
        lassign [lindex [gate_strap $low top] 0] gate_x y1
        lassign [lindex [gate_strap $high bottom] 0] gate_x y2
        draw::via 1 2 $gate_x $y1
        draw::via 1 2 $gate_x $y2
        draw::vstrap m2 $gate_x $y1 $y2 0.32
        set out [expr {$gate_x + 0.7}]
        set y1 [jog $low 1 $out 3]
        set y2 [jog $high 1 $out 3]
        draw::vstrap m3 $out $y1 $y2 0.5
        lappend inputs $gate_x
        lappend outputs [list $out $y1 $y2]
        set x [expr {$x + $width + $well_gap}]
    }

    # ENB from the parks to both inverters
    lassign [lindex $outputs 0] enb_x
    draw::hstrap m3 [expr {[lindex $enb 0] - 0.25}] $enb_x $enb_y 0.5
    draw::via 2 3 $enb_x $enb_y
    draw::hstrap m2 $enb_x [lindex $inputs 1] $enb_y 0.32

    # VPB line

    # the park over MNPB's left end, MPB beside MNPB
    set mnpb [draw::place MNPB [dict get $specs MNPB] $x 0]
    set spec [dict get $specs MPARK_VPB]
    set park [draw::place MPARK_VPB $spec $x [expr {$hang - [draw::ring_height $spec]}]]
    set mpb [draw::place MPB [dict get $specs MPB] [expr {[ring $mnpb 2] + $gap}] $pfet_base]

    # park switch
    to_ring $park [column $park 0] top
    lassign [lindex [gate_strap $park bottom] 0] gate_x gate_y
    draw::via 1 3 $gate_x $gate_y
    lassign [lindex $outputs 1] eni_x y1 y2
    draw::hstrap m3 [expr {$eni_x - 0.25}] $gate_x $gate_y 0.5
    draw::vstrap m3 $eni_x $y1 $gate_y 0.5
    set riser [expr {$gate_x + 0.7}]
    set y [jog $park 1 $riser 2]
    draw::vstrap m2 $riser $y $line_y 0.32

    # MNPB on VBN
    foreach column [columns_of $mnpb 0] {to_ring $mnpb $column bottom}
    draw::via 1 2 [lindex [column $mnpb 1] 0] $line_y
    set vbn [lindex [gate_strap $mnpb top] 0]

    # MPB diode
    foreach column [columns_of $mpb 0] {to_ring $mpb $column top}
    lassign [dict get $mpb ring] rx1 ry1 rx2 ry2
    draw::rect m1 $rx1 [expr {$ry2 - 0.2}] $rx2 $rail
    gate_strap $mpb bottom
    diode $mpb bottom
    set vpb_x [lindex [column $mpb 1] 0]
    draw::via 1 2 $vpb_x $line_y
    draw::hstrap m2 [expr {$riser - 0.16}] [expr {$vpb_x + 0.16}] $line_y 0.4

    # rails

    # VSS and VDD on met1 to met3
    set right [expr {$rx2 + 0.6}]
    draw::rect m1 $left -1.4 $right 0.17
    draw::rect m1 $left $rail $right [expr {$rail + 1.4}]
    foreach layer {m2 m3} {
        draw::rect $layer $left -1.4 $right -0.25
        draw::rect $layer $left $rail $right [expr {$rail + 1.4}]
    }
    draw::via_row 1 3 [expr {$left + 0.4}] [expr {$right - 0.4}] -0.82 1.0
    draw::via_row 1 3 [expr {$left + 0.4}] [expr {$right - 0.4}] [expr {$rail + 0.7}] 1.0

    # ports, in the order of the schematic
    set middle [expr {($left + $right) / 2.0}]
    draw::pin VDD m1 [expr {$middle - 1.0}] $rail [expr {$middle + 1.0}] [expr {$rail + 1.4}] 1
    draw::pin VSS m1 [expr {$middle - 1.0}] -1.4 [expr {$middle + 1.0}] 0.17 2
    set en_x [lindex $inputs 0]
    draw::pin EN m2 [expr {$en_x - 0.16}] [expr {$enb_y + 1.0}] [expr {$en_x + 0.16}] [expr {$enb_y + 1.6}] 3
    draw::pin ENB m3 [expr {$enb_x - 1.5}] [expr {$enb_y - 0.25}] [expr {$enb_x - 0.9}] [expr {$enb_y + 0.25}] 4
    draw::pin ENI m3 [expr {$eni_x - 0.25}] [expr {$enb_y - 0.3}] [expr {$eni_x + 0.25}] [expr {$enb_y + 0.3}] 5
    lassign $vbn x y
    draw::pin VBN m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}] 6
    draw::pin VBP m3 $left [expr {$vbp_y - 0.25}] [expr {$left + 0.6}] [expr {$vbp_y + 0.25}] 7
    draw::pin VPB m2 [expr {$vpb_x - 0.16}] [expr {$line_y - 0.2}] [expr {$vpb_x + 0.16}] [expr {$line_y + 0.2}] 8
    set order 9
    dict for {line x} $line_pins {
        draw::pin $line m2 [expr {$x - 0.16}] [expr {$line_y - 0.2}] [expr {$x + 0.16}] [expr {$line_y + 0.2}] $order
        incr order
    }

    draw::write bias_mirror
}
