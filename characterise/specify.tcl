# Verilog specify writer

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_read.tcl]
source [file join $here cells.tcl]

namespace eval specify {
    # table point of every delay: rows and columns counted from 0
    variable slew_index 1
    variable load_index 1
}

# Modules of the functions file as a dictionary: name to line, ports and a
# dictionary of each port's direction and line.
proc specify::modules {functions text} {
    set modules {}
    set current ""
    set number 0
    foreach line [split $text "\n"] {
        incr number

        # module header, all on one line
        if {[regexp {^\s*module\M} $line]} {
            if {$current ne ""} {
                error "$functions:$number: module inside module $current"
            }
            if {![regexp {^\s*module\s+(\w+)\s*\(([^()]*)\)\s*;\s*$} $line -> current list]} {
                error "$functions:$number: module header not understood"
            }
            if {[dict exists $modules $current]} {
                error "$functions:$number: module $current given twice"
            }
            set ports [lmap port [split $list ,] {string trim $port}]
            if {$ports eq {{}}} {set ports {}}
            foreach port $ports {
                if {![regexp {^\w+$} $port]} {
                    error "$functions:$number: port '$port' of module $current not understood"
                }
            }
            dict set modules $current [dict create line $number ports $ports directions {}]
            continue
        }

        # port directions
        if {[regexp {^\s*(input|output|inout)\M} $line]} {
            if {$current eq ""} {
                error "$functions:$number: port declaration outside a module"
            }
            if {![regexp {^\s*(input|output|inout)\s+([\w\s,]+);\s*$} $line -> direction list]} {
                error "$functions:$number: port declaration not understood"
            }
            set directions [dict get $modules $current directions]
            foreach port [split $list ,] {
                set port [string trim $port]
                if {$port ni [dict get $modules $current ports]} {
                    error "$functions:$number: $port is no port of module $current"
                }
                if {[dict exists $directions $port]} {
                    error "$functions:$number: port $port of module $current declared twice"
                }
                dict set directions $port [list $direction $number]
            }
            dict set modules $current directions $directions
            continue
        }

        # end of module, with a direction for every port
        if {[regexp {^\s*endmodule\M} $line]} {
            if {$current eq ""} {
                error "$functions:$number: endmodule outside a module"
            }
            foreach port [dict get $modules $current ports] {
                if {![dict exists $modules $current directions $port]} {
                    error "$functions:$number: port $port of module $current has no direction"
                }
            }
            set current ""
        }
    }
    if {$current ne ""} {
        error "$functions: module $current has no endmodule"
    }
    if {[dict size $modules] == 0} {
        error "$functions: no module"
    }
    return $modules
}

# specify lines of one cell from its Liberty group and its module
proc specify::block {cell_group module liberty functions} {
    variable slew_index
    variable load_index
    set cell [lindex $cell_group 1 0]
    set directions [dict get $module directions]

    # pins against ports, both ways
    set pins {}
    foreach pin [libread::children $cell_group pin] {
        set name [lindex $pin 1 0]
        set at [libread::line $pin]
        if {![dict exists $directions $name]} {
            error "$liberty:$at: pin $name of cell $cell is no port of module $cell in $functions"
        }
        lassign [dict get $directions $name] direction line
        set stated [libread::attribute $pin direction]
        if {$stated ne $direction} {
            error "$liberty:[libread::line $pin direction]: pin $name of cell $cell has direction '$stated', $functions:$line declares it $direction"
        }
        lappend pins $name
    }
    foreach port [dict get $module ports] {
        if {$port ni $pins} {
            error "$liberty: cell $cell has no pin $port, a port of module $cell at $functions:[dict get $module line]"
        }
    }

    # one path per timing arc
    set lines {}
    foreach pin [libread::children $cell_group pin] {
        set output [lindex $pin 1 0]
        set arcs {}
        foreach timing [libread::children $pin timing] {
            set at [libread::line $timing]
            if {[lindex [dict get $directions $output] 0] ni {output inout}} {
                error "$liberty:$at: timing group on pin $output of cell $cell, which is no output of module $cell in $functions"
            }
            set related [libread::attribute $timing related_pin]
            if {![dict exists $directions $related] || [lindex [dict get $directions $related] 0] ni {input inout}} {
                error "$liberty:[libread::line $timing related_pin]: related_pin '$related' of cell $cell is no input of module $cell in $functions"
            }
            if {[dict exists $arcs $related]} {
                error "$liberty:$at: second timing group from $related to $output in cell $cell (first at line [dict get $arcs $related])"
            }
            dict set arcs $related $at
            set delays {}
            foreach kind {cell_rise cell_fall} {
                set tables [libread::children $timing $kind]
                if {[llength $tables] != 1} {
                    error "$liberty:$at: timing group from $related to $output in cell $cell has [llength $tables] $kind tables, 1 needed"
                }
                set value [lindex [libread::values [lindex $tables 0]] $slew_index $load_index]
                if {![libread::number $value]} {
                    error "$liberty:[libread::line [lindex $tables 0]]: $kind from $related to $output in cell $cell has no number at row [expr {$slew_index + 1}], column [expr {$load_index + 1}]"
                }
                lappend delays [format %.4f $value]
            }
            lappend lines "        ($related => $output) = ([join $delays {, }]);"
        }
    }

    # Both pins of a legal pair need their paths, because a simulator passes a
    # change on an input without one to the outputs at once.
    if {[dict exists $::cells $cell pairs]} {
        foreach {lead partner} [dict get $::cells $cell pairs] {
            set timed {}
            foreach pin [list $lead $partner] {
                if {[lsearch -glob $lines "        ($pin => *"] >= 0} {lappend timed $pin}
            }
            if {[llength $timed] == 1} {
                set missing [expr {$timed eq $lead ? $partner : $lead}]
                error "$liberty: cell $cell has a timing arc from $timed and none from $missing, the other pin of its pair"
            }
        }
    }
    return $lines
}

proc specify::main {functions liberty output} {
    variable slew_index
    variable load_index
    if {![file isfile $functions] || ![file readable $functions]} {
        error "$functions: cannot read functions file"
    }
    set channel [open $functions]
    set text [read $channel]
    close $channel

    # every module with ports needs its cell
    set modules [specify::modules $functions $text]
    set cells {}
    dict for {name module} $modules {
        if {[llength [dict get $module ports]] > 0} {lappend cells $name}
    }
    set library [libread::parse $liberty $cells]

    set lines [list "// Junction mux slices: cell models" \
        "// Generated by characterise/specify.tcl from verilog/jms_functions.v and" \
        "// [file tail $liberty]; do not edit.  Each delay is the cell_rise and cell_fall" \
        "// of that Liberty at row [expr {$slew_index + 1}] of the input transition index and" \
        "// column [expr {$load_index + 1}] of the cell's load index."]

    # the source's own title line gives way to the header above
    set body [split [string trimright $text] "\n"]
    if {[string match "//*" [lindex $body 0]]} {set body [lrange $body 1 end]}
    foreach line $body {
        if {[regexp {^\s*module\s+(\w+)} $line -> module]} {
            set current $module
        }
        if {[regexp {^\s*endmodule} $line] && $current in $cells} {
            set cell [lindex [libread::children $library cell $current] 0]
            set block [specify::block $cell [dict get $modules $current] $liberty $functions]
            if {[llength $block] > 0} {
                lappend lines "" "    specify" {*}$block "    endspecify"
            }
        }
        lappend lines $line
    }
    set channel [open $output w]
    puts $channel [join $lines "\n"]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh characterise/specify.tcl FUNCTIONS LIBERTY OUTPUT"
        exit 1
    }
    if {[catch {specify::main {*}$argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
