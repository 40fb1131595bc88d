# mux2 sizing driver

set here [file dirname [file normalize [info script]]]
set projectRoot [file dirname [file dirname $here]]

set corners {
    typ  {mos_tt 1.20 25}
    slow {mos_ss 1.08 125}
    fast {mos_ff 1.32 -40}
}

set cells {
    jms_mux2_1   {drawn sg13g2_mux2_1 10f}
    jms_mux2_2   {drawn sg13g2_mux2_2 20f}
    study_mux2_1 {study sg13g2_mux2_1 10f}
    study_mux2_2 {study sg13g2_mux2_2 20f}
}

set drawnSchematics {
    jms_mux2_1 cells/jms_mux2_1/jms_mux2_1.cdl
    jms_mux2_2 cells/jms_mux2_2/jms_mux2_2.cdl
}

set portOrder {X A0 A1 S VDD VSS}
set wireCap 1.5f

set arcs {
    1 {A0 "A1=0 S=0"}
    2 {A0 "A1=1 S=0"}
    3 {A1 "A0=0 S=1"}
    4 {A1 "A0=1 S=1"}
    5 {S "A0=1 A1=0"}
    6 {S "A0=0 A1=1"}
}

set maxJobs 4

# Convert one CDL subcircuit
# Every net that is not a port gets the cwire capacitor, as the study cells do on their inner nodes.
proc convert_cdl {path cell} {
    global portOrder wireCap
    if {[catch {open $path} fh]} {
        error "$path: cannot read the schematic: $fh"
    }
    set text [read $fh]
    close $fh

    set lines {}
    set ports {}
    set nets {}
    set state before
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set where "$path:$lineNumber"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $trimmed]
        set keyword [string tolower [lindex $fields 0]]

        if {$keyword eq ".subckt" && $state eq "before"} {
            if {![string equal -nocase [lindex $fields 1] $cell]} {
                error "$where: expected .SUBCKT $cell, found: $trimmed"
            }
            set ports [lrange $fields 2 end]
            if {[string tolower $ports] ne [string tolower $portOrder]} {
                error "$where: expected ports $portOrder, found: $trimmed"
            }
            lappend lines ".subckt $cell [join $ports] cwire=$wireCap"
            set state inside
        } elseif {$keyword eq ".ends" && $state eq "inside"} {
            foreach net [lsort -dictionary $nets] {
                if {[string tolower $net] ni [string tolower $ports]} {
                    lappend lines "CW$net $net VSS {cwire}"
                }
            }
            lappend lines ".ends $cell"
            set state after
        } elseif {[string match m* $keyword] && $state eq "inside"} {
            set params [lrange $fields 6 end]
            if {[llength $fields] < 7 || [lsearch -not -regexp $params {^[A-Za-z]\w*=\S+$}] >= 0} {
                error "$where: cannot convert transistor line: $trimmed"
            }
            lappend lines "X[join $fields]"
            foreach net [lrange $fields 1 4] {
                if {[string tolower $net] ni [string tolower $nets]} {
                    lappend nets $net
                }
            }
        } else {
            error "$where: cannot convert line: $trimmed"
        }
    }

    if {$state ne "after"} {
        error "$path:$lineNumber: file ends without a complete .SUBCKT $cell"
    }
    return $lines
}

# Write the drawn netlist
proc write_drawn_netlist {rundir} {
    global projectRoot drawnSchematics
    set lines {"* jms mux2 cells from CDL"}
    dict for {cell relative} $drawnSchematics {
        set path [file join $projectRoot $relative]
        puts "Converting $relative"
        lappend lines "" {*}[convert_cdl $path $cell]
    }
    set netlist [file join $rundir jms_mux2.sp]
    set fh [open $netlist w]
    puts $fh [join $lines \n]
    close $fh
    return $netlist
}

# Write one corner deck
proc write_deck {cell kit load corner netlist rundir} {
    global here corners
    lassign [dict get $corners $corner] model vdd temp
    set fh [open [file join $here mux2_sizing.sp]]
    set text [read $fh]
    close $fh

    # Fill corner and load
    set edits [list \
        {^\.lib cornerMOSlv\.lib .*$} ".lib cornerMOSlv.lib $model" \
        {^\.temp .*$} ".temp $temp" \
        {^\.param vsupply=.*$} ".param vsupply=$vdd" \
        {^\.param cload=.*$} ".param cload=$load" \
        {^\.include study_mux2\.sp$} ".include [file normalize $netlist]"]
    foreach {pattern replacement} $edits {
        if {[regsub -line $pattern $text $replacement text] != 1} {
            error "mux2_sizing.sp: no line matches $pattern"
        }
    }

    # Name the cell pair
    regsub -all {study_mux2_1\M} $text $cell text
    regsub -all {sg13g2_mux2_1\M} $text $kit text

    set path [file join $rundir ${cell}_$corner.sp]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Collect finished ngspice output
proc job_done {chan key} {
    global jobOutput jobFailed running
    append jobOutput($key) [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} message]} {
        append jobOutput($key) "\n$message"
        set jobFailed($key) $message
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
# Each pair is cell {kit load netlist}.
proc measure_all {pairs rundir} {
    global corners jobOutput jobFailed
    set fh [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [read $fh]
    close $fh

    # Hold each ngspice to one thread, which OMP_NUM_THREADS alone does not do
    set fh [open [file join $rundir .spiceinit] w]
    puts $fh "$init\nset num_threads=1"
    close $fh
    set decks {}
    dict for {cell setup} $pairs {
        lassign $setup kit load netlist
        foreach corner [dict keys $corners] {
            lappend decks $cell/$corner [write_deck $cell $kit $load $corner $netlist $rundir]
        }
    }
    array unset jobFailed
    run_decks $decks

    # Check every measure
    set names {}
    foreach side {o k} {
        foreach arc {1 2 3 4 5 6} {
            lappend names ${side}${arc}r ${side}${arc}f
        }
    }
    set results {}
    foreach {key deck} $decks {
        lassign [split $key /] cell corner
        set log [file rootname $deck].log
        set fh [open $log w]
        puts -nonewline $fh $jobOutput($key)
        close $fh
        set values [parse_measures $jobOutput($key)]
        set missing [lmap name $names {
            if {[dict exists $values $name]} continue
            set name
        }]
        if {[info exists jobFailed($key)]} {
            error "$cell at $corner: ngspice failed, see $log"
        }
        if {[llength $missing] > 0} {
            error "$cell at $corner: no result for [join $missing {, }], see $log"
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

# Pair the schematic cells
proc schematic_pairs {argv rundir} {
    global here cells
    set studyNetlist [file join $here study_mux2.sp]
    if {[llength $argv] > 1} {
        error "the driver takes one netlist at most: $argv"
    }
    if {[llength $argv] == 1} {
        set studyNetlist [file normalize [lindex $argv 0]]
    }
    if {![file readable $studyNetlist]} {
        error "cannot read netlist $studyNetlist"
    }
    set netlists [dict create drawn [write_drawn_netlist $rundir] study $studyNetlist]
    puts "Simulating [file tail [dict get $netlists drawn]] and [file tail $studyNetlist] against the kit"

    set pairs {}
    dict for {cell setup} $cells {
        lassign $setup variant kit load
        dict set pairs $cell [list $kit $load [dict get $netlists $variant]]
    }
    return $pairs
}

# Run the schematic comparison
proc main {argv} {
    global here
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rundir [file join $here run]
    file mkdir $rundir
    set pairs [schematic_pairs $argv $rundir]

    set results [measure_all $pairs $rundir]
    set table [report $results]
    puts $table
    set fh [open [file join $rundir summary.txt] w]
    puts $fh $table
    close $fh
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "run_sizing: $message"
        exit 1
    }
}
