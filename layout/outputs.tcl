# outputs: the BP and LP copies with their cascodes, from the sizing output

source [file join [file dirname [info script]] rows.tcl]

rows::run {
    rows::begin outputs

    # the BP copy's current returns along this track
    dict set rows::track_width IN 2.0
    set sizes [rows::read_sizes build/sizing/core_sizes.json outputs]
    rows::read_netlist build/netlist/outputs.spice outputs $sizes

    # copies in one centroid row on the shared edge, cascodes above
    set copies [rows::centroid MBP MLP]
    rows::dummy DUMMY_L [lindex $copies 0]
    rows::dummy DUMMY_R [lindex $copies end]

    set y -0.6
    foreach row [list [concat [rows::instances MBPC] [rows::instances MLPC]] \
                      [concat DUMMY_L $copies DUMMY_R]] {
        set y [rows::place_row $row $y]
        set y [rows::channel $y]
    }

    rows::finish {VSS IN NA VG2 VC1 VC2 BP LP} {IN NA} $y
    rows::write outputs
}
