# Kit comparison figures

namespace eval kitcmp {
    # copy number: driven pin, side state, and whether X follows the pin
    variable arcs {
        1 {A0 "A1 low, S low" follows}
        2 {A0 "A1 high, S low" follows}
        3 {A1 "A0 low, S high" follows}
        4 {A1 "A0 high, S high" follows}
        5 {S "A0 high, A1 low" inverts}
        6 {S "A0 low, A1 high" follows}
    }

    # figure name: our copies, our cell, kit copies, kit cell
    variable pairs {
        mux2_1 {jms1 jms_mux2_1 kit1 sg13g2_mux2_1}
        mux2_2 {jms2 jms_mux2_2 kit2 sg13g2_mux2_2}
    }

    # X must end each window within this share of the supply of its rail
    variable settled 0.02

    variable marker "kitcmp measures complete"
}

# Read every "name = value" line of an ngspice log
proc kitcmp::read_log {path} {
    variable marker
    if {[catch {open $path} channel]} {
        error "$path: cannot read the ngspice log"
    }
    set text [read $channel]
    close $channel

    # Refuse a log that stopped early
    if {[lsearch -exact [split $text \n] $marker] < 0} {
        error "$path: the ngspice log ends without the line '$marker'"
    }

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Look up one number
proc kitcmp::number {values name path} {
    if {![dict exists $values $name]} {
        error "$path: no value for $name"
    }
    set value [dict get $values $name]

    # Accept decimal notation only, because Tcl also reads nan, inf and hex
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$path: value for $name is not a number: $value"
    }
    return $value
}

# Name the rail that X sits on
proc kitcmp::rail {voltage vdd where} {
    variable settled
    if {abs($voltage) <= $settled * $vdd} {
        return low
    }
    if {abs($vdd - $voltage) <= $settled * $vdd} {
        return high
    }
    error "$where: X at [format %.4g $voltage] V is not within [expr {$settled * 100}]% of a rail"
}

# Work out delay and energy of the twelve output edges of one cell
proc kitcmp::edges {values group cell path} {
    variable arcs
    set vdd [kitcmp::number $values supply $path]
    set window [kitcmp::number $values window $path]
    set results {}
    dict for {arc setting} $arcs {
        lassign $setting pin side sense
        set copy ${group}_$arc
        foreach edge {rise fall} {
            set where "$path: $cell, $pin $edge with $side"

            # Check that X moved to the expected rail
            if {$edge eq "rise"} {
                set before [kitcmp::number $values start_$copy $path]
                set leak [kitcmp::number $values leak_high_$copy $path]
            } else {
                set before [kitcmp::number $values end_rise_$copy $path]
                set leak [kitcmp::number $values leak_low_$copy $path]
            }
            set after [kitcmp::number $values end_${edge}_$copy $path]
            set output [expr {($edge eq "rise") == ($sense eq "follows") ? "rise" : "fall"}]
            set expected [expr {$output eq "rise" ? {low high} : {high low}}]
            if {[list [kitcmp::rail $before $vdd $where] [kitcmp::rail $after $vdd $where]] ne $expected} {
                error "$where: X does not $output"
            }

            set delay [kitcmp::number $values delay_${edge}_$copy $path]
            if {$delay <= 0} {
                error "$where: delay [format %.4g $delay] s is not positive"
            }

            # Take leakage and the charge of a rising load from the supply energy
            set supply [kitcmp::number $values supply_${edge}_$copy $path]
            set load [kitcmp::number $values load_${edge}_$copy $path]
            set energy [expr {-$vdd * $supply + $vdd * $leak * $window}]
            if {$load > 0} {
                set energy [expr {$energy - $vdd * $load}]
            }

            lappend results [dict create arc "$pin $edge with $side" output $output \
                delay $delay energy $energy]
        }
    }
    return $results
}

# Pick the slowest edge
proc kitcmp::worst {edges} {
    set worst [lindex $edges 0]
    foreach edge [lrange $edges 1 end] {
        if {[dict get $edge delay] > [dict get $worst delay]} {
            set worst $edge
        }
    }
    return $worst
}

# Average the energy over all edges
proc kitcmp::mean_energy {edges} {
    set total 0.0
    foreach edge $edges {
        set total [expr {$total + [dict get $edge energy]}]
    }
    return [expr {$total / [llength $edges]}]
}

# Gather the figures of one log as names and values, and the slowest edges
proc kitcmp::figures {path} {
    variable pairs
    set values [kitcmp::read_log $path]
    set figures {}
    set notes {}
    dict for {name pair} $pairs {
        lassign $pair ours our_cell kit kit_cell
        set our_edges [kitcmp::edges $values $ours $our_cell $path]
        set kit_edges [kitcmp::edges $values $kit $kit_cell $path]
        set our_worst [kitcmp::worst $our_edges]
        set kit_worst [kitcmp::worst $kit_edges]
        set our_energy [kitcmp::mean_energy $our_edges]
        set kit_energy [kitcmp::mean_energy $kit_edges]
        if {$kit_energy <= 0} {
            error "$path: $kit_cell has a mean energy of [format %.4g $kit_energy] J"
        }
        lappend figures \
            ${our_cell}_delay_ps [expr {[dict get $our_worst delay] * 1e12}] \
            ${kit_cell}_delay_ps [expr {[dict get $kit_worst delay] * 1e12}] \
            ${name}_delay_ratio [expr {[dict get $our_worst delay] / [dict get $kit_worst delay]}] \
            ${our_cell}_energy_fj [expr {$our_energy * 1e15}] \
            ${kit_cell}_energy_fj [expr {$kit_energy * 1e15}] \
            ${name}_energy_ratio [expr {$our_energy / $kit_energy}]
        lappend notes "$our_cell is slowest at [dict get $our_worst arc], $kit_cell at [dict get $kit_worst arc]"
    }
    return [list $figures $notes]
}

# Print the figures of the run
proc kitcmp::main {arguments} {
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        error "usage: tclsh kitcmp.tcl \[ngspice log\], or SIGNOFF_DIR set"
    }
    puts "kitcmp: reading $path"
    lassign [kitcmp::figures $path] figures notes
    puts [join $notes \n]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kitcmp::main $argv} message]} {
        puts stderr "kitcmp: $message"
        exit 1
    }
}
