# jms_tap_1 layout

source frame/frame.tcl

frame::begin jms_tap_1 1
property LEFclass "CORE WELLTAP"

# ties on both rails, one contact a site
set half $frame::tie_half
set width $frame::width
frame::rect nsd 0 [expr {$frame::height - $half}] $width [expr {$frame::height + $half}]
frame::rect psd 0 -$half $width $half
for {set x [frame::vtrack 0]} {$x < $width} {set x [expr {$x + $frame::vtrack_pitch}]} {
    frame::contact nsc $x $frame::height
    frame::contact psc $x 0
}

frame::finish {VDD VSS}
