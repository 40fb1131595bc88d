# Frame pin rules

source frame/frame.tcl

test frame-access-1 {two points on track crossings in the band} -body {
    frame::check_access A {{0.72 1.05} {0.72 1.47}}
} -result {}

test frame-access-2 {one access point is refused} -body {
    frame::check_access A {{0.72 1.47}}
} -returnCodes error -result {frame: pin A needs two Via1 access points}

test frame-access-3 {x 5 nm off the track is refused} -body {
    frame::check_access A {{0.725 1.47} {0.72 1.89}}
} -returnCodes error -match glob -result {*off the track grid}

test frame-access-4 {top of the band, 2.73 um, is taken} -body {
    frame::check_access A {{0.72 2.31} {0.72 2.73}}
} -result {}

test frame-access-5 {first track above the band is refused} -body {
    frame::check_access A {{0.72 2.73} {0.72 3.15}}
} -returnCodes error -match glob -result {*outside the pin band}

test frame-access-6 {first track below the band is refused} -body {
    frame::check_access A {{0.72 0.63} {0.72 1.05}}
} -returnCodes error -match glob -result {*outside the pin band}

test frame-track-1 {track positions} -body {
    lmap value [list [frame::vtrack 0] [frame::vtrack 3] [frame::htrack 0] [frame::htrack 4]] {format %.3f $value}
} -result {0.240 1.680 0.210 1.890}
