# Carry-select column figures

source [file join [file dirname [file normalize [info script]]] .. search search.tcl]

proc csel_main {arguments} {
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

    set values [search::read_log $path csel [search::log_names {library kit}]]
    set library [search::rate $values library $path]
    set kit [search::rate $values kit $path]
    puts "toggle_ghz = $library"
    puts "kit_toggle_ghz = $kit"
    puts "kit_ratio = [format %.4f [expr {$library / $kit}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {csel_main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
