# Toggle-rate search

source benches/search/search.tcl

namespace eval searchtest {
    variable cases tests/cases/search
    variable folder [file join [tcltest::temporaryDirectory] search]
    file delete -force $folder
    file mkdir $folder

    # searches of the toy columns, each copy's outputs out_<id><copy>_0 to _7
    variable toy_searches {}
    foreach {id name} {l library k kit} {
        set outputs {}
        foreach copy {a b} {
            set list {}
            for {set bit 0} {$bit < 8} {incr bit} {lappend list out_$id${copy}_$bit}
            lappend outputs $list
        }
        lappend toy_searches [dict create id $id name $name input a_${id}a \
            sources [list in_${id}a in_${id}b] outputs $outputs]
    }
    variable memory_search [list [dict create id m name memory input a_ma \
        sources {in_ma in_mb} outputs {out_ma out_mb}]]
}

proc searchtest::text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc searchtest::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# run the search on a circuit in a folder of its own; returns the log's path
proc searchtest::run {name circuit settings} {
    variable folder
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set deck [list "* $name: toggle-rate search on toy columns" ".param vdd=1.2" \
        {*}[search::sources $settings] [searchtest::text $circuit] \
        {*}[search::control $settings] ".end"]
    searchtest::write [file join $run deck.sp] [join $deck \n]
    searchtest::write [file join $run .spiceinit] "set num_threads=1"
    puts "running ngspice on $name"
    exec sh -c "cd '$run' && ngspice -b deck.sp > run.log 2>&1"
    return [file join $run run.log]
}

# bracket, run count and start of one search in a log
proc searchtest::result {path name} {
    set values [search::read_log $path toy [concat [search::log_names $name] \
        ${name}_start_pass_ghz ${name}_start_fail_ghz]]
    list [dict get $values ${name}_pass_ghz] [dict get $values ${name}_fail_ghz] \
        [dict get $values ${name}_runs] [dict get $values transients] \
        [dict get $values ${name}_start_pass_ghz]
}

# brackets rows of the toy at 1.2 V and 27 C
proc searchtest::brackets {args} {
    set rows {}
    foreach {name pass fail} $args {
        lappend rows [dict create corner toy supply 1.2 celsius 27 search $name pass_ghz $pass fail_ghz $fail]
    }
    return $rows
}

# highest and lowest output of an RC low-pass in the periodic steady state of
# a square wave with straight ramps, from the exact response to each straight
# piece of the input
proc searchtest::rc_piece {start level slope tau time} {
    expr {$level + $slope * ($time - $tau) + ($start - $level + $slope * $tau) * exp(-$time / $tau)}
}

proc searchtest::rc_highest {rate tau ramp vdd} {
    set period [expr {1.0 / $rate}]
    set slope [expr {$vdd / $ramp}]
    set plateau [expr {$period / 2 - $ramp}]
    set v 0.0
    for {set count 0} {$count < 200} {incr count} {
        set start $v
        set v [rc_piece $v 0 $slope $tau $ramp]
        set v [rc_piece $v $vdd 0 $tau $plateau]
        set top $v
        set highest $v
        for {set step 1} {$step <= 200} {incr step} {
            set highest [expr {max($highest, [rc_piece $top $vdd -$slope $tau [expr {$ramp * $step / 200.0}]])}]
        }
        set v [rc_piece $v $vdd -$slope $tau $ramp]
        set v [rc_piece $v 0 0 $tau $plateau]
        if {abs($v - $start) < 1e-12} break
    }
    return $highest
}

# highest rate at which the output reaches 90% of the supply, by bisection
proc searchtest::rc_rate {tau ramp vdd} {
    set low [expr {0.1 / $tau}]
    set high [expr {1.0 / $tau}]
    for {set count 0} {$count < 40} {incr count} {
        set rate [expr {sqrt($low * $high)}]
        if {[rc_highest $rate $tau $ramp $vdd] >= 0.9 * $vdd} {set low $rate} else {set high $rate}
    }
    return $low
}

# hand rates of the toy columns in GHz
set searchtest::library_hand [expr {[searchtest::rc_rate 100e-12 20e-12 1.2] / 1e9}]
set searchtest::kit_hand [expr {[searchtest::rc_rate 150e-12 20e-12 1.2] / 1e9}]

# whether a result's bracket holds the hand rate, within the hand calculation's own 0.2%
proc searchtest::holds {result hand} {
    lassign $result pass fail
    expr {$pass <= $hand * 1.002 && $fail >= $hand * 0.998 && $fail <= $pass * 1.01 * (1 + 1e-9)}
}

# Hand calculation
test search-1 {hand calculation meets the closed form without ramps} -body {
    set rate [searchtest::rc_rate 100e-12 1e-15 1.2]
    set closed [expr {1 / (4 * 100e-12 * 0.5 * log(9.0))}]
    expr {abs($rate / $closed - 1) < 1e-4}
} -result 1

# Search from the settling run
test search-2 {from the settling run, both brackets hold the hand calculation} -body {
    set log [searchtest::run settling $searchtest::cases/toy_columns.sp \
        [dict create bench toy searches $searchtest::toy_searches]]
    set library [searchtest::result $log library]
    set kit [searchtest::result $log kit]
    puts [format "settling start: library %s to %s GHz (hand %.4f), kit %s to %s GHz (hand %.4f), %s transients" \
        {*}[lrange $library 0 1] $searchtest::library_hand {*}[lrange $kit 0 1] $searchtest::kit_hand [lindex $library 3]]
    list [searchtest::holds $library $searchtest::library_hand] [searchtest::holds $kit $searchtest::kit_hand] \
        [lindex $library 4] [expr {[lindex $library 3] <= 9}]
} -result {1 1 0 1}

test search-2a {the slowest output sets the rate, first or last of eight} -body {
    set log [searchtest::run mixed $searchtest::cases/mixed_columns.sp \
        [dict create bench toy searches $searchtest::toy_searches]]
    set first [searchtest::result $log library]
    set last [searchtest::result $log kit]
    puts "one slow output: first of eight [lrange $first 0 1] GHz, last of eight [lrange $last 0 1] GHz (hand [format %.4f $searchtest::kit_hand])"
    list [searchtest::holds $first $searchtest::kit_hand] [searchtest::holds $last $searchtest::kit_hand]
} -result {1 1}

# Search from committed brackets
test search-3 {a current bracket is confirmed by one transient after the settling run} -body {
    set log [searchtest::run current $searchtest::cases/toy_columns.sp [dict create bench toy \
        searches $searchtest::toy_searches brackets [searchtest::brackets library 2.170 2.180 kit 1.468 1.476]]]
    list [searchtest::result $log library] [searchtest::result $log kit]
} -result {{2.17 2.18 2 2 2.17} {1.468 1.476 2 2 1.468}}

test search-4 {a start four times above the rate still ends decided around it} -body {
    set log [searchtest::run stale_high $searchtest::cases/toy_columns.sp [dict create bench toy \
        searches $searchtest::toy_searches brackets [searchtest::brackets library 8.70 8.78 kit 5.89 5.94]]]
    set library [searchtest::result $log library]
    set kit [searchtest::result $log kit]
    puts "stale start above: library $library, kit $kit"
    list [searchtest::holds $library $searchtest::library_hand] [searchtest::holds $kit $searchtest::kit_hand]
} -result {1 1}

test search-5 {a start four times below the rate still ends decided around it} -body {
    set log [searchtest::run stale_low $searchtest::cases/toy_columns.sp [dict create bench toy \
        searches $searchtest::toy_searches brackets [searchtest::brackets library 0.540 0.545 kit 0.366 0.369]]]
    set library [searchtest::result $log library]
    set kit [searchtest::result $log kit]
    puts "stale start below: library $library, kit $kit"
    list [searchtest::holds $library $searchtest::library_hand] [searchtest::holds $kit $searchtest::kit_hand]
} -result {1 1}

test search-6 {a fixture row of another supply is left alone} -body {
    set rows [list [dict create corner other supply 1.08 celsius 27 search library pass_ghz 2.170 fail_ghz 2.180]]
    set log [searchtest::run other_supply $searchtest::cases/toy_columns.sp [dict create bench toy \
        searches $searchtest::toy_searches brackets $rows]]
    lindex [searchtest::result $log library] 4
} -result 0

# Both rates judged alike
test search-7 {the same rate judged from rest and after another rate gives two verdicts} -body {
    set run [file join $searchtest::folder histories]
    file delete -force $run
    file mkdir $run
    file copy $searchtest::cases/two_histories.sp $run
    searchtest::write [file join $run .spiceinit] "set num_threads=1"
    puts "running ngspice on two_histories.sp"
    exec sh -c "cd '$run' && ngspice -b two_histories.sp > run.log 2>&1"
    set log [searchtest::text [file join $run run.log]]
    regexp -line {^shortfall_h = (\S+)$} $log -> rest
    regexp -line {^shortfall_g = (\S+)$} $log -> after
    puts "1.94 GHz on the memory column: shortfall $rest from rest, $after after 0.8 times the rate"
    list [expr {$rest > 0}] [expr {$after < 0}]
} -result {1 1}

test search-8 {the search judges both copies of the same rate alike on the memory column} -body {
    set rows [list [dict create corner toy supply 1.2 celsius 27 search memory pass_ghz 1.94 fail_ghz 1.940001]]
    set log [searchtest::run alike $searchtest::cases/memory_column.sp [dict create bench toy \
        searches $searchtest::memory_search brackets $rows max_runs 2]]
    set shortfalls [regexp -all -inline -line {^toy run 2 search m: \S+ Hz, shortfall (\S+)$} [searchtest::text $log]]
    lassign $shortfalls -> first -> second
    puts "1.94 GHz on both copies of the memory column: shortfall $first and $second"
    list [llength $shortfalls] [expr {abs($first - $second) < 1e-5}]
} -result {4 1}

# Settings
test search-9 {settings without searches are refused} -body {
    list [catch {search::settings {bench toy}} message] $message
} -result {1 {search: no searches in the settings}}

test search-10 {an unknown setting is refused} -body {
    list [catch {search::settings [dict create bench toy searches $searchtest::toy_searches tolerence 0.02]} message] $message
} -result {1 {search: unknown setting tolerence}}

test search-11 {a search with one copy is refused} -body {
    set item [dict create id l name library input a_la sources {in_la} outputs {{out_la_0}}]
    list [catch {search::settings [dict create bench toy searches [list $item]]} message] $message
} -result {1 {search: search l needs a source and an output list for each of its two copies}}

test search-12 {two searches of one id are refused} -body {
    set item [lindex $searchtest::toy_searches 0]
    list [catch {search::settings [dict create bench toy searches [list $item $item]]} message] $message
} -result {1 {search: search id 'l' is not a new lower-case word}}

test search-13 {a copy without outputs is refused} -body {
    set item [dict create id l name library input a_la sources {in_la in_lb} outputs {{out_la_0} {}}]
    list [catch {search::settings [dict create bench toy searches [list $item]]} message] $message
} -result {1 {search: search l has a copy without outputs}}

# Bracket fixture
proc searchtest::fixture {name text} {
    set path [file join $searchtest::folder $name.txt]
    searchtest::write $path $text
    return $path
}

proc searchtest::fixture_error {name text} {
    set path [searchtest::fixture $name $text]
    list [catch {search::read_brackets $path} message] [string map [list $path FILE] $message]
}

test search-14 {a good fixture gives its rows} -body {
    set rows [search::read_brackets [searchtest::fixture good "# header\nslow 1.08 125 library 2.9 2.92\nslow 1.08 125 kit 2.3 2.31\n"]]
    lmap row $rows {dict get $row search}
} -result {library kit}

test search-15 {missing fixture} -body {
    list [catch {search::read_brackets $searchtest::folder/none.txt} message] \
        [string map [list $searchtest::folder DIR] $message]
} -result {1 {search: cannot read the bracket fixture DIR/none.txt}}

test search-16 {fixture row with a column missing} -body {
    searchtest::fixture_error short "slow 1.08 125 library 2.9"
} -result {1 {search: FILE:1: expected corner supply celsius search pass_ghz fail_ghz, got: slow 1.08 125 library 2.9}}

test search-17 {fixture value that is no number} -body {
    searchtest::fixture_error garbled "slow 1.08 125 library 2.9 2.9x2"
} -result {1 {search: FILE:1: fail is not a number: 2.9x2}}

test search-18 {fixture bracket with the miss below the pass} -body {
    searchtest::fixture_error reversed "slow 1.08 125 library 2.92 2.9"
} -result {1 {search: FILE:1: the bracket 2.92 to 2.9 GHz is empty}}

test search-19 {fixture with two brackets of one search at one corner} -body {
    searchtest::fixture_error twice "slow 1.08 125 library 2.9 2.92\nslow 1.08 125 library 2.91 2.93"
} -result {1 {search: FILE:2: a second bracket for library at slow}}

test search-20 {fixture naming a search that the bench lacks} -body {
    set rows [searchtest::brackets libary 2.17 2.18]
    list [catch {search::control [dict create bench toy searches $searchtest::toy_searches brackets $rows]} message] $message
} -result {1 {search: the bracket fixture names a search libary that the bench lacks}}

# Fixture refresh from run logs
proc searchtest::corner_log {corner text} {
    set folder [file join $searchtest::folder refresh $corner]
    file mkdir $folder
    searchtest::write [file join $folder run.log] $text
    return $folder
}

set searchtest::log_text {supply = 1.08
celsius = 125
library_pass_ghz = 2.95387
library_fail_ghz = 2.9622
library_decided = 1
kit_pass_ghz = 2.30653
kit_fail_ghz = 2.31454
kit_decided = 1
toy search complete}

test search-21 {refresh writes a row for each search of each corner} -body {
    file delete -force [file join $searchtest::folder refresh]
    set slow [searchtest::corner_log slow_1p08V_125C $searchtest::log_text]
    set fast [searchtest::corner_log fast_1p32V_m40C [string map {1.08 1.32 125 -40} $searchtest::log_text]]
    lrange [split [search::fixture_text toy [list $slow $fast] {library kit}] \n] 3 end
} -result {{fast_1p32V_m40C 1.32 -40 library 2.95387 2.9622} {fast_1p32V_m40C 1.32 -40 kit 2.30653 2.31454} {slow_1p08V_125C 1.08 125 library 2.95387 2.9622} {slow_1p08V_125C 1.08 125 kit 2.30653 2.31454}}

test search-22 {refresh refuses an undecided search} -body {
    file delete -force [file join $searchtest::folder refresh]
    set slow [searchtest::corner_log slow_1p08V_125C [string map {"kit_decided = 1" "kit_decided = 0"} $searchtest::log_text]]
    list [catch {search::fixture_text toy [list $slow] {library kit}} message] [string map [list $slow DIR] $message]
} -result {1 {search: DIR/run.log: the kit search is undecided, so it gives no bracket}}

test search-23 {refresh refuses a log without the temperature} -body {
    file delete -force [file join $searchtest::folder refresh]
    set slow [searchtest::corner_log slow_1p08V_125C [string map {"celsius = 125\n" ""} $searchtest::log_text]]
    list [catch {search::fixture_text toy [list $slow] {library kit}} message] [string map [list $slow DIR] $message]
} -result {1 {DIR/run.log: no value for celsius}}

test search-24 {refresh needs a corner folder} -body {
    set empty [file join $searchtest::folder empty]
    file mkdir $empty
    set code [catch {exec tclsh benches/search/search.tcl refresh toy [file join $searchtest::folder out.txt] $empty library 2>@1} output]
    list $code [string map [list $empty DIR] [lindex [split $output \n] 0]]
} -result {1 {search: no corner folder in DIR}}

# Committed fixture against a run
set searchtest::fixture_rows "slow_1p08V_125C 1.08 125 library 2.95387 2.9622\nslow_1p08V_125C 1.08 125 kit 2.30653 2.31454"

test search-25 {a fixture that the run confirms is current} -body {
    file delete -force [file join $searchtest::folder refresh]
    set slow [searchtest::corner_log slow_1p08V_125C $searchtest::log_text]
    search::stale [searchtest::fixture current $searchtest::fixture_rows] toy [list $slow] {library kit}
} -result {}

test search-26 {a fixture whose kit miss moved just past 1% is stale} -body {
    file delete -force [file join $searchtest::folder refresh]
    set slow [searchtest::corner_log slow_1p08V_125C [string map {2.31454 2.33770} $searchtest::log_text]]
    search::stale [searchtest::fixture moved $searchtest::fixture_rows] toy [list $slow] {library kit}
} -result {{slow_1p08V_125C kit: committed 2.30653 to 2.31454 GHz, the run found 2.30653 to 2.33770 GHz}}

test search-26a {a fixture whose kit pass moved just within 1% down is current} -body {
    file delete -force [file join $searchtest::folder refresh]
    set slow [searchtest::corner_log slow_1p08V_125C [string map {2.30653 2.28348} $searchtest::log_text]]
    search::stale [searchtest::fixture moved_within $searchtest::fixture_rows] toy [list $slow] {library kit}
} -result {}

test search-26b {a fixture whose library pass moved just past 1% down is stale} -body {
    file delete -force [file join $searchtest::folder refresh]
    set slow [searchtest::corner_log slow_1p08V_125C [string map {2.95387 2.92430} $searchtest::log_text]]
    llength [search::stale [searchtest::fixture moved_down $searchtest::fixture_rows] toy [list $slow] {library kit}]
} -result 1

test search-27 {a corner that the fixture lacks is stale} -body {
    file delete -force [file join $searchtest::folder refresh]
    set fast [searchtest::corner_log fast_1p32V_m40C [string map {1.08 1.32 125 -40} $searchtest::log_text]]
    llength [search::stale [searchtest::fixture lacking $searchtest::fixture_rows] toy [list $fast] {library kit}]
} -result 2

test search-28 {no run to compare with fails} -body {
    set path [searchtest::fixture norun $searchtest::fixture_rows]
    list [catch {search::stale $path toy {} {library kit}} message] [string map [list $path FILE] $message]
} -result {1 {search: no run of the toy bench to compare FILE with}}
