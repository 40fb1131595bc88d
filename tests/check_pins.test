# Pin access check

source frame/check_pins.tcl

proc pin_failures {path} {
    lsort [dict get [pins::check $path tests/cases/lef/pins.cdl] failures]
}

# run the command line on a case; the CDLs default to that of jms_mux2_1
proc pins_run {name args} {
    set path tests/cases/lef/pins/$name.lef
    if {[llength $args] == 0} {set args cells/jms_mux2_1/jms_mux2_1.cdl}
    set code [catch {exec tclsh frame/check_pins.tcl $path {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [string map [list $path FILE] $output]
}

test pins-1 {rectangle of exactly the Via1 enclosure at two points passes} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] *probe_1/EXACT*
} -result {}

test pins-2 {5 nm short of the enclosure leaves one point} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] *probe_1/SHORT*
} -result {{tests/cases/lef/pins.lef:18: probe_1/SHORT: 1 Via1 access points, at least 2 needed}}

test pins-3 {horizontal pin over two vertical tracks passes} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] *probe_1/FLAT*
} -result {}

test pins-4 {a point above the pin band does not count} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] *probe_1/TOP*
} -result {{tests/cases/lef/pins.lef:36: probe_1/TOP: 1 Via1 access points, at least 2 needed}}

test pins-5 {the top of the band counts} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] *probe_1/HIGH*
} -result {}

test pins-6 {supply pins need no access points} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] *probe_1/V*
} -result {}

test pins-7 {LEF without a macro fails} -body {
    pin_failures tests/cases/lef/empty.lef
} -result {{tests/cases/lef/empty.lef: no MACRO for cell probe_1 of tests/cases/lef/pins.cdl}}

test pins-8 {garbled RECT fails} -body {
    pins::check tests/cases/lef/bad_rect.lef tests/cases/lef/pins.cdl
} -returnCodes error -result {tests/cases/lef/bad_rect.lef:11: bad RECT line: RECT 0.615 1.325 0.825 ;}

test pins-9 {missing LEF fails} -body {
    pins::check tests/cases/lef/absent.lef tests/cases/lef/pins.cdl
} -returnCodes error -result {tests/cases/lef/absent.lef: not found or unreadable}

test pins-10 {every cell of the committed library against its schematic} -body {
    set code [catch {exec tclsh frame/check_pins.tcl lef/jms.lef {*}[lsort [glob cells/*/*.cdl]] 2>@1} output]
    list $code $output
} -result {0 {pins: lef/jms.lef: every cell (4) matches its schematic, and every signal pin (13) has two Via1 access points or more}}

test pins-11 {the one-cell copy of the library passes} -body {
    pins_run mux2_1
} -result {0 {pins: FILE: every cell (1) matches its schematic, and every signal pin (4) has two Via1 access points or more}}

# the issue's worst case: lef/jms.lef cut or short of a line
test pins-12 {lef/jms.lef cut just after END A0} -body {
    pins_run cut_after_a0 {*}[lsort [glob cells/*/*.cdl]]
} -result {1 {error: FILE: MACRO jms_mux2_1 not closed by END jms_mux2_1}}

test pins-13 {line PIN A1 deleted} -body {
    pins_run a1_deleted
} -result {1 {error: FILE:31: unexpected line in MACRO jms_mux2_1: DIRECTION INPUT ;}}

test pins-14 {USE line of A1 deleted} -body {
    pins_run use_deleted
} -result {1 {error: FILE:38: PIN A1 has no USE}}

# garbled copies of jms_mux2_1, one or more for each kind of mutation
test pins-15 {line deleted: SITE} -body {
    pins_run site_deleted
} -result {1 {error: FILE:76: MACRO jms_mux2_1 has no SITE}}

test pins-16 {miss: an OBS rectangle deleted passes} -body {
    pins_run obs_rect_deleted
} -result {0 {pins: FILE: every cell (1) matches its schematic, and every signal pin (4) has two Via1 access points or more}}

test pins-16b {miss: the LAYER line of the OBS Metal1 deleted passes} -body {
    pins_run obs_layer_deleted
} -result {0 {pins: FILE: every cell (1) matches its schematic, and every signal pin (4) has two Via1 access points or more}}

test pins-17 {truncated inside the rectangle of A1} -body {
    pins_run truncated
} -result {1 {error: FILE:37: bad RECT line: RECT 2.535 0.905 2.745 1.6}}

test pins-18 {line doubled: END A0} -body {
    pins_run end_twice
} -result {1 {error: FILE:31: END A0 does not close MACRO jms_mux2_1}}

test pins-19 {number replaced: a letter in the height} -body {
    pins_run not_a_number
} -result {1 {error: FILE:10: bad SIZE line: SIZE 4.320 BY 3.7a0 ;}}

test pins-20 {tokens swapped: y values of the VDD rectangle} -body {
    pins_run rail_swapped
} -result {1 {error: FILE:55: RECT corners out of order, x0 < x1 and y0 < y1 needed: RECT 0.000 4.000 4.320 3.560 ;}}

test pins-21 {miss: two values of an OBS rectangle swapped, still in order and inside the cell, pass} -body {
    pins_run obs_rect_swapped
} -result {0 {pins: FILE: every cell (1) matches its schematic, and every signal pin (4) has two Via1 access points or more}}

test pins-22 {pin renamed: A1 made A2} -body {
    pins_run pin_renamed
} -result {1 {error: FILE:31: PIN jms_mux2_1/A2 is no port of cells/jms_mux2_1/jms_mux2_1.cdl
error: FILE:6: MACRO jms_mux2_1 has no PIN for port A1 of cells/jms_mux2_1/jms_mux2_1.cdl}}

test pins-23 {stray character after USE SIGNAL} -body {
    pins_run stray_character
} -result {1 {error: FILE:33: bad USE line: USE SIGNALx ;}}

test pins-24 {empty file} -body {
    pins_run empty
} -result {1 {error: FILE: file is empty}}

# pins against the schematic
test pins-25 {output given as an input} -body {
    pins_run direction
} -result {1 {error: FILE:13: PIN jms_mux2_1/X is DIRECTION INPUT, expected OUTPUT from cells/jms_mux2_1/jms_mux2_1.cdl}}

test pins-26 {input without its gate area} -body {
    pins_run antenna
} -result {1 {error: FILE:22: PIN jms_mux2_1/A0 has no ANTENNAGATEAREA}}

test pins-27 {pin twice} -body {
    pins_run pin_twice
} -result {1 {error: FILE:49: PIN S given twice in MACRO jms_mux2_1, first on line 40}}

test pins-28 {pin 5 nm past the right edge} -body {
    pins_run outside
} -result {1 {error: FILE:19: RECT 3.975 1.325 4.325 2.455 of PIN jms_mux2_1/X leaves the cell}}

test pins-29 {MACRO of no given schematic, and a schematic with no MACRO} -body {
    pins_run mux2_1 cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:6: MACRO jms_mux2_1 is no cell of the schematics
error: FILE: no MACRO for cell jms_tap_1 of cells/jms_tap_1/jms_tap_1.cdl}}

test pins-30 {schematic given twice} -body {
    pins_run mux2_1 cells/jms_mux2_1/jms_mux2_1.cdl cells/jms_mux2_1/jms_mux2_1.cdl
} -result {1 {error: cells/jms_mux2_1/jms_mux2_1.cdl: cell jms_mux2_1 also in cells/jms_mux2_1/jms_mux2_1.cdl}}

test pins-31 {garbled schematic is named} -body {
    pins_run mux2_1 tests/cases/cdl/device_twice.cdl
} -result {1 {error: tests/cases/cdl/device_twice.cdl:14: device MN3 already used on line 13}}

test pins-32 {no schematic given} -body {
    set code [catch {exec tclsh frame/check_pins.tcl lef/jms.lef 2>@1} output]
    list $code [lindex [split $output "\n"] 0]
} -result {1 {usage: check_pins.tcl LEF CDL...}}

# the frame on jms_tap_1
test pins-33 {the one-cell copy of the tap passes} -body {
    pins_run tap cells/jms_tap_1/jms_tap_1.cdl
} -result {0 {pins: FILE: every cell (1) matches its schematic, and every signal pin (0) has two Via1 access points or more}}

test pins-34 {5 nm wider than one site} -body {
    pins_run tap_width cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:6: MACRO jms_tap_1 width 0.485 is no whole number of 0.48 um sites}}

test pins-35 {5 nm taller than the row} -body {
    pins_run tap_height cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:6: MACRO jms_tap_1 height 3.785, expected the row height 3.78}}

test pins-36 {origin moved} -body {
    pins_run tap_origin cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:6: MACRO jms_tap_1 ORIGIN 0.000 0.010, expected 0 0}}

test pins-37 {another site} -body {
    pins_run tap_site cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:12: SITE nokitSite in MACRO jms_tap_1, the library's cells sit on CoreSite}}

test pins-38 {ground pin as USE POWER} -body {
    pins_run tap_use cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:22: PIN jms_tap_1/VSS is USE POWER, expected GROUND}}

test pins-39 {supply pin without SHAPE ABUTMENT} -body {
    pins_run tap_shape cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:13: PIN jms_tap_1/VDD has no SHAPE ABUTMENT}}

test pins-40 {rectangle of no width} -body {
    pins_run tap_flat_rect cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:28: RECT corners out of order, x0 < x1 and y0 < y1 needed: RECT 0.480 -0.220 0.480 0.220 ;}}

test pins-41 {inf in a rectangle} -body {
    pins_run tap_infinite cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:28: bad RECT line: RECT 0.000 -0.220 inf 0.220 ;}}

test pins-42 {layer the kit does not have} -body {
    pins_run tap_layer cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:27: LAYER Metal9 is no layer of the kit's technology LEF}}

test pins-43 {PORT left open} -body {
    pins_run tap_port_open cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:20: END VDD inside the PORT of PIN VDD}}

test pins-44 {MACRO left open at the end of the file} -body {
    pins_run tap_macro_open cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE: MACRO jms_tap_1 not closed by END jms_tap_1}}

test pins-45 {statement the reader does not know} -body {
    pins_run tap_unknown cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:13: unexpected line in MACRO jms_tap_1: PROPERTY nokit 1 ;}}

test pins-46 {no END LIBRARY} -body {
    pins_run tap_no_end cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE: no END LIBRARY}}

test pins-47 {rectangle given twice} -body {
    pins_run tap_rect_twice cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:29: RECT given twice in LAYER Metal1, first on line 28}}

test pins-48 {line after END LIBRARY} -body {
    pins_run tap_after_end cells/jms_tap_1/jms_tap_1.cdl
} -result {1 {error: FILE:34: line after END LIBRARY: END jms_tap_1}}
