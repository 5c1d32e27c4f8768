# Rows of kit devices with straps, jumpers and channel tracks, shared by core.tcl and outputs.tcl

package require json

# Every device terminal leaves its row downwards on a met3 jumper to a met2 track of the
# channel below. Columns in the left margin (met3) join a net's tracks across channels, so
# no two jumpers or columns of different nets ever share a place on met3.

namespace eval rows {
    variable grid 0.005
    variable gap 1.8
    variable strap 0.34
    variable jumper 0.4
    variable track_pitch 0.4
    variable track_width [dict create IN 0.8 VSS 0.8 VDD 0.8]

    # node A: first in its channel, nearest the row, with a free track on each side
    variable quiet {NA}

    # The margin holds ten columns for other nets, then IN and NA nearest the rows. Both
    # cells share this plan, so IN and NA meet the outputs on the shared edge.
    variable next_column 0.8
    variable column [dict create IN {11.7 2.0} NA {14.2 0.6}]
    variable margin_end 15.1

    variable devices [dict create]
    variable generated 0
    variable jumpers {}
    variable tracks [dict create]
    variable scratch build/layout
}

proc rows::lookup {table key fallback} {
    if {[dict exists $table $key]} {return [dict get $table $key]}
    return $fallback
}

proc rows::grid_point {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rows::paint_box {layer x1 y1 x2 y2} {
    box values [grid_point $x1]um [grid_point $y1]um [grid_point $x2]um [grid_point $y2]um
    paint $layer
}

# A cut is drawn only where the via's area is whole, so its centre is snapped before sizing.
proc rows::via {layer half x y} {
    set x [grid_point $x]
    set y [grid_point $y]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc rows::via1 {x y} {via via1 0.13 $x $y}

proc rows::via2 {x y} {via via2 0.14 $x $y}

# sizes and connections

proc rows::read_sizes {path cell} {
    set handle [open $path]
    set document [json::json2dict [read $handle]]
    close $handle
    set units [dict create]
    dict for {name entry} [dict get $document devices] {
        if {[dict get $entry cell] ne $cell} continue
        foreach instance [dict get $entry instances] {
            dict set units $instance [dict create device $name \
                model [dict get $entry model] w [dict get $entry w] \
                l [dict get $entry l] nf [dict get $entry nf]]
        }
    }
    return $units
}

# Terminal nets come from the schematic netlist. A device that the sizing does not set
# (the parking switch) takes its size from the netlist too.
proc rows::read_netlist {path cell sizes} {
    variable devices
    set handle [open $path]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {set inside 1; continue}
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)} $line \
                  -> name drain gate source body model]} continue
        set nets [dict create D $drain G $gate S $source B $body]
        if {[dict exists $sizes $name]} {
            set size [dict get $sizes $name]
            if {[dict get $size model] ne $model} {
                error "$name is $model in the netlist but [dict get $size model] in the sizing"
            }
        } else {
            regexp {\sW=([0-9.eE+-]+)} $line -> w
            regexp {\sL=([0-9.eE+-]+)} $line -> l
            set nf 1
            regexp {\snf=([0-9]+)} $line -> nf
            set size [dict create device $name model $model w $w l $l nf $nf]
        }
        dict set devices $name [dict merge $size [dict create nets $nets]]
    }
    dict for {name size} $sizes {
        if {![dict exists $devices $name]} {error "$name of the sizing is not in $path"}
    }
}

proc rows::instances {device} {
    variable devices
    set names {}
    dict for {name entry} $devices {
        if {[dict get $entry device] eq $device} {lappend names $name}
    }
    return [lsort -dictionary $names]
}

# Two unit groups in one symmetric row, so that both share a centroid. An odd group puts one
# unit in the middle.
proc rows::centroid {first second} {
    set groups [list [instances $first] [instances $second]]
    set left {}
    set middle {}
    set counts {}
    foreach group $groups {
        set count [llength $group]
        lappend counts [expr {$count / 2}]
        if {$count % 2} {lappend middle [lindex $group end]}
    }
    set half [expr {[lindex $counts 0] + [lindex $counts 1]}]
    set taken {0 0}
    for {set slot 0} {$slot < $half} {incr slot} {
        # the group furthest behind its even share takes the slot
        set best 0
        set lag -1e9
        foreach index {0 1} {
            set want [expr {double([lindex $counts $index]) * ($slot + 0.5) / $half}]
            set behind [expr {$want - [lindex $taken $index]}]
            if {[lindex $taken $index] < [lindex $counts $index] && $behind > $lag} {
                set lag $behind
                set best $index
            }
        }
        lappend left $best
        lset taken $best [expr {[lindex $taken $best] + 1}]
    }
    set order [concat $left $middle [lreverse $left]]
    set used {0 0}
    set row {}
    foreach item $order {
        if {$item in {0 1}} {
            set group [lindex $groups $item]
            lappend row [lindex $group [lindex $used $item]]
            lset used $item [expr {[lindex $used $item] + 1}]
        } else {
            lappend row $item
        }
    }
    return $row
}

proc rows::chunks {names size} {
    set result {}
    for {set index 0} {$index < [llength $names]} {incr index $size} {
        lappend result [lrange $names $index [expr {$index + $size - 1}]]
    }
    return $result
}

# A dummy copies the unit beside it, with every terminal on VSS
proc rows::dummy {name like} {
    variable devices
    set entry [dict get $devices $like]
    dict set entry device DUMMY
    dict set entry nets [dict create D VSS G VSS S VSS B VSS]
    dict set devices $name $entry
}

# device geometry

# The generated cell is read back from its .mag file, because Magic has no command that lists
# a cell's paint. Coordinates there are in 5 nm units about the device's own origin.
proc rows::shapes {celldef} {
    variable scratch
    variable top
    file mkdir $scratch
    set path [file normalize $scratch/$celldef.mag]
    cellname filepath $celldef [file dirname $path]
    load $celldef
    save
    load $top
    set handle [open $path]
    set layer ""
    set found [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                            [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    return $found
}

proc rows::bounds {rects} {
    set xlo 1e9; set ylo 1e9; set xhi -1e9; set yhi -1e9
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set xlo [expr {min($xlo, $x1)}]; set ylo [expr {min($ylo, $y1)}]
        set xhi [expr {max($xhi, $x2)}]; set yhi [expr {max($yhi, $y2)}]
    }
    return [list $xlo $ylo $xhi $yhi]
}

# Each finger width is rounded to 10 nm; the total stays within 0.1% of the sizing's W.
proc rows::generate {name} {
    variable devices
    set entry [dict get $devices $name]
    set nf [dict get $entry nf]
    set finger [format %.2f [expr {[dict get $entry w] / $nf}]]

    # a fresh spot for each, since Magic refuses two equal cells on one place
    variable generated
    set spot [expr {1000 + 100 * [incr generated]}]
    box values ${spot}um 0um ${spot}um 0um
    # A quiet net's fingers keep only their local interconnect, which couples less to the
    # fingers beside them than met1 does. The kit calls the even fingers drains.
    variable quiet
    set bare {}
    if {[dict get $entry nets D] in $quiet} {lappend bare viasrc 0}
    if {[dict get $entry nets S] in $quiet} {lappend bare viadrn 0}
    magic::gencell sky130::sky130_fd_pr__[dict get $entry model] $name \
        w $finger l [dict get $entry l] nf $nf viagb 100 topc 0 {*}$bare
    set found [shapes [instance list celldef $name]]
    set all {}
    dict for {layer rects} $found {
        if {$layer ni {checkpaint properties}} {lappend all {*}$rects}
    }
    set contacts [concat [rows::lookup $found ndiffc {}] [rows::lookup $found pdiffc {}]]
    set taps [concat [rows::lookup $found psubdiffcont {}] [rows::lookup $found nsubdiffcont {}]]
    set stripes [lsort -real -index 0 $contacts]
    set pads [lsort -real -index 0 [dict get $found polycont]]
    set rail [lindex [bounds $taps] 1]
    dict set devices $name extent [bounds $all]
    dict set devices $name stripes $stripes
    dict set devices $name pads $pads
    # centre of the tap ring's bottom side
    dict set devices $name rail [expr {$rail + 0.085}]
}

# placement and wiring of one row

# The cell's box is the bound of its paint, so its corner goes where that bound's corner falls
proc rows::move_device {name x0 y0} {
    variable devices
    lassign [dict get $devices $name extent] exlo eylo
    select cell $name
    move to [grid_point [expr {$x0 + $exlo}]] [grid_point [expr {$y0 + $eylo}]]
    select clear
}

proc rows::jumper {net x y} {
    variable jumpers
    lappend jumpers [list $net $x $y]
}

proc rows::strap {x1 x2 y} {
    variable strap
    paint_box m2 $x1 [expr {$y - $strap / 2}] $x2 [expr {$y + $strap / 2}]
}

# Source and drain fingers: the outer ones (even) and the inner ones (odd). Both straps sit
# low in the fingers, to keep the jumpers short, and leave on opposite sides. Two
# neighbours' straps in a gap stop 0.4 um apart whichever side they take. A quiet net takes
# the lower strap and leaves towards the margin.
proc rows::wire_device {name x0 y0} {
    variable devices
    variable quiet
    set entry [dict get $devices $name]
    set nets [dict get $entry nets]
    lassign [dict get $entry extent] exlo eylo exhi eyhi
    set left [expr {$x0 + $exlo - 0.5}]
    set right [expr {$x0 + $exhi + 0.5}]

    # source and drain straps
    lassign [lindex [dict get $entry stripes] 0] sx1 sy1 sx2 sy2
    if {$sy2 - $sy1 < 0.84} {error "$name: its fingers are too narrow for two straps"}
    set lower [grid_point [expr {$y0 + $sy1 + 0.18}]]
    set upper [expr {$lower + 0.5}]
    set index 0
    set odd {}
    set even {}
    foreach stripe [dict get $entry stripes] {
        set x [expr {$x0 + ([lindex $stripe 0] + [lindex $stripe 2]) / 2.0}]
        if {$index % 2} {lappend odd $x} else {lappend even $x}
        incr index
    }
    set groups [list [dict get $nets D] $odd [dict get $nets S] $even]
    set sides [list $left $right]
    if {[dict get $nets D] in $quiet} {
        set groups [list [dict get $nets S] $even [dict get $nets D] $odd]
    }
    if {[lindex $groups 2] in $quiet} {set sides [list $right $left]}
    foreach {net group} $groups y [list $upper $lower] jx $sides {
        foreach x $group {
            if {$net in $quiet} {via viali 0.085 $x $y}
            paint_box m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            via1 $x $y
        }
        set xs [concat $group $jx]
        strap [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y
        via2 $jx $y
        jumper $net $jx $y
    }

    # Gate straps over the poly contacts: the bottom row, and the top row too where the kit
    # interleaves them on short fingers
    set top {}
    set bottom {}
    foreach pad [dict get $entry pads] {
        lassign $pad px1 py1 px2 py2
        set x [expr {$x0 + ($px1 + $px2) / 2.0}]
        set half [expr {max(0.16, ($px2 - $px1) / 2.0 + 0.06)}]
        if {$py1 > 0} {
            set base [expr {$y0 + $py1 - 0.03}]
            paint_box m1 [expr {$x - $half}] $base [expr {$x + $half}] [expr {$base + 0.26}]
            via1 $x [expr {$base + 0.13}]
            lappend top $x
            set top_y [expr {$base + 0.13}]
        } else {
            set base [expr {$y0 + $py2 + 0.03}]
            paint_box m1 [expr {$x - $half}] [expr {$base - 0.26}] [expr {$x + $half}] $base
            via1 $x [expr {$base - 0.13}]
            lappend bottom $x
            set bottom_y [expr {$base - 0.13}]
        }
    }
    set gx $x0
    foreach group [list $top $bottom] y [list [expr {$top ne {} ? $top_y : 0}] \
                                          [expr {$bottom ne {} ? $bottom_y : 0}]] {
        if {$group eq {}} continue
        set xs [concat $group $gx]
        strap [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y
        via2 $gx $y
    }
    jumper [dict get $nets G] $gx [expr {$top ne {} ? $top_y : $bottom_y}]
}

# Devices of one body net in a row form a run, whose rings share a met1 rail. The rail
# reaches its body net through a jumper left of the run.
proc rows::place_row {names y_top} {
    variable devices
    variable gap
    variable margin_end
    foreach name $names {
        if {![dict exists $devices $name extent]} {generate $name}
    }

    # every ring's bottom side on one line
    set drop 0
    foreach name $names {
        set entry [dict get $devices $name]
        set drop [expr {max($drop, [lindex [dict get $entry extent] 3] - [dict get $entry rail])}]
    }
    set rail_y [expr {$y_top - $drop}]
    set x [expr {$margin_end + 2.0 - $gap}]
    set low $rail_y
    set body ""
    set runs {}
    foreach name $names {
        set entry [dict get $devices $name]
        lassign [dict get $entry extent] exlo eylo exhi eyhi
        if {[dict get $entry nets B] ne $body} {
            set body [dict get $entry nets B]
            set x [expr {$x + 0.8}]
            lappend runs [list $body [expr {$x + $gap - 1.3}] $x]
        }
        set x [expr {$x + $gap}]
        set x0 [expr {$x - $exlo}]
        set y0 [expr {$rail_y - [dict get $entry rail]}]
        move_device $name $x0 $y0
        wire_device $name $x0 $y0
        set low [expr {min($low, $y0 + $eylo)}]
        set x [expr {$x0 + $exhi}]
        lset runs end 2 $x
    }

    foreach run $runs {
        lassign $run body bx end
        paint_box m1 [expr {$bx - 0.16}] [expr {$rail_y - 0.16}] $end [expr {$rail_y + 0.16}]
        via1 $bx $rail_y
        paint_box m2 [expr {$bx - 0.2}] [expr {$rail_y - 0.2}] [expr {$bx + 0.2}] [expr {$rail_y + 0.2}]
        via2 $bx $rail_y
        jumper $body $bx $rail_y
    }
    return [expr {min($low, $rail_y - 0.2)}]
}

# The channel under a row holds one track for each net that the row's jumpers carry.
# Quiet nets come first, so that their jumpers are short and cross no other track.
proc rows::channel {y_top} {
    variable quiet
    variable jumpers
    variable tracks
    variable track_width
    variable track_pitch
    variable jumper
    set nets {}
    foreach item $jumpers {lappend nets [lindex $item 0]}
    set y [expr {$y_top - 0.6}]
    set order {}
    foreach net [lsort -unique $nets] {
        if {$net in $quiet} {set order [linsert $order 0 $net]} else {lappend order $net}
    }
    foreach net $order {
        set width [rows::lookup $track_width $net 0.4]
        if {$net in $quiet} {set y [expr {$y - $track_pitch}]}
        set centre [expr {$y - $width / 2}]
        set xs {}
        foreach item $jumpers {
            lassign $item name x from
            if {$name ne $net} continue
            paint_box m3 [expr {$x - $jumper / 2}] [expr {$centre - 0.2}] \
                         [expr {$x + $jumper / 2}] [expr {$from + 0.2}]
            via2 $x $centre
            lappend xs $x
        }
        dict lappend tracks $net [list $centre $width [tcl::mathfunc::min {*}$xs] \
                                          [tcl::mathfunc::max {*}$xs]]
        set y [expr {$y - $width - $track_pitch}]
        if {$net in $quiet} {set y [expr {$y - $track_pitch}]}
    }
    set jumpers {}
    return [expr {$y + $track_pitch - 0.6}]
}

# Tracks reach left to their net's margin column, or to the cell's edge for a port.
proc rows::finish {order edge_nets edge_y} {
    variable tracks
    variable column
    variable next_column
    set ports {}
    foreach net $order {
        if {$net ni $edge_nets} {lappend ports $net}
    }
    dict for {net list} $tracks {
        set needs_column [expr {[llength $list] > 1 || $net in $edge_nets}]
        if {$needs_column && ![dict exists $column $net]} {
            dict set column $net [list $next_column 0.6]
            set next_column [expr {$next_column + 1.0}]
        }
        set labelled 0
        set ys {}
        foreach entry $list {
            lassign $entry y width xlo xhi
            set reach $xlo
            if {$needs_column} {
                lassign [dict get $column $net] cx cw
                set reach [expr {$cx - $cw / 2}]
                for {set offset [expr {-$width / 2 + 0.2}]} {$offset <= $width / 2 - 0.2 + 1e-6} \
                        {set offset [expr {$offset + 0.5}]} {
                    via2 $cx [expr {$y + $offset}]
                }
                lappend ys [expr {$y - $width / 2}] [expr {$y + $width / 2}]
            }
            if {$net in $ports && !$labelled} {set reach 0}
            paint_box m2 [expr {min($reach, $xlo - 0.2)}] [expr {$y - $width / 2}] \
                         [expr {$xhi + 0.2}] [expr {$y + $width / 2}]
            if {$net in $ports && !$labelled} {
                box values 0um [grid_point [expr {$y - $width / 2}]]um 0.2um [grid_point [expr {$y + $width / 2}]]um
                label $net c m2
                port make [expr {[lsearch $order $net] + 1}]
                set labelled 1
            }
        }
        if {$needs_column} {
            lassign [dict get $column $net] cx cw
            if {$net in $edge_nets} {lappend ys $edge_y}
            paint_box m3 [expr {$cx - $cw / 2}] [tcl::mathfunc::min {*}$ys] \
                         [expr {$cx + $cw / 2}] [tcl::mathfunc::max {*}$ys]
            if {$net in $edge_nets} {
                set inner [expr {$edge_y > [tcl::mathfunc::min {*}$ys] ? $edge_y - 0.3 : $edge_y + 0.3}]
                box values [grid_point [expr {$cx - $cw / 2}]]um [grid_point [expr {min($edge_y, $inner)}]]um \
                           [grid_point [expr {$cx + $cw / 2}]]um [grid_point [expr {max($edge_y, $inner)}]]um
                label $net c m3
                port make [expr {[lsearch $order $net] + 1}]
            }
        }
    }
    foreach net $order {
        if {![dict exists $tracks $net]} {error "port $net has no track"}
    }
    lassign [dict get $column IN] cx cw
    if {$next_column - 0.7 > $cx - $cw / 2 - 0.3} {
        error "more than ten nets need a margin column"
    }
}

proc rows::begin {cell} {
    variable top $cell
    load $cell
    units microns
    snap internal
    drc off
}

proc rows::write {cell} {
    select top cell
    file mkdir build/gds
    gds write build/gds/$cell.gds
}

# A script that fails must stop make, so an error leaves Magic with status 1.
proc rows::run {body} {
    if {[catch {apply [list {} $body]}]} {
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
