# Pin access check

source [file join [file dirname [info script]] frame.tcl]

namespace eval pins {}

# parse MACRO, PIN, USE and Metal1 RECT statements
proc pins::read_lef {path} {
    if {![file readable $path]} {
        error "cannot read LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set macros [dict create]
    set macro ""
    set pin ""
    set layer ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                dict set macros $macro width ""
                dict set macros $macro pins [dict create]
            }
            SIZE {
                if {$macro eq "" || [llength $words] < 4 || ![string is double -strict [lindex $words 1]]} {
                    error "$path:$number: bad SIZE line"
                }
                dict set macros $macro width [lindex $words 1]
            }
            PIN {
                set pin [lindex $words 1]
                dict set macros $macro pins $pin [dict create use "" rects {}]
            }
            USE {
                if {$pin ne ""} {
                    dict set macros $macro pins $pin use [string trimright [lindex $words 1] ";"]
                }
            }
            LAYER {
                set layer [string trimright [lindex $words 1] ";"]
            }
            RECT {
                if {$pin ne "" && $layer eq "Metal1"} {
                    set box [lrange $words 1 4]
                    foreach value $box {
                        if {![string is double -strict $value]} {
                            error "$path:$number: bad RECT line"
                        }
                    }
                    set rects [dict get $macros $macro pins $pin rects]
                    lappend rects $box
                    dict set macros $macro pins $pin rects $rects
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {set pin ""}
                if {[lindex $words 1] eq $macro} {set macro ""}
            }
            OBS {
                set pin ""
            }
        }
    }
    if {[dict size $macros] == 0} {
        error "$path holds no MACRO"
    }
    return $macros
}

# true where a Via1 and its enclosure fit inside one rectangle at x y
proc pins::fits {rects x y} {
    set short [expr {$frame::via1 / 2.0 + $frame::via1_enclosure}]
    set long [expr {$frame::via1 / 2.0 + $frame::via1_endcap}]
    set tolerance 1e-6
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        foreach {half_x half_y} [list $short $long $long $short] {
            if {$x0 <= $x - $half_x + $tolerance && $x1 >= $x + $half_x - $tolerance
                && $y0 <= $y - $half_y + $tolerance && $y1 >= $y + $half_y - $tolerance} {
                return 1
            }
        }
    }
    return 0
}

# access points of one pin inside a cell of the given width
proc pins::access_points {rects width} {
    set points {}
    for {set column 0} {[frame::vtrack $column] < $width} {incr column} {
        set x [frame::vtrack $column]
        for {set row 0} {[frame::htrack $row] <= $frame::pin_top + 1e-6} {incr row} {
            set y [frame::htrack $row]
            if {$y < $frame::pin_bottom - 1e-6} {continue}
            if {[pins::fits $rects $x $y]} {
                lappend points [list [format %.2f $x] [format %.2f $y]]
            }
        }
    }
    return $points
}

# check every signal pin; returns a list of failure lines
proc pins::check {path} {
    set failures {}
    set macros [pins::read_lef $path]
    dict for {macro data} $macros {
        set width [dict get $data width]
        if {$width eq ""} {
            lappend failures "$macro: no SIZE"
            continue
        }
        dict for {pin info} [dict get $data pins] {
            if {[dict get $info use] ne "SIGNAL"} {continue}
            set points [pins::access_points [dict get $info rects] $width]
            if {[llength $points] < 2} {
                lappend failures "$macro/$pin: [llength $points] Via1 access points, at least 2 needed"
            }
        }
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [lindex $argv 0]
    if {[catch {pins::check $path} failures]} {
        puts stderr "error: check_pins: $failures"
        exit 2
    }
    foreach failure $failures {
        puts stderr "error: $path: $failure"
    }
    if {[llength $failures] > 0} {exit 1}
    puts "pins: every signal pin of $path has two Via1 access points"
}
