# Carry-select column bench

source benches/search/search.tcl

set cases tests/cases/csel
set folder [file join [tcltest::temporaryDirectory] csel]
file delete -force $folder
file mkdir $folder

# run the figures script on one log; returns exit code and output, the log named FILE
proc csel_figures {path} {
    set code [catch {exec tclsh benches/csel/csel.tcl $path 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [string map [list $path FILE] $output]
}

# the good log with some values replaced or lines dropped; returns its path
proc csel_log {name changes {drop {}}} {
    global cases folder
    set channel [open $cases/good.out]
    set text [read $channel]
    close $channel
    foreach {name_in value} $changes {
        if {[regsub -line "^($name_in\\s*=\\s*)\\S+" $text "\\1$value" text] != 1} {
            error "good.out has no line for $name_in"
        }
    }
    foreach pattern $drop {
        if {[regsub -line -all "^$pattern.*\n" $text "" text] < 1} {
            error "good.out has no line $pattern"
        }
    }
    set path [file join $folder $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Figures of a whole log
test csel-1 {good log gives both rates and their ratio} -body {
    csel_figures $cases/good.out
} -result {0 {toggle_ghz = 2.50178
kit_toggle_ghz = 2.30081
kit_ratio = 1.0873}}

test csel-2 {ratio with the kit the faster} -body {
    csel_figures [csel_log kit_faster {library_pass_ghz 2.2 library_fail_ghz 2.21}]
} -result {0 {toggle_ghz = 2.2
kit_toggle_ghz = 2.30081
kit_ratio = 0.9562}}

# Bracket width
test csel-3 {bracket just inside 1%} -body {
    lindex [csel_figures [csel_log inside {library_pass_ghz 2.5 library_fail_ghz 2.5249}]] 0
} -result 0

test csel-4 {library bracket just past 1%} -body {
    csel_figures [csel_log past {library_pass_ghz 2.5 library_fail_ghz 2.5251}]
} -result {1 {FILE: the library bracket 2.5 to 2.5251 GHz is wider than 1.0%}}

test csel-5 {kit bracket just past 1%} -body {
    csel_figures [csel_log kit_past {kit_pass_ghz 2.3 kit_fail_ghz 2.3231}]
} -result {1 {FILE: the kit bracket 2.3 to 2.3231 GHz is wider than 1.0%}}

test csel-6 {undecided search fails} -body {
    csel_figures [csel_log undecided {kit_decided 0}]
} -result {1 {FILE: the kit search is undecided (bracket 2.30081 to 2.3107 GHz after 7 transients)}}

test csel-7 {bracket with no miss fails} -body {
    csel_figures [csel_log no_miss {library_fail_ghz 0}]
} -result {1 {FILE: the library search has no bracket (2.50178 to 0 GHz)}}

test csel-8 {pass above the miss fails} -body {
    csel_figures [csel_log reversed {library_pass_ghz 2.52 library_fail_ghz 2.51}]
} -result {1 {FILE: the library search has no bracket (2.52 to 2.51 GHz)}}

# Run counts
test csel-9 {nine transients pass} -body {
    lindex [csel_figures [csel_log nine {transients 9}]] 0
} -result 0

test csel-10 {ten transients fail} -body {
    csel_figures [csel_log ten {transients 10}]
} -result {1 {FILE: 10 transients, where the search may take 2 to 9}}

test csel-11 {a search counting more transients than the run fails} -body {
    csel_figures [csel_log overcount {library_runs 8}]
} -result {1 {FILE: the library search counts 8 transients of 7}}

# Missing and garbled input
test csel-12 {missing log} -body {
    csel_figures $folder/none.log
} -result {1 {FILE: cannot read the ngspice log}}

test csel-13 {log without its closing line} -body {
    csel_figures [csel_log cut {} {{csel search complete}}]
} -result {1 {FILE: the ngspice log ends without the line 'csel search complete'}}

test csel-14 {log without a figure} -body {
    csel_figures [csel_log no_kit_pass {} {kit_pass_ghz}]
} -result {1 {FILE: no value for kit_pass_ghz}}

test csel-15 {figure that is no number} -body {
    csel_figures [csel_log garbled {kit_fail_ghz nan}]
} -result {1 {FILE: value for kit_fail_ghz is not a number: 'nan'}}

test csel-16 {figure printed twice} -body {
    set path [csel_log twice {}]
    set channel [open $path a]
    puts $channel "library_pass_ghz = 2.6"
    close $channel
    csel_figures $path
} -result {1 {FILE: library_pass_ghz is printed twice}}

test csel-17 {empty value} -body {
    set path [csel_log empty {}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -line {^(transients = )\S+$} $text {\1} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    csel_figures $path
} -result {1 {FILE: value for transients is not a number: ''}}

# Generated deck
test csel-18 {the committed deck is the generator's output} -body {
    set channel [open benches/csel/csel.sp]
    set committed [read $channel]
    close $channel
    set built [exec tclsh benches/csel/deck.tcl]
    expr {"$built\n" eq $committed}
} -result 1

test csel-19 {the generator stops without its bracket fixture} -body {
    set copy [file join $folder generator]
    file delete -force $copy
    file mkdir $copy/benches/csel $copy/benches/search
    file copy benches/csel/deck.tcl $copy/benches/csel
    file copy benches/search/search.tcl $copy/benches/search
    list [catch {exec tclsh [file join $copy benches csel deck.tcl] 2>@1} output] \
        [string map [list $copy DIR] [lindex [split $output \n] 0]]
} -result {1 {search: cannot read the bracket fixture DIR/benches/csel/brackets.txt}}

# Committed brackets
test csel-20 {the committed brackets lie within 1% of the last sign-off run's} -body {
    set folders [glob -nocomplain -type d -directory build/signoff/jms/spec/csel *]
    search::stale benches/csel/brackets.txt csel $folders {library kit}
} -result {}

# Sizing study driver
source benches/csel/study.tcl

test csel-study-1 {unknown option stops the study} -body {
    list [catch {study::options {-corner typ_1p20V_25C}} message] $message
} -result {1 {study: unknown option -corner}}

test csel-study-2 {unknown corner stops the study} -body {
    list [catch {study::options {-corners nokit_corner}} message] $message
} -result {1 {study: unknown corner nokit_corner}}

test csel-study-3 {unknown kit netlist kind stops the study} -body {
    list [catch {study::options {-kit drawn}} message] $message
} -result {1 {study: -kit is plain or extracted, not drawn}}

test csel-study-4 {a setting that names no parameter of the deck stops the study} -body {
    list [catch {study::deck typ_1p20V_25C {drive_finger 9} {}} message] $message
} -result {1 {study: the deck has no parameter drive_finger}}

test csel-study-5 {a setting changes its parameter and nothing else} -body {
    set deck [study::deck slow_1p08V_125C {drive_fingers 12} {}]
    list [regexp -line {^\.param first_fingers=8 gate_fingers=5 middle_fingers=5 drive_fingers=12$} $deck] \
        [regexp -line {^\.temp 125$} $deck] [regexp -line {^\.param vdd=1.08$} $deck]
} -result {1 1 1}

test csel-study-6 {a schematic line that is no transistor stops the conversion} -body {
    set path [file join $folder garbled.cdl]
    set channel [open $path w]
    puts $channel ".SUBCKT jms_csmux_2 XN A0 A1 S S_N VDD VSS\nR1 XN A0 1k\n.ENDS"
    close $channel
    list [catch {study::convert_cdl $path} message] [string map [list $path FILE] $message]
} -result {1 {study: FILE:2: cannot convert: R1 XN A0 1k}}

test csel-study-7 {a log without the closing line is refused} -body {
    set path [csel_log study_cut {} {{csel search complete}}]
    list [catch {study::figures $path} message] [string map [list $path FILE] $message]
} -result {1 {study: FILE ends before the search is complete}}
