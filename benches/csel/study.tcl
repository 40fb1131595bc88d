# Carry-select column sizing study

namespace eval study {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable kit_cells {sg13g2_buf_8 sg13g2_mux2_1 sg13g2_einvn_4 sg13g2_inv_4}
    variable figures {
        library_pass_ghz library_fail_ghz library_runs library_decided
        kit_pass_ghz kit_fail_ghz kit_runs kit_decided
        skew_driver_s_rise_ps skew_driver_s_fall_ps skew_far_s_rise_ps skew_far_s_fall_ps
        transients
    }
}
source [file join $study::root characterise run.tcl]
source [file join $study::root characterise corners.tcl]

# command line: -corners {..} -kit plain|extracted -library study|schematic|extracted
# -variants {name {param value ..} ..} -out FOLDER
proc study::options {arguments} {
    variable root
    set options [dict create corners [dict keys $::corners] kit extracted library study \
        variants {base {}} out [file join $root build csel_study]]
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            error "study: unknown option -$key"
        }
        dict set options $key $value
    }
    foreach corner [dict get $options corners] {
        if {![dict exists $::corners $corner]} {error "study: unknown corner $corner"}
    }
    if {[dict get $options kit] ni {plain extracted}} {
        error "study: -kit is plain or extracted, not [dict get $options kit]"
    }
    if {[dict get $options library] ni {study schematic extracted}} {
        error "study: -library is study, schematic or extracted, not [dict get $options library]"
    }
    return $options
}

proc study::text {path} {
    if {[catch {open $path} channel]} {
        error "study: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# CDL transistors as instances of the kit's device subcircuits
proc study::convert_cdl {path} {
    set lines {}
    set number 0
    foreach line [split [study::text $path] \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {continue}
        set fields [regexp -all -inline {\S+} $trimmed]
        switch -glob -- [string tolower [lindex $fields 0]] {
            .subckt - .ends {lappend lines $trimmed}
            m* {lappend lines "X$trimmed"}
            default {error "study: $path:$number: cannot convert: $trimmed"}
        }
    }
    return [join $lines \n]
}

# netlists of the cells that the deck places
proc study::netlists {options} {
    global env
    variable root
    variable here
    variable kit_cells
    set lines {}
    if {[dict get $options kit] eq "plain"} {
        lappend lines ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    } else {
        foreach cell $kit_cells {
            set path [file join $root build extracted $cell.spice]
            if {![file readable $path]} {
                error "study: $path missing (run signoff extract signoff/jms.toml $cell)"
            }
            lappend lines ".include $path"
        }
    }
    switch -- [dict get $options library] {
        study {lappend lines [study::text [file join $here study_csmux.sp]]}
        schematic {lappend lines [study::convert_cdl [file join $root cells jms_csmux_2 jms_csmux_2.cdl]]}
        extracted {
            set path [file join $root build extracted jms_csmux_2.spice]
            if {![file readable $path]} {error "study: $path missing"}
            lappend lines ".include $path"
        }
    }
    return [join $lines \n]
}

# the bench deck with corner, netlists and parameter values filled in
proc study::deck {corner settings netlists} {
    global env
    variable here
    set bench [study::text [file join $here csel.sp]]
    set title [lindex [split $bench \n] 0]
    set body [join [list $netlists {*}[lrange [split $bench \n] 1 end]] \n]
    foreach {name value} $settings {
        set pattern "^(\\.param\[^\\n\]*\[ \\t\])$name=\\S+"
        if {[regsub -line -- $pattern $body "\\1$name=$value" body] != 1} {
            error "study: the deck has no parameter $name"
        }
    }
    set model [dict get $::corners $corner model]
    set lines [list $title \
        ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $model" \
        ".temp [dict get $::corners $corner temp]" \
        ".param vdd=[dict get $::corners $corner vdd]" \
        $body]
    join $lines \n
}

# figures printed by one run
proc study::figures {path} {
    variable figures
    set text [study::text $path]
    if {[string first "csel search complete" $text] < 0} {
        error "study: $path ends before the search is complete"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $figures} {
            dict set values $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $values $name]} {error "study: $path has no $name"}
    }
    return $values
}

proc study::main {arguments} {
    set options [study::options $arguments]
    set netlists [study::netlists $options]
    set jobs {}
    dict for {variant settings} [dict get $options variants] {
        foreach corner [dict get $options corners] {
            set folder [file join [dict get $options out] $variant $corner]
            lappend jobs [dict create folder $folder label "$variant $corner" \
                deck [study::deck $corner $settings $netlists]]
        }
    }
    puts "study: [llength $jobs] runs"
    set seconds [run::all $jobs]
    puts [format "%-16s %-16s %7s %7s %7s %4s %7s %7s %4s %6s %6s" variant corner \
        lib_ghz lib_hi kit_ghz kit_hi ratio runs skew_r skew_f s]
    foreach job $jobs time $seconds {
        set values [study::figures [file join [dict get $job folder] out.txt]]
        dict with values {
            set ratio [expr {$kit_pass_ghz > 0 ? $library_pass_ghz / $kit_pass_ghz : 0}]
            puts [format "%-16s %-16s %7.3f %7.3f %7.3f %7.3f %7.3f %4d %6.1f %6.1f %6.0f" \
                {*}[dict get $job label] $library_pass_ghz $library_fail_ghz $kit_pass_ghz \
                $kit_fail_ghz $ratio $transients $skew_far_s_rise_ps $skew_far_s_fall_ps $time]
            if {!$library_decided || !$kit_decided} {
                puts "  undecided: library $library_decided, kit $kit_decided"
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
