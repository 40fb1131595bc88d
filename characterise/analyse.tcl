# Deck results

namespace eval analyse {
    # outputs must end each window within this share of the supply of their rail
    variable settled 0.02

    # the printed sum of the leakage currents may differ from the sum of the
    # printed currents by this share of their magnitudes, because every
    # figure carries six digits
    variable sum_tolerance 2e-5
}

# delay, transition and energy of every edge of one copy; leakage gives the
# DC supply power after a rise and after a fall of the input
proc analyse::copy {data group edges load_pf vdd leakage label} {
    variable settled
    set times [measure::column $data time $label]
    set input [measure::column $data "v(in_$group)" $label]
    set output [measure::column $data "v(y_$group)" $label]
    set supply [measure::column $data "i(VDD_$group)" $label]
    set half [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set results {}
    foreach edge $edges {
        lassign $edge slew direction start end
        set where "$label, $direction edge at [format %.4g [expr {$slew * 1e12}]] ps slew in [dict get $data path]"

        # output edge from where the output settles
        set before [measure::value_at $times $output $start $where]
        set after [measure::value_at $times $output $end $where]
        if {abs($after - $before) < 0.5 * $vdd} {
            error "$where: output does not switch"
        }
        if {min($after, abs($vdd - $after)) > $settled * $vdd} {
            error "$where: output not settled by the end of its window"
        }
        set out [expr {$after > $before ? "rise" : "fall"}]

        # delay and 20 to 80 transition
        set input_half [measure::crossing $times $input $start $end $half $direction $where]
        set output_half [measure::crossing $times $output $start $end $half $out $where]
        set first [expr {$out eq "rise" ? $low : $high}]
        set second [expr {$out eq "rise" ? $high : $low}]
        set at_first [measure::crossing $times $output $start $end $first $out $where]
        set at_second [measure::crossing $times $output $start $end $second $out $where]

        # Supply energy less the DC leakage of the state after the edge, and
        # less what the supply gave the load within this window, because an
        # output tail that runs past the window end belongs to no edge.
        set drawn [expr {-$vdd * [measure::integral $times $supply $start $end $where]}]
        set energy [expr {$drawn - [dict get $leakage $direction] * ($end - $start)}]
        if {$out eq "rise"} {
            set energy [expr {$energy - $load_pf * 1e-12 * $vdd * ($after - $before)}]
        }

        # time from the edge until the output stays within the settling band
        set target [expr {$out eq "rise" ? $vdd : 0.0}]
        set index [measure::index_before $times $end]
        while {$index > 0 && [lindex $times $index] > $start
               && abs([lindex $output $index] - $target) <= $settled * $vdd} {
            incr index -1
        }
        set settle [expr {[lindex $times $index] - $start}]

        lappend results [dict create slew $slew input $direction output $out \
            delay [expr {$output_half - $input_half}] \
            transition [expr {$at_second - $at_first}] \
            energy $energy settle $settle]
    }
    return $results
}

# input charge of a group's copy over each edge, as capacitance, from the
# source of the driven pin or of its partner (VINB)
proc analyse::charge {data group edges vdd label {source VIN}} {
    set times [measure::column $data time $label]
    set current [measure::column $data "i(${source}_$group)" $label]
    set results {}
    foreach edge $edges {
        lassign $edge slew direction start end
        set where "$label, $direction edge at [format %.4g [expr {$slew * 1e12}]] ps slew in [dict get $data path]"
        set charge [expr {-[measure::integral $times $current $start $end $where]}]
        lappend results [dict create slew $slew input $direction capacitance [expr {abs($charge) / $vdd}]]
    }
    return $results
}

# leakage power of each state from the printed supply currents; the deck
# prints each state's current once and then its end marker
proc analyse::leakage {path count vdd label} {
    variable sum_tolerance
    if {![file readable $path]} {
        error "$label: no simulation output ($path missing)"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    # currents by state and their sum, up to the end marker
    set currents [dict create]
    set stated ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "jms-leakage-end"} {
            set ended 1
            break
        }
        if {[regexp {^leakage_sum\s*=\s*(\S+)$} $line -> sum_text]} {
            if {$stated ne ""} {
                error "$label: line $number of $path gives the sum of the currents again"
            }
            set stated $sum_text
            if {![measure::finite $stated]} {
                error "$label: line $number of $path holds the sum '$stated', no finite number"
            }
            continue
        }
        if {![regexp -nocase {^i\(vdd_} $line]} {continue}
        if {![regexp -nocase {^i\(vdd_([0-9]+)\)\s*=\s*(\S+)$} $line -> index current]} {
            error "$label: line $number of $path is no supply current: $line"
        }
        set index [scan $index %d]
        if {$index >= $count} {
            error "$label: line $number of $path names state $index, the deck has $count"
        }
        if {[dict exists $currents $index]} {
            error "$label: line $number of $path gives the current of state $index again"
        }
        if {![measure::finite $current]} {
            error "$label: supply current '$current' of state $index in $path is no finite number"
        }
        if {$current >= 0} {
            error "$label: supply current $current of state $index in $path does not flow from the supply"
        }
        dict set currents $index $current
    }
    if {!$ended} {
        error "$label: $path has no end marker, so the run did not finish"
    }

    set powers {}
    set sum 0.0
    set magnitude 0.0
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $currents $index]} {
            error "$label: supply current of state $index missing from $path"
        }
        set current [dict get $currents $index]
        set sum [expr {$sum + $current}]
        set magnitude [expr {$magnitude + abs($current)}]
        lappend powers [expr {-$vdd * $current}]
    }

    # compare with the sum ngspice printed, to six digits as the currents
    if {$stated eq ""} {
        error "$label: $path has no sum of the supply currents"
    }
    if {abs($sum - $stated) > $sum_tolerance * $magnitude} {
        error "$label: supply currents in $path add up to [format %.6e $sum], ngspice printed $stated"
    }
    return $powers
}
