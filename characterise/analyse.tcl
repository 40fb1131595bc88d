# Deck results

namespace eval analyse {
    # outputs must end each window within this share of the supply of their rail
    variable settled 0.02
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
        set where "$label, $direction edge at [format %.4g [expr {$slew * 1e12}]] ps slew"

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

# input charge of a group's copy over each edge, as capacitance
proc analyse::charge {data group edges vdd label} {
    set times [measure::column $data time $label]
    set current [measure::column $data "i(VIN_$group)" $label]
    set results {}
    foreach edge $edges {
        lassign $edge slew direction start end
        set where "$label, $direction edge at [format %.4g [expr {$slew * 1e12}]] ps slew"
        set charge [expr {-[measure::integral $times $current $start $end $where]}]
        lappend results [dict create slew $slew input $direction capacitance [expr {abs($charge) / $vdd}]]
    }
    return $results
}

# leakage power of each state from the printed supply currents
proc analyse::leakage {path count vdd label} {
    if {![file readable $path]} {
        error "$label: no simulation output ($path missing)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set powers {}
    for {set index 0} {$index < $count} {incr index} {
        if {![regexp -nocase -line "^i\\(vdd_$index\\)\\s*=\\s*(\\S+)\\s*$" $text -> current]} {
            error "$label: supply current of state $index missing from $path"
        }
        if {![string is double -strict $current]} {
            error "$label: supply current '$current' of state $index is no number"
        }
        lappend powers [expr {-$vdd * $current}]
    }
    return $powers
}
