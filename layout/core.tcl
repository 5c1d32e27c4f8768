# core: the M1 and M2 loop, its cascodes, bias sources and capacitor devices, from the sizing output

source [file join [file dirname [info script]] rows.tcl]

rows::run {
    rows::begin core
    set sizes [rows::read_sizes build/sizing/core_sizes.json core]
    rows::read_netlist build/netlist/core.spice core $sizes

    # M1 and M2 in one centroid row on the shared edge, CA beside it next to node A's column
    set loop [rows::centroid M1 M2]
    rows::dummy DUMMY_L [lindex $loop 0]
    rows::dummy DUMMY_R [lindex $loop end]
    set plan [list [concat [rows::instances CA] DUMMY_L $loop DUMMY_R]]

    # the devices of node A next to its column, those of node B further right
    lappend plan [concat [rows::instances MB1] [rows::instances M2C] [rows::instances MPARK] \
                         [rows::instances M1C] [rows::instances MB2]]
    lappend plan {*}[rows::chunks [rows::instances CB] 8]
    lappend plan {*}[rows::chunks [rows::instances CG] 8]

    set y -0.6
    foreach row $plan {
        set y [rows::place_row $row $y]
        set y [rows::channel $y]
    }

    rows::finish {VDD VSS ENB IN NA VPB VG2 VC1 VC2} {IN NA} 0
    rows::write core
}
