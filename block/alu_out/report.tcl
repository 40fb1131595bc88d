# ALU output block: flow summary
#
# Usage: tclsh report.tcl FINISH_REPORT ROUTE_LOG
# Prints the block's slack, clock period and violations from the flow's
# final report and the detailed router's log, and fails when the block
# misses timing or leaves a violation.

namespace eval blockreport {}

proc blockreport::read_file {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the body of one section of the finish report, up to the next rule of '='
proc blockreport::section {path text title} {
    set start [string first "\nfinish $title\n" "\n$text"]
    if {$start < 0} {
        error "$path: no section 'finish $title'"
    }
    set body [string range $text [expr {$start + [string length "finish $title\n"]}] end]
    set end [string first "\n======" $body]
    if {$end >= 0} {
        set body [string range $body 0 $end]
    }
    return $body
}

proc blockreport::number {path title value} {
    if {![string is double -strict $value] || ![expr {$value == $value}]} {
        error "$path: '$value' in section 'finish $title' is no number"
    }
    return $value
}

# one value after a fixed prefix of a line, alone in its section
proc blockreport::value {path text title pattern} {
    set body [blockreport::section $path $text $title]
    set found [regexp -all -inline -line "^$pattern\\s*(\\S+)\\s*\$" $body]
    if {[llength $found] != 2} {
        error "$path: section 'finish $title' has [expr {[llength $found] / 2}] lines '$pattern' where one is expected"
    }
    blockreport::number $path $title [lindex $found 1]
}

# slack and corner of the one path of a report_checks section
proc blockreport::path {path text title} {
    set body [blockreport::section $path $text $title]
    set corners [regexp -all -inline -line {^Corner: (\S+)\s*$} $body]
    set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $body]
    if {[llength $corners] != 2 || [llength $slacks] != 3} {
        error "$path: section 'finish $title' does not hold exactly one path with its corner and slack"
    }
    list [blockreport::number $path $title [lindex $slacks 1]] [lindex $corners 1]
}

# Read both files into a dict of figures
proc blockreport::figures {finish_path route_path} {
    set text [blockreport::read_file $finish_path]
    lassign [blockreport::path $finish_path $text {report_checks -path_delay max}] setup setup_corner
    lassign [blockreport::path $finish_path $text {report_checks -path_delay min}] hold hold_corner
    set figures [dict create setup $setup setup_corner $setup_corner hold $hold hold_corner $hold_corner]
    dict set figures tns [blockreport::value $finish_path $text report_tns {tns max}]
    set body [blockreport::section $finish_path $text report_clock_min_period]
    if {![regexp -line {^clk period_min = (\S+) fmax = (\S+)\s*$} $body -> period fmax]} {
        error "$finish_path: section 'finish report_clock_min_period' has no line for clk"
    }
    dict set figures period [blockreport::number $finish_path report_clock_min_period $period]
    foreach {key title pattern} {
        slew max_slew_violation_count {max slew violation count}
        capacitance max_cap_violation_count {max cap violation count}
        fanout max_fanout_violation_count {max fanout violation count}
    } {
        dict set figures $key [blockreport::value $finish_path $text $title $pattern]
    }

    # the router's count after its last iteration
    set log [blockreport::read_file $route_path]
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$} $log]
    if {[llength $counts] == 0} {
        error "$route_path: no count of violations from the detailed router"
    }
    if {![regexp {Took \d+ seconds: detailed_route} $log]} {
        error "$route_path: the detailed router did not finish"
    }
    set last [lindex $counts end]
    if {![string is integer -strict $last]} {
        error "$route_path: violation count '$last' is no number"
    }
    dict set figures route $last
    return $figures
}

# what the block misses, one line each
proc blockreport::misses {figures} {
    set misses {}
    foreach {key what} {setup "setup slack" hold "hold slack" tns "total negative slack"} {
        if {[dict get $figures $key] < 0} {
            lappend misses "$what [dict get $figures $key] ns"
        }
    }
    foreach {key what} {route "router violations" slew "slew violations"
                        capacitance "capacitance violations" fanout "fanout violations"} {
        if {[dict get $figures $key] > 0} {
            lappend misses "[dict get $figures $key] $what"
        }
    }
    return $misses
}

proc blockreport::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh report.tcl FINISH_REPORT ROUTE_LOG"
        return 2
    }
    if {[catch {blockreport::figures {*}$arguments} figures]} {
        puts stderr "error: $figures"
        return 1
    }
    dict with figures {
        puts "alu_out: setup slack $setup ns ($setup_corner), hold slack $hold ns ($hold_corner), clock period at least $period ns"
        puts "alu_out: $route router violations, $slew slew, $capacitance capacitance and $fanout fanout violations"
    }
    set misses [blockreport::misses $figures]
    if {[llength $misses] > 0} {
        puts stderr "error: alu_out misses: [join $misses {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [blockreport::main $argv]
}
