# Pin access check

source [file join [file dirname [info script]] frame.tcl]
source [file join [file dirname [info script]] lef_read.tcl]
source [file join [file dirname [info script]] check_cdl.tcl]

namespace eval pins {
    variable directions {I INPUT O OUTPUT B INOUT}
    variable uses {VDD POWER VSS GROUND}
    variable tolerance 1e-6
}

# true where a Via1 and its enclosure fit inside one rectangle at x y
proc pins::fits {rects x y} {
    variable tolerance
    set short [expr {$frame::via1 / 2.0 + $frame::via1_enclosure}]
    set long [expr {$frame::via1 / 2.0 + $frame::via1_endcap}]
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
    variable tolerance
    set points {}
    for {set column 0} {[frame::vtrack $column] < $width} {incr column} {
        set x [frame::vtrack $column]
        for {set row 0} {[frame::htrack $row] <= $frame::pin_top + $tolerance} {incr row} {
            set y [frame::htrack $row]
            if {$y < $frame::pin_bottom - $tolerance} {continue}
            if {[pins::fits $rects $x $y]} {
                lappend points [list [format %.2f $x] [format %.2f $y]]
            }
        }
    }
    return $points
}

# Metal1 rectangles of every PORT of one pin
proc pins::metal1 {pin} {
    set rects {}
    foreach port [dict get $pin ports] {
        foreach layer $port {
            if {[lindex $layer 0] eq "Metal1"} {
                lappend rects {*}[lindex $layer 1]
            }
        }
    }
    return $rects
}

# rectangles of a PORT or OBS that leave the cell, its rails' halves included
proc pins::outside {path owner shapes width} {
    variable tolerance
    set overhang [expr {$frame::rail_width / 2.0}]
    set bottom [expr {-$overhang - $tolerance}]
    set top [expr {$frame::height + $overhang + $tolerance}]
    set failures {}
    foreach shape $shapes {
        foreach rect [lindex $shape 1] {
            lassign $rect x0 y0 x1 y1 line
            if {$x0 < -$tolerance || $x1 > $width + $tolerance || $y0 < $bottom || $y1 > $top} {
                lappend failures "$path:$line: RECT $x0 $y0 $x1 $y1 of $owner leaves the cell"
            }
        }
    }
    return $failures
}

# check the cells of the schematics against a LEF library; returns the
# failures and the number of cells and signal pins checked
proc pins::check {path schematics} {
    variable directions
    variable uses
    variable tolerance

    # read the schematics
    set cells [dict create]
    foreach schematic $schematics {
        set cell [cdl::read $schematic]
        set name [dict get $cell cell]
        if {[dict exists $cells $name]} {
            return -code error -errorcode {JMS READ} \
                "$schematic: cell $name also in [dict get $cells $name path]"
        }
        dict set cell path $schematic
        dict set cells $name $cell
    }

    set macros [dict get [lef::read $path] macros]
    set failures {}
    set signals 0
    dict for {macro data} $macros {
        set line [dict get $data line]
        if {![dict exists $cells $macro]} {
            lappend failures "$path:$line: MACRO $macro is no cell of the schematics"
            continue
        }
        set schematic [dict get $cells $macro]
        set ports [dict get $schematic ports]

        # place in the row
        lassign [dict get $data size] width height
        set sites [expr {$width / $frame::site_width}]
        if {abs($height - $frame::height) > $tolerance} {
            lappend failures "$path:$line: MACRO $macro height $height, expected the row height $frame::height"
        }
        if {abs($sites - round($sites)) > $tolerance} {
            lappend failures "$path:$line: MACRO $macro width $width is no whole number of $frame::site_width um sites"
        }
        lassign [dict get $data origin] x y
        if {$x != 0 || $y != 0} {
            lappend failures "$path:$line: MACRO $macro ORIGIN $x $y, expected 0 0"
        }

        lappend failures {*}[pins::outside $path "the OBS of $macro" [dict get $data obs] $width]

        # pins against the schematic ports
        dict for {pin info} [dict get $data pins] {
            set pin_line [dict get $info line]
            foreach port [dict get $info ports] {
                lappend failures {*}[pins::outside $path "PIN $macro/$pin" $port $width]
            }
            if {$pin ni $ports} {
                lappend failures "$path:$pin_line: PIN $macro/$pin is no port of [dict get $schematic path]"
                continue
            }
            set direction [dict get $directions [dict get $schematic directions $pin]]
            if {[dict get $info direction] ne $direction} {
                lappend failures "$path:$pin_line: PIN $macro/$pin is DIRECTION [dict get $info direction], expected $direction from [dict get $schematic path]"
            }
            set use SIGNAL
            if {[dict exists $uses $pin]} {set use [dict get $uses $pin]}
            if {[dict get $info use] ne $use} {
                lappend failures "$path:$pin_line: PIN $macro/$pin is USE [dict get $info use], expected $use"
                continue
            }
            if {$use ne "SIGNAL"} {
                if {![dict exists $info shape] || [dict get $info shape] ne "ABUTMENT"} {
                    lappend failures "$path:$pin_line: PIN $macro/$pin has no SHAPE ABUTMENT"
                }
                continue
            }
            set antenna [expr {$direction eq "INPUT" ? "antennagatearea" : "antennadiffarea"}]
            if {![dict exists $info $antenna]} {
                lappend failures "$path:$pin_line: PIN $macro/$pin has no [string toupper $antenna]"
            }

            # signal pin access
            incr signals
            set points [pins::access_points [pins::metal1 $info] $width]
            if {[llength $points] < 2} {
                lappend failures "$path:$pin_line: $macro/$pin: [llength $points] Via1 access points, at least 2 needed"
            }
        }
        foreach port $ports {
            if {![dict exists $data pins $port]} {
                lappend failures "$path:$line: MACRO $macro has no PIN for port $port of [dict get $schematic path]"
            }
        }
    }
    dict for {cell schematic} $cells {
        if {![dict exists $macros $cell]} {
            lappend failures "$path: no MACRO for cell $cell of [dict get $schematic path]"
        }
    }
    dict create failures $failures cells [dict size $cells] signals $signals
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: check_pins.tcl LEF CDL..."
        exit 2
    }
    set path [lindex $argv 0]
    if {[catch {pins::check $path [lrange $argv 1 end]} result options]} {
        if {[dict get $options -errorcode] ne {JMS READ}} {
            set result "$path: check_pins stopped: $result"
        }
        puts stderr "error: $result"
        exit 1
    }
    foreach failure [dict get $result failures] {
        puts stderr "error: $failure"
    }
    if {[llength [dict get $result failures]] > 0} {exit 1}
    puts "pins: $path: every cell ([dict get $result cells]) matches its schematic, and every\
          signal pin ([dict get $result signals]) has two Via1 access points or more"
}
