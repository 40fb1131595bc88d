# Garbled input score of the project's readers

set root [file normalize [file join [file dirname [info script]] ..]]
set garble_invoked [expr {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]}]
cd $root
set env(PDK) ihp-sg13g2

# Clear argv0 so that the readers sourced here don't run as scripts.
set argv0 ""
foreach part {measure decks analyse liberty_read specify} {
    source [file join characterise $part.tcl]
}

namespace eval garble {
    variable kinds {deleted_line truncation duplicated_line not_a_number swapped_tokens renamed stray_character empty}
    variable count 40
    variable seed 20261219
    variable folder [file join $::root build garble]
    variable only {}
    variable number {[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?}
}

# random integer below limit
proc garble::pick {limit} {
    expr {int(rand() * $limit)}
}

# one mutant of text
proc garble::mutate {text kind names} {
    variable number
    set lines [split $text "\n"]
    switch -- $kind {
        deleted_line {
            set index [garble::pick [llength $lines]]
            return [join [lreplace $lines $index $index] "\n"]
        }
        truncation {
            return [string range $text 0 [garble::pick [string length $text]]]
        }
        duplicated_line {
            set index [garble::pick [llength $lines]]
            return [join [linsert $lines $index [lindex $lines $index]] "\n"]
        }
        not_a_number {
            set spots [regexp -all -indices -inline $number $text]
            set spots [lmap {whole part} $spots {set whole}]
            if {[llength $spots] == 0} {return $text}
            lassign [lindex $spots [garble::pick [llength $spots]]] first last
            set word [lindex {abc nan inf - x1} [garble::pick 5]]
            return [string replace $text $first $last $word]
        }
        swapped_tokens {
            set candidates [lsearch -all -regexp $lines {\S+\s+\S+}]
            if {[llength $candidates] == 0} {return $text}
            set index [lindex $candidates [garble::pick [llength $candidates]]]
            set spots [regexp -all -indices -inline {\S+} [lindex $lines $index]]
            set first [garble::pick [llength $spots]]
            set second [garble::pick [expr {[llength $spots] - 1}]]
            if {$second >= $first} {incr second}
            if {$first > $second} {lassign [list $first $second] second first}
            set line [lindex $lines $index]
            lassign [lindex $spots $first] a0 a1
            lassign [lindex $spots $second] b0 b1
            set line [string replace $line $b0 $b1 [string range $line $a0 $a1]]
            set line [string replace $line $a0 $a1 [string range [lindex $lines $index] $b0 $b1]]
            return [join [lreplace $lines $index $index $line] "\n"]
        }
        renamed {
            set spots {}
            foreach name $names {
                set start 0
                while {[set at [string first $name $text $start]] >= 0} {
                    set before [string index $text [expr {$at - 1}]]
                    set after [string index $text [expr {$at + [string length $name]}]]
                    if {![regexp {[A-Za-z0-9_]} $before] && ![regexp {[A-Za-z0-9_]} $after]} {
                        lappend spots [list $at $name]
                    }
                    set start [expr {$at + 1}]
                }
            }
            if {[llength $spots] == 0} {return $text}
            lassign [lindex $spots [garble::pick [llength $spots]]] at name
            set others [concat [lsearch -all -inline -not -exact $names $name] [list [string map {0 9 1 9} $name]9]]
            set new [lindex $others [garble::pick [llength $others]]]
            return [string replace $text $at [expr {$at + [string length $name] - 1}] $new]
        }
        stray_character {
            set at [garble::pick [expr {[string length $text] + 1}]]
            set characters "x;.\}\{(1-e "
            set char [string index $characters [garble::pick [string length $characters]]]
            return "[string range $text 0 [expr {$at - 1}]]$char[string range $text $at end]"
        }
        empty {
            return ""
        }
    }
}

# readers: name, source file, names to rename, and how to run one input
proc garble::readers {} {
    set probe_vectors {v(in_0) i(VIN_0) v(y_0) i(VDD_0)}
    set cdls [lsort [glob cells/*/*.cdl]]
    return [list \
        check_cdl cells/jms_mux2_1/jms_mux2_1.cdl {A0 A1 S X sb n6 a b c d VDD VSS} \
            [list garble::script frame/check_cdl.tcl jms_mux2_1 @] \
        check_pins lef/jms.lef {A0 A1 S X VDD VSS jms_mux2_1 jms_mux2_2 Metal1} \
            [list garble::script frame/check_pins.tcl @ {*}$cdls] \
        merge_lef build/lef/jms_mux2_1.lef {A0 A1 S X VDD VSS jms_mux2_1 Metal1} \
            [list garble::merge] \
        liberty_read lib/jms_typ_1p20V_25C.lib {A0 A1 S X jms_mux2_1 jms_mux2_2 delay_jms_mux2_1} \
            [list garble::liberty] \
        specify lib/jms_typ_1p20V_25C.lib {A0 A1 S X jms_mux2_1 jms_mux2_2 delay_jms_mux2_1} \
            [list garble::specify] \
        read_data tests/cases/ngspice/data_good.txt $probe_vectors \
            [list garble::data] \
        copy tests/cases/ngspice/data_good.txt $probe_vectors \
            [list garble::copy] \
        leakage tests/cases/ngspice/leakage_good.txt {vdd_0 vdd_1 leakage_sum} \
            [list garble::leakage]]
}

# a reader script: exit code and all it printed
proc garble::script {args} {
    set path [lindex $args end]
    set command [lmap word [lrange $args 0 end-1] {expr {$word eq "@" ? $path : $word}}]
    set code [catch {exec tclsh {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

proc garble::merge {path} {
    set output [file join $garble::folder merged.lef]
    file delete $output
    lassign [garble::script frame/merge_lef.tcl $output build/lef/jms_tap_1.lef @ $path] code message
    if {$code} {return [list $code $message]}
    set channel [open $output]
    set text [read $channel]
    close $channel
    list 0 [regsub -all {[ \t]+} $text " "]
}

# a parsed group without its line numbers, each table with the indices it
# takes from its template written out
proc garble::canonical {group templates} {
    lassign $group kind arguments attributes children
    if {$kind eq "library"} {
        foreach child $children {
            if {[lindex $child 0] in {lu_table_template power_lut_template}} {
                dict set templates [lindex $child 1 0] [lindex $child 2]
            }
        }
    }
    if {[dict exists $attributes values] && [dict exists $templates [lindex $arguments 0]]} {
        foreach name {index_1 index_2} {
            if {![dict exists $attributes $name]} {
                dict set attributes $name [dict get $templates [lindex $arguments 0] $name]
            }
        }
        set attributes [dict create index_1 [dict get $attributes index_1] index_2 [dict get $attributes index_2] \
            {*}[dict remove $attributes index_1 index_2]]
        dict for {name value} $attributes {
            dict set attributes $name [lmap row $value {libread::entries $row}]
        }
    }
    list $kind $arguments $attributes [lmap child $children {garble::canonical $child $templates}]
}

proc garble::liberty {path} {
    set code [catch {garble::canonical [libread::parse $path {jms_mux2_1 jms_mux2_2}] {}} result]
    list $code $result
}

proc garble::specify {path} {
    set output [file join $garble::folder jms.v]
    file delete $output
    set code [catch {specify::main verilog/jms_functions.v $path $output} message]
    if {$code} {return [list $code $message]}
    set channel [open $output]
    set text [read $channel]
    close $channel
    list 0 [string map [list [file tail $path] LIBERTY] $text]
}

proc garble::data {path} {
    set code [catch {measure::read_data $path {v(in_0) i(VIN_0) v(y_0) i(VDD_0)} probe} result]
    if {!$code} {set result [dict remove $result path]}
    list $code $result
}

proc garble::copy {path} {
    set code [catch {
        set data [measure::read_data $path {v(in_0) i(VIN_0) v(y_0) i(VDD_0)} probe]
        set results [analyse::copy $data 0 [decks::edges {60e-12} 0.4e-9] 0.005 1.2 {rise 0 fall 0} probe]
        lmap result $results {dict map {key value} $result {
            expr {[string is double -strict $value] ? [format %.6g $value] : $value}}}
    } result]
    list $code $result
}

proc garble::leakage {path} {
    list [catch {analyse::leakage $path 2 1.2 probe} result] $result
}

# outcome of one mutant against the reference result, each path read as FILE
proc garble::outcome {result reference path source} {
    lassign $result code output
    if {$code} {
        return [expr {[string first $path $output] >= 0 ? "named" : "unnamed"}]
    }
    if {[string map [list $path FILE] $output] eq [string map [list $source FILE] [lindex $reference 1]]} {
        return same
    }
    return wrong
}

proc garble::main {arguments} {
    variable kinds
    variable count
    variable seed
    variable folder
    foreach {key value} $arguments {
        switch -- $key {
            -count {set count $value}
            -seed {set seed $value}
            -readers {set garble::only $value}
            default {error "garble: unknown option $key"}
        }
    }
    file delete -force $folder
    file mkdir $folder
    expr {srand($seed)}
    puts [format "%-14s %6s %8s %10s %6s %6s" reader tried named "not named" same wrong]
    foreach {reader source names run} [garble::readers] {
        if {[llength $garble::only] > 0 && $reader ni $garble::only} {continue}
        if {![file readable $source]} {error "garble: $reader: $source missing (run make)"}
        set channel [open $source]
        set text [read $channel]
        close $channel
        set reference [{*}$run $source]
        if {[lindex $reference 0]} {
            error "garble: $reader fails on its own source $source: [lindex $reference 1]"
        }
        array set tally {named 0 unnamed 0 same 0 wrong 0}
        set misses {}
        foreach kind $kinds {
            for {set index 0} {$index < $count} {incr index} {
                set path [file join $folder $reader-$kind-$index [file tail $source]]
                file mkdir [file dirname $path]
                set channel [open $path w]
                puts -nonewline $channel [garble::mutate $text $kind $names]
                close $channel
                set outcome [garble::outcome [{*}$run $path] $reference $path $source]
                incr tally($outcome)
                if {$outcome in {wrong unnamed}} {
                    lappend misses "$outcome $path"
                } else {
                    file delete -force [file dirname $path]
                }
            }
        }
        puts [format "%-14s %6d %8d %10d %6d %6d" $reader [expr {$count * [llength $kinds]}] \
            $tally(named) $tally(unnamed) $tally(same) $tally(wrong)]
        foreach miss $misses {puts "    $miss"}
    }
}

if {$garble_invoked} {
    if {[catch {garble::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
