# jms_tap_1 layout

source frame/frame.tcl

frame::begin jms_tap_1 1
property LEFclass "CORE WELLTAP"

# ties on both rails
set half $frame::tie_half
set middle [expr {$frame::site_width / 2.0}]
frame::rect nsd 0 [expr {$frame::height - $half}] $frame::site_width [expr {$frame::height + $half}]
frame::contact nsc $middle $frame::height

# Between tapless cells the substrate tie's pSD stands alone and must reach
# the 0.25 um2 of pSD.k, so the tie runs 0.08 um past both side edges.  Kit
# neighbours overlap it with their own tie, and tapless neighbours keep their
# NMOS 0.21 um above it.
set overhang 0.08
frame::rect psd -$overhang -$half [expr {$frame::site_width + $overhang}] $half
frame::contact psc $middle 0

frame::finish {VDD VSS}
