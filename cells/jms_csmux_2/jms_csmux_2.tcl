# jms_csmux_2 layout

source frame/frame.tcl
source cells/csmux/csmux.tcl

csmux::draw jms_csmux_2 13 2
