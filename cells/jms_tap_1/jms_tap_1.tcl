# jms_tap_1 layout

source frame/frame.tcl

# Two sites wide: between tapless cells the substrate tie's pSD stands alone
# and needs the 0.25 um2 of pSD.k, which one site (0.19 um2) does not give.
frame::begin jms_tap_1 2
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
