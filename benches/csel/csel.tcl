# Carry-select column figures

namespace eval csel {
    variable marker "csel search complete"
    variable tolerance 0.01
    variable max_runs 9
    variable names {
        library_pass_ghz library_fail_ghz library_runs library_decided
        kit_pass_ghz kit_fail_ghz kit_runs kit_decided transients
    }
}

# every "name = value" line of the ngspice log, after its closing line
proc csel::read_log {path} {
    variable marker
    variable names
    if {[catch {open $path} channel]} {
        error "$path: cannot read the ngspice log"
    }
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {[lsearch -exact [lmap line $lines {string trim $line}] $marker] < 0} {
        error "$path: the ngspice log ends without the line '$marker'"
    }

    set values [dict create]
    foreach line $lines {
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\S*)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path: $name is printed twice"
        }
        # decimal notation only, because Tcl also reads nan, inf and hex
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: value for $name is not a number: '$value'"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

# toggle rate of one search, its passing end, after the bracket is checked
proc csel::rate {values side path} {
    variable tolerance
    variable max_runs
    set pass [dict get $values ${side}_pass_ghz]
    set fail [dict get $values ${side}_fail_ghz]
    set runs [dict get $values ${side}_runs]
    if {[dict get $values ${side}_decided] != 1} {
        error "$path: the $side search is undecided (bracket $pass to $fail GHz after $runs transients)"
    }
    if {$pass <= 0 || $fail <= $pass} {
        error "$path: the $side search has no bracket ($pass to $fail GHz)"
    }
    if {$fail > $pass * (1 + $tolerance) * (1 + 1e-9)} {
        error "$path: the $side bracket $pass to $fail GHz is wider than [expr {100 * $tolerance}]%"
    }
    if {$runs != int($runs) || $runs < 2 || $runs > [dict get $values transients]} {
        error "$path: the $side search counts $runs transients of [dict get $values transients]"
    }
    return $pass
}

proc csel::main {arguments} {
    variable max_runs
    global env
    if {[llength $arguments] > 1} {
        error "usage: tclsh csel.tcl ?run.log?"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        error "csel: no log named and SIGNOFF_DIR is not set"
    }

    set values [csel::read_log $path]
    set transients [dict get $values transients]
    if {$transients != int($transients) || $transients < 2 || $transients > $max_runs} {
        error "$path: $transients transients, where the search may take 2 to $max_runs"
    }
    set library [csel::rate $values library $path]
    set kit [csel::rate $values kit $path]
    puts "toggle_ghz = $library"
    puts "kit_toggle_ghz = $kit"
    puts "kit_ratio = [format %.4f [expr {$library / $kit}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {csel::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
