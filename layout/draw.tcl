# Drawing helpers for the block scripts: boxes, via stacks, straps, pins and kit devices

namespace eval draw {
    variable grid 0.005
    variable scratch build/layout
    variable top ""
    variable spot 0
    variable shapes_of [dict create]

    # cut region, then the metal pads below and above it, as half sizes in um
    variable vias {
        1 {via1 0.13 0.16 0.16}
        2 {via2 0.14 0.185 0.25}
        3 {via3 0.16 0.25 0.25}
        4 {via4 0.59 0.59 0.71}
    }
    variable metals {1 m1 2 m2 3 m3 4 m4 5 m5}
}

proc draw::fit {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [fit [expr {min($x1, $x2)}]]um [fit [expr {min($y1, $y2)}]]um \
               [fit [expr {max($x1, $x2)}]]um [fit [expr {max($y1, $y2)}]]um
    paint $layer
}

# A strap of a given width along x (h) or y (v)
proc draw::hstrap {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc draw::vstrap {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Vias from metal `from` up to metal `to`, stacked on one point
proc draw::via {from to x y} {
    variable vias
    variable metals
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $vias $level] cut half below above
        rect [dict get $metals $level] [expr {$x - $below}] [expr {$y - $below}] \
                                       [expr {$x + $below}] [expr {$y + $below}]
        rect [dict get $metals [expr {$level + 1}]] [expr {$x - $above}] [expr {$y - $above}] \
                                                    [expr {$x + $above}] [expr {$y + $above}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A row of stacked vias along x, at most `pitch` apart, over x1 to x2
proc draw::via_row {from to x1 x2 y pitch} {
    set count [expr {max(1, int(floor(($x2 - $x1) / $pitch)) + 1)}]
    set step [expr {$count > 1 ? ($x2 - $x1) / ($count - 1) : 0}]
    for {set index 0} {$index < $count} {incr index} {
        via $from $to [expr {$x1 + $index * $step}] $y
    }
}

proc draw::via_column {from to x y1 y2 pitch} {
    set count [expr {max(1, int(floor(($y2 - $y1) / $pitch)) + 1)}]
    set step [expr {$count > 1 ? ($y2 - $y1) / ($count - 1) : 0}]
    for {set index 0} {$index < $count} {incr index} {
        via $from $to $x [expr {$y1 + $index * $step}]
    }
}

proc draw::pin {net layer x1 y1 x2 y2 order} {
    rect $layer $x1 $y1 $x2 $y2
    box values [fit $x1]um [fit $y1]um [fit $x2]um [fit $y2]um
    label $net c $layer
    port make $order
}

# Only a labelled net keeps its name through extraction, for benches that probe it
proc draw::name {net layer x y} {
    box values [fit $x]um [fit $y]um [fit $x]um [fit $y]um
    label $net c $layer
}

# Paint of a generated cell, read back from its .mag file because Magic lists no paint.
# Coordinates there are in 5 nm units about the device's own origin.
proc draw::shapes {celldef} {
    variable scratch
    variable top
    variable shapes_of
    if {[dict exists $shapes_of $celldef]} {return [dict get $shapes_of $celldef]}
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
    dict set shapes_of $celldef $found
    return $found
}

proc draw::bounds {rects} {
    set xlo 1e9; set ylo 1e9; set xhi -1e9; set yhi -1e9
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set xlo [expr {min($xlo, $x1)}]; set ylo [expr {min($ylo, $y1)}]
        set xhi [expr {max($xhi, $x2)}]; set yhi [expr {max($yhi, $y2)}]
    }
    return [list $xlo $ylo $xhi $yhi]
}

# A kit device with its origin at (x, y). Returns its geometry in block coordinates:
# the diffusion contact columns left to right, the gate contacts, and the tap ring's bounds.
proc draw::device {name model x y args} {
    variable spot
    set spot [expr {$spot + 100}]
    box values [expr {2000 + $spot}]um 0um [expr {2000 + $spot}]um 0um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    set found [shapes [instance list celldef $name]]
    set all {}
    dict for {layer rects} $found {
        if {$layer ni {checkpaint properties}} {lappend all {*}$rects}
    }
    lassign [bounds $all] exlo eylo exhi eyhi
    select cell $name
    move to [fit [expr {$x + $exlo}]]um [fit [expr {$y + $eylo}]]um
    select clear

    set columns {}
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $found $layer]} continue
        foreach rect [dict get $found $layer] {
            lassign $rect x1 y1 x2 y2
            lappend columns [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + $y1}] [expr {$y + $y2}]]
        }
    }
    set gates {}
    foreach rect [dict get $found polycont] {
        lassign $rect x1 y1 x2 y2
        lappend gates [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]]
    }
    set taps {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $found $layer]} {lappend taps {*}[dict get $found $layer]}
    }
    set ring {}
    if {$taps ne {}} {
        lassign [bounds $taps] rx1 ry1 rx2 ry2
        set ring [list [expr {$x + $rx1}] [expr {$y + $ry1}] [expr {$x + $rx2}] [expr {$y + $ry2}]]
    }
    return [dict create columns [lsort -real -index 0 $columns] \
        gates [lsort -real -index 0 $gates] ring $ring \
        extent [list [expr {$x + $exlo}] [expr {$y + $eylo}] [expr {$x + $exhi}] [expr {$y + $eyhi}]]]
}

# Devices of the sizing output, by name
proc draw::read_sizes {path} {
    package require json
    set handle [open $path]
    set document [json::json2dict [read $handle]]
    close $handle
    return [dict get $document devices]
}

# Generator arguments for one device of the sizing; each finger's width is rounded to 10 nm
proc draw::kit {sizes device args} {
    set entry [dict get $sizes $device]
    set nf [dict get $entry nf]
    set finger [format %.2f [expr {[dict get $entry w] / $nf}]]
    return [list [dict get $entry model] w $finger l [dict get $entry l] nf $nf {*}$args]
}

# A device spec's tap ring about the origin, learnt once by placing a probe copy
namespace eval draw {variable probed [dict create]}

proc draw::ring_about {spec} {
    variable probed
    if {![dict exists $probed $spec]} {
        set name probe[dict size $probed]
        set probe [device $name [lindex $spec 0] 0 0 {*}[lrange $spec 1 end]]
        select cell $name
        delete
        dict set probed $spec [dict get $probe ring]
    }
    return [dict get $probed $spec]
}

proc draw::ring_width {spec} {
    lassign [ring_about $spec] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc draw::ring_height {spec} {
    lassign [ring_about $spec] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# A transistor placed by its ring's lower left corner
proc draw::place {name spec left bottom} {
    lassign [ring_about $spec] x1 y1
    return [device $name [lindex $spec 0] [expr {$left - $x1}] [expr {$bottom - $y1}] \
                {*}[lrange $spec 1 end]]
}

# Top or bottom gate contacts of a placed device
proc draw::gates_at {geometry side} {
    lassign [dict get $geometry ring] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set found {}
    foreach gate [dict get $geometry gates] {
        if {($side eq "top") == ([lindex $gate 1] > $middle)} {lappend found $gate}
    }
    return $found
}

# A gate capacitor unit: its gate contacted at both ends, which quarters the poly's resistance,
# and its diffusion tied on met1 to the ring beside it, whose sides carry met1, because the
# charge returns through the ring and its local interconnect alone is 1 kohm a side. Such rings
# stand apart, since two cells' contacts on one shared side would not line up.
# Returns the point where the top gate contact meets met2.
proc draw::capacitor_unit {geometry} {
    lassign [dict get $geometry ring] x1 y1 x2 y2
    foreach column [dict get $geometry columns] {
        lassign $column x low high
        set side [expr {$x < ($x1 + $x2) / 2.0 ? $x1 + 0.05 : $x2 - 0.05}]
        foreach fraction {0.2 0.5 0.8} {
            set y [expr {$low + $fraction * ($high - $low)}]
            rect m1 $side [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        }
    }
    lassign [lindex [gates_at $geometry top] 0] x top
    lassign [lindex [gates_at $geometry bottom] 0] x bottom
    via 1 2 $x [expr {$top + 0.045}]
    via 1 2 $x [expr {$bottom - 0.045}]
    vstrap m2 $x [expr {$bottom - 0.045}] [expr {$top + 0.045}] 0.32
    return [list $x [expr {$top + 0.045}]]
}

proc draw::begin {cell} {
    variable top $cell
    load $cell
    units microns
    snap internal
    drc off
}

proc draw::write {cell} {
    select top cell
    file mkdir build/gds
    gds write build/gds/$cell.gds
}

# A script that fails must stop make, so an error leaves Magic with status 1.
proc draw::run {body} {
    if {[catch {uplevel #0 $body}]} {
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
