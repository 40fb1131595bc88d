# Routing tracks on the frame's grid

source [file join [file dirname [file normalize [info script]]] .. .. frame frame.tcl]

# The cells' pins sit on the frame's tracks, counted from the row origin,
# which the platform's tracks miss.
set row [lindex [[ord::get_db_block] getRows] 0]
lassign [$row getOrigin] row_x row_y
set units [[ord::get_db_block] getDbUnitsPerMicron]
set origin_x [expr {double($row_x) / $units}]
set origin_y [expr {double($row_y) / $units}]

proc track_offset {origin first pitch} {
    set offset [expr {fmod($origin + $first, $pitch)}]
    return [format %.3f $offset]
}
set offset_x [track_offset $origin_x $frame::vtrack_first $frame::vtrack_pitch]
set offset_y [track_offset $origin_y $frame::htrack_first $frame::htrack_pitch]

# every layer on both grids; the preferred direction takes its own
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $offset_x -x_pitch $frame::vtrack_pitch \
        -y_offset $offset_y -y_pitch $frame::htrack_pitch
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
