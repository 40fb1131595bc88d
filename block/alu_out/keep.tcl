# Keep the slice and its column drivers as the top places them

# The flow's dead-logic pass follows one driver of a net, so it would take
# the second three-state driver of every bus bit for dead, and the resizer
# would swap the stand-ins for smaller kit cells.  Their nets are kept too,
# because the resizer stops (RSZ-3006) when it can't buffer before a kept pin.
set kept [get_cells -quiet {bit*_* *_enbuf* *_buf8 cy_mux}]
if {[llength $kept] == 0} {
    error "keep.tcl: no slice instance found in the top"
}
set kept_nets [get_nets -of_objects [get_pins -of_objects $kept]]

# connect the rails first, because global connection skips a kept instance
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $kept
set_dont_touch $kept_nets
puts "keep.tcl: [llength $kept] instances and [llength $kept_nets] nets kept"
