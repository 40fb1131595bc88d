# Clocked-inverter mux generator

source frame/frame.tcl
source cells/csmux/csmux.tcl

# metal of one net beside a rectangle of another, 1.00 to 1.16 um high
proc csmux_beside {gap} {
    set x0 [expr {1.0 + $gap}]
    list [list 0.5 1.0 1.0 1.16 B] [list $x0 1.0 [expr {$x0 + 0.5}] 1.16 B]
}

test csmux-fingers-1 {two fingers a branch, the count the row draws} -body {
    csmux::check_fingers 2
} -result {}

test csmux-fingers-2 {three fingers a branch are refused} -body {
    csmux::check_fingers 3
} -returnCodes error -result {csmux: 3 fingers a branch, the row draws 2}

test csmux-fingers-3 {one finger a branch is refused} -body {
    csmux::check_fingers 1
} -returnCodes error -result {csmux: 1 fingers a branch, the row draws 2}

test csmux-fingers-4 {a missing finger count is refused} -body {
    csmux::check_fingers ""
} -returnCodes error -result {csmux: finger count "" is no whole number}

test csmux-fingers-5 {a finger count with a stray character is refused} -body {
    csmux::check_fingers 2x
} -returnCodes error -result {csmux: finger count "2x" is no whole number}

test csmux-sites-1 {sites at two fingers a branch} -body {
    csmux::sites 2
} -result 13

test csmux-fit-1 {two fingers fit 13 sites} -body {
    format %.2f [dict get [csmux::plan 2 13] width]
} -result {6.24}

test csmux-fit-2 {two fingers do not fit 12 sites} -body {
    csmux::plan 2 12
} -returnCodes error -result {csmux: 2 fingers a branch need 13 sites, not 12}

test csmux-fit-3 {a site count with a stray character is refused} -body {
    csmux::plan 2 13x
} -returnCodes error -result {csmux: site count "13x" is no whole number}

test csmux-columns-1 {each data gate one poly pitch from its select gate, XN one contacted pitch wide} -body {
    set columns [dict get [csmux::plan 2 13] columns]
    set pitches {}
    foreach {left right} {data1 select1 select1 select2 select2 data2 data3 select3 select3 select4 select4 data4} {
        lappend pitches [format %.3f [expr {[dict get $columns $right] - [dict get $columns $left]}]]
    }
    set pitches
} -result {0.310 0.510 0.310 0.310 0.510 0.310}

test csmux-columns-2 {the break widens until the S_N pin starts at its contact} -body {
    set least [csmux::place 0]
    set columns [dict get [csmux::plan 2 13] columns]
    list [format %.3f [expr {[dict get $columns data3] - [dict get $least data3]}]] \
        [format %.3f [dict get $columns select_bar_cut]]
} -result {0.275 4.585}

test csmux-columns-3 {a wider cell widens the break no further} -body {
    set narrow [dict get [csmux::plan 2 13] columns]
    set wide [dict get [csmux::plan 2 14] columns]
    format %.3f [expr {[dict get $wide data3] - [dict get $narrow data3]}]
} -result {0.000}

test csmux-room-1 {A1 fits beside the XN contacts with the select gates 40 nm nearer} -body {
    set saved $csmux::gate_pitch
    set csmux::gate_pitch [expr {$saved - 0.04}]
    dict exists [csmux::place 0] descent2
} -cleanup {
    set csmux::gate_pitch $saved
} -result 1

test csmux-room-2 {A1 has no room with the select gates 45 nm nearer} -body {
    set saved $csmux::gate_pitch
    set csmux::gate_pitch [expr {$saved - 0.045}]
    csmux::place 0
} -cleanup {
    set csmux::gate_pitch $saved
} -returnCodes error -result {csmux: no room for A1 beside the XN contacts}

test csmux-clear-1 {another net exactly the metal1 spacing away} -body {
    lassign [csmux_beside 0.18] shape other
    csmux::clear B [list [lrange $shape 0 3]] [list [list 0 1.0 0.5 1.16 B] [lreplace $other 4 4 C]] 4.0
} -result 1

test csmux-clear-2 {another net 5 nm nearer than the spacing} -body {
    lassign [csmux_beside 0.175] shape other
    csmux::clear B [list [lrange $shape 0 3]] [list [list 0 1.0 0.5 1.16 B] [lreplace $other 4 4 C]] 4.0
} -result 0

test csmux-clear-3 {a shape that touches no metal of its net} -body {
    csmux::clear B {{0.5 1.0 1.0 1.16}} {{2.0 1.0 2.5 1.16 B}} 4.0
} -result 0

test csmux-clear-4 {a shape that touches another net} -body {
    csmux::clear B {{0.5 1.0 1.0 1.16}} {{0 1.0 0.5 1.16 B} {1.0 1.0 1.5 1.16 C}} 4.0
} -result 0

test csmux-clear-5 {a shape in the side margin} -body {
    csmux::clear B {{0.085 1.0 0.5 1.16}} {{0.4 1.0 1.0 1.16 B}} 4.0
} -result 0

test csmux-clear-6 {a garbled shape fails} -body {
    csmux::clear B {{0.5 1.0 1,0 1.16}} {{0 1.0 0.5 1.16 B}} 4.0
} -returnCodes error -result {csmux: bad shape "0.5 1.0 1,0 1.16"}

test csmux-clear-7 {a shape with a coordinate missing fails} -body {
    csmux::clear B {{0.5 1.0 1.0}} {{0 1.0 0.5 1.16 B}} 4.0
} -returnCodes error -result {csmux: bad shape "0.5 1.0 1.0"}

test csmux-bridge-1 {the nearer of two lanes, below listed first} -body {
    csmux::bridge B {1.0 1.5 1.7 1.8} {{1.0 0.9 2.0 1.06 B} {1.0 2.0 2.0 2.16 B}}
} -result {{1.0 1.8 1.7 2.0}}

test csmux-bridge-2 {the nearer of two lanes, above listed first} -body {
    csmux::bridge B {1.0 1.5 1.7 1.8} {{1.0 2.0 2.0 2.16 B} {1.0 0.9 2.0 1.06 B}}
} -result {{1.0 1.8 1.7 2.0}}

test csmux-bridge-3 {a lane too little under the pin for a metal1 width} -body {
    csmux::bridge B {1.0 1.5 1.7 1.8} {{1.55 2.0 2.0 2.16 B}}
} -result none

test csmux-pin-1 {pins of jms_csmux_2} -body {
    set plan [csmux::plan 2 13]
    set metal [concat [dict get $plan rails] [dict get $plan metal]]
    set found {}
    foreach net {XN S A0 A1 S_N} {
        lassign [csmux::place_pin $net [dict get $csmux::pin_options $net] \
                     [dict get $plan anchors $net] $metal 6.24] points pin extra
        foreach shape [list $pin {*}$extra] {lappend metal [list {*}$shape $net]}
        lappend found $net [lmap point $points {lmap value $point {format %.2f $value}}]
    }
    set found
} -result {XN {{1.68 1.89} {1.68 2.31}} S {{0.72 1.89} {1.20 1.89}} A0 {{5.52 2.73} {6.00 2.73}} A1 {{2.64 1.05} {3.12 1.05}} S_N {{4.56 1.89} {5.04 1.89}}}

test csmux-pin-2 {no clear place for a pin fails} -body {
    csmux::place_pin B {{h 2}} 1.0 {{0.0 0.0 4.0 3.78 C}} 4.0
} -returnCodes error -result {csmux: no clear place for pin B}

test csmux-pin-3 {a garbled pin shape fails} -body {
    csmux::place_pin B {{d 2}} 1.0 {{0 1.0 0.5 1.16 B}} 4.0
} -returnCodes error -result {csmux: pin shape "d 2" is neither h ROW nor v ROW ROW}
