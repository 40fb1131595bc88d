# ALU output block: flow summary

source block/alu_out/report.tcl

namespace eval breport {
    variable cases tests/cases/block_report
    variable folder [file join [tcltest::temporaryDirectory] block_report]
}
file delete -force $breport::folder
file mkdir $breport::folder

# a copy of a good case with the first place of each {old new} replaced; returns its path
proc breport::edited {source name changes} {
    variable folder
    set channel [open $source]
    set text [read $channel]
    close $channel
    foreach {old new} $changes {
        set at [string first $old $text]
        if {$at < 0} {
            error "$source holds no '$old'"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# run the summary as the Makefile does; returns exit code and output
proc breport::run {finish route} {
    set code [catch {exec tclsh block/alu_out/report.tcl $finish $route 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

set breport::finish $breport::cases/finish.rpt
set breport::route $breport::cases/route_log.txt

test block-report-1 {the good reports give every figure and pass} -body {
    breport::run $breport::finish $breport::route
} -result {0 {alu_out: setup slack 0.90 ns (slow), hold slack 0.75 ns (slow), clock period at least 4.10 ns
alu_out: 0 router violations, 0 slew, 0 capacitance and 0 fanout violations}}

# limits
test block-report-2 {a setup slack of zero passes} -body {
    set path [breport::edited $breport::finish zero_setup.rpt {{0.90   slack (MET)} {0.00   slack (MET)}}]
    lindex [breport::run $path $breport::route] 0
} -result 0

test block-report-3 {a setup slack just below zero fails} -body {
    set path [breport::edited $breport::finish negative_setup.rpt {{0.90   slack (MET)} {-0.01   slack (VIOLATED)}}]
    breport::run $path $breport::route
} -result {1 {alu_out: setup slack -0.01 ns (slow), hold slack 0.75 ns (slow), clock period at least 4.10 ns
alu_out: 0 router violations, 0 slew, 0 capacitance and 0 fanout violations
error: alu_out misses: setup slack -0.01 ns}}

test block-report-4 {a hold slack just below zero fails} -body {
    set path [breport::edited $breport::finish negative_hold.rpt {{0.75   slack (MET)} {-0.01   slack (VIOLATED)}}]
    lindex [split [lindex [breport::run $path $breport::route] 1] "\n"] end
} -result {error: alu_out misses: hold slack -0.01 ns}

test block-report-5 {a negative total slack fails} -body {
    set path [breport::edited $breport::finish negative_tns.rpt {{tns max 0.00} {tns max -0.01}}]
    lindex [split [lindex [breport::run $path $breport::route] 1] "\n"] end
} -result {error: alu_out misses: total negative slack -0.01 ns}

test block-report-6 {one fanout violation fails} -body {
    set path [breport::edited $breport::finish fanout.rpt {{max fanout violation count 0} {max fanout violation count 1}}]
    lindex [split [lindex [breport::run $path $breport::route] 1] "\n"] end
} -result {error: alu_out misses: 1 fanout violations}

test block-report-7 {one capacitance violation fails} -body {
    set path [breport::edited $breport::finish capacitance.rpt {{max cap violation count 0} {max cap violation count 1}}]
    lindex [split [lindex [breport::run $path $breport::route] 1] "\n"] end
} -result {error: alu_out misses: 1 capacitance violations}

test block-report-8 {one slew violation fails} -body {
    set path [breport::edited $breport::finish slew.rpt {{max slew violation count 0} {max slew violation count 1}}]
    lindex [split [lindex [breport::run $path $breport::route] 1] "\n"] end
} -result {error: alu_out misses: 1 slew violations}

# the router's last count is taken, in both orders
test block-report-9 {a last count of one fails after a count of zero} -body {
    set path [breport::edited $breport::route last_one.txt {{= 172.} {= 0.} {= 0.
Took} {= 1.
Took}}]
    lindex [split [lindex [breport::run $breport::finish $path] 1] "\n"] end
} -result {error: alu_out misses: 1 router violations}

test block-report-10 {a last count of zero passes after counts above zero} -body {
    lindex [breport::run $breport::finish $breport::route] 0
} -result 0

# missing and garbled input
test block-report-11 {a missing finish report fails} -body {
    breport::run [file join $breport::folder absent.rpt] $breport::route
} -result [list 1 "error: [file join $breport::folder absent.rpt]: no such file"]

test block-report-12 {a missing router log fails} -body {
    breport::run $breport::finish [file join $breport::folder absent.txt]
} -result [list 1 "error: [file join $breport::folder absent.txt]: no such file"]

test block-report-13 {a finish report without its hold path fails} -body {
    set path [breport::edited $breport::finish no_hold.rpt {{finish report_checks -path_delay min
} {finish report_checks -path_delay minimum
}}]
    breport::run $path $breport::route
} -result [list 1 "error: [file join $breport::folder no_hold.rpt]: no section 'finish report_checks -path_delay min'"]

test block-report-14 {a slack that is no number fails} -body {
    set path [breport::edited $breport::finish garbled_slack.rpt {{0.90   slack (MET)} {0.9B   slack (MET)}}]
    breport::run $path $breport::route
} -result [list 1 "error: [file join $breport::folder garbled_slack.rpt]: '0.9B' in section 'finish report_checks -path_delay max' is no number"]

test block-report-15 {a total slack printed twice fails} -body {
    set path [breport::edited $breport::finish tns_twice.rpt {{tns max 0.00} {tns max 0.00
tns max -1.00}}]
    breport::run $path $breport::route
} -result [list 1 "error: [file join $breport::folder tns_twice.rpt]: section 'finish report_tns' has 2 lines 'tns max' where one is expected"]

test block-report-16 {a router log without its closing line fails} -body {
    set path [breport::edited $breport::route not_finished.txt {{Took 90 seconds} {Stopped after 90 seconds}}]
    breport::run $breport::finish $path
} -result [list 1 "error: [file join $breport::folder not_finished.txt]: the detailed router did not finish"]

test block-report-17 {a router log without counts fails} -body {
    breport::run $breport::finish $breport::finish
} -result [list 1 "error: $breport::finish: no count of violations from the detailed router"]

test block-report-18 {an empty finish report fails} -body {
    close [open [file join $breport::folder empty.rpt] w]
    breport::run [file join $breport::folder empty.rpt] $breport::route
} -result [list 1 "error: [file join $breport::folder empty.rpt]: no section 'finish report_checks -path_delay max'"]

file delete -force $breport::folder
