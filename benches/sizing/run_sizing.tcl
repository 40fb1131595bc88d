# mux2 sizing driver

set here [file dirname [file normalize [info script]]]

set corners {
    typ  {mos_tt 1.20 25}
    slow {mos_ss 1.08 125}
    fast {mos_ff 1.32 -40}
}

set cells {
    jms_mux2_1 {sg13g2_mux2_1 10f}
    jms_mux2_2 {sg13g2_mux2_2 20f}
}

set arcs {
    1 {A0 "A1=0 S=0"}
    2 {A0 "A1=1 S=0"}
    3 {A1 "A0=0 S=1"}
    4 {A1 "A0=1 S=1"}
    5 {S "A0=1 A1=0"}
    6 {S "A0=0 A1=1"}
}

set maxJobs 4

# Write one corner deck
proc write_deck {cell corner netlist rundir} {
    global here corners cells
    lassign [dict get $corners $corner] model vdd temp
    lassign [dict get $cells $cell] kit load
    set fh [open [file join $here mux2_sizing.sp]]
    set text [read $fh]
    close $fh
    regsub -line {^\.lib cornerMOSlv\.lib .*$} $text ".lib cornerMOSlv.lib $model" text
    regsub -line {^\.temp .*$} $text ".temp $temp" text
    regsub -line {^\.param vsupply=.*$} $text ".param vsupply=$vdd" text
    regsub -line {^\.param cload=.*$} $text ".param cload=$load" text
    regsub -line {^\.include jms_mux2\.sp$} $text ".include [file normalize $netlist]" text
    regsub -all {jms_mux2_1\M} $text $cell text
    regsub -all {sg13g2_mux2_1\M} $text $kit text
    set path [file join $rundir ${cell}_$corner.sp]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Collect finished ngspice output
proc job_done {chan key} {
    global jobOutput running
    append jobOutput($key) [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message]} {
        append jobOutput($key) "\n$message"
    }
    incr running -1
    puts "  finished $key"
}

# Run decks four at a time
proc run_decks {decks} {
    global jobOutput running maxJobs
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set running 0
    foreach {key deck} $decks {
        while {$running >= $maxJobs} {
            vwait running
        }
        set jobOutput($key) ""
        set chan [open "|sh -c {cd [file dirname $deck] && exec ngspice -b [file tail $deck]} 2>@1" r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list job_done $chan $key]
        incr running
        puts "  started $key"
    }
    while {$running > 0} {
        vwait running
    }
}

# Parse measures into a dict
proc parse_measures {log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([ok][1-6][rf])\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Find the worst arc of one side
proc worst_arc {values side} {
    set worst 0.0
    set worstName ""
    dict for {name value} $values {
        if {[string index $name 0] eq $side && $value > $worst} {
            set worst $value
            set worstName $name
        }
    }
    return [list $worst $worstName]
}

# Describe a measure name
proc arc_label {name} {
    global arcs
    lassign [dict get $arcs [string index $name 1]] pin side
    set edge [expr {[string index $name 2] eq "r" ? "rise" : "fall"}]
    return "$pin->X $edge ($side)"
}

# Size every cell at every corner
proc measure_all {netlist rundir} {
    global corners cells here
    file mkdir $rundir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $rundir .spiceinit]
    set decks {}
    foreach cell [dict keys $cells] {
        foreach corner [dict keys $corners] {
            lappend decks $cell/$corner [write_deck $cell $corner $netlist $rundir]
        }
    }
    run_decks $decks
    set results {}
    foreach {key deck} $decks {
        set values [parse_measures $::jobOutput($key)]
        if {[dict size $values] != 24} {
            error "$key: expected 24 measures, got [dict size $values]\n$::jobOutput($key)"
        }
        dict set results $key $values
    }
    return $results
}

# Print the delay table
proc report {results} {
    set lines {}
    lappend lines [format "%-12s %-5s %9s %9s %6s  %-26s %s" cell corner ours_ps kit_ps ratio "worst arc of ours" "worst arc of kit"]
    dict for {key values} $results {
        lassign [split $key /] cell corner
        lassign [worst_arc $values o] ours oursName
        lassign [worst_arc $values k] kit kitName
        lappend lines [format "%-12s %-5s %9.1f %9.1f %6.3f  %-26s %s" $cell $corner \
            [expr {$ours * 1e12}] [expr {$kit * 1e12}] [expr {$ours / $kit}] \
            [arc_label $oursName] [arc_label $kitName]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist [file join $here jms_mux2.sp]
    if {[llength $argv] > 0} {
        set netlist [lindex $argv 0]
    }
    puts "Simulating [file tail $netlist] against the kit"
    set results [measure_all $netlist [file join $here run]]
    set table [report $results]
    puts $table
    set fh [open [file join $here run summary.txt] w]
    puts $fh $table
    close $fh
}
