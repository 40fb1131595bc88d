# Waveform measures

namespace eval measure {}

# read an ngspice wrdata file with one time column and vector names
proc measure::read_data {path label} {
    if {![file exists $path]} {
        error "$label: no simulation data ($path missing)"
    }
    set channel [open $path]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        close $channel
        error "$label: unreadable data header in $path"
    }
    set count [llength $names]
    foreach name $names {set columns($name) {}}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {continue}
        if {[llength $values] != $count} {
            close $channel
            error "$label: line $number of $path has [llength $values] values, expected $count"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "$label: line $number of $path holds '$value', no number"
            }
            lappend columns($name) $value
        }
    }
    close $channel
    if {$number < 3} {
        error "$label: $path holds no data rows"
    }
    set data [dict create names $names]
    foreach name $names {
        dict set data column $name $columns($name)
    }
    return $data
}

# one column of read data, by vector name
proc measure::column {data name label} {
    set key [string tolower $name]
    foreach candidate [dict get $data names] {
        if {[string tolower $candidate] eq $key} {
            return [dict get $data column $candidate]
        }
    }
    error "$label: vector $name missing from the simulation data"
}

# index of the last point at or before time t (0 when t is before the data)
proc measure::index_before {times at} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {[lindex $times 0] >= $at} {return 0}
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# time of the first crossing of level in direction rise or fall within from..to
proc measure::crossing {times values from to level direction label} {
    set last [expr {[llength $times] - 1}]
    set index [measure::index_before $times $from]
    set previous_time [lindex $times $index]
    set previous_value [lindex $values $index]
    for {incr index} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            set at [expr {$previous_time + ($level - $previous_value) / double($value - $previous_value) * ($time - $previous_time)}]
            if {$at >= $from && $at <= $to} {return $at}
        }
        if {$time > $to} {break}
        set previous_time $time
        set previous_value $value
    }
    error "$label: no $direction crossing of [format %.4g $level] V between [format %.4g $from] and [format %.4g $to] s"
}

# value at time t, linear between points
proc measure::value_at {times values at label} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "$label: no data at [format %.4g $at] s"
    }
    set index [measure::index_before $times $at]
    set time [lindex $times $index]
    set value [lindex $values $index]
    if {$time == $at || $index == [llength $times] - 1} {return $value}
    set next_time [lindex $times $index+1]
    set next_value [lindex $values $index+1]
    expr {$value + ($at - $time) / double($next_time - $time) * ($next_value - $value)}
}

# trapezoidal integral of values over from..to
proc measure::integral {times values from to label} {
    if {$to <= $from} {
        error "$label: empty integration window"
    }
    if {$to > [lindex $times end]} {
        error "$label: data ends before [format %.4g $to] s"
    }
    set previous_time $from
    set previous_value [measure::value_at $times $values $from $label]
    set sum 0.0
    set index [expr {[measure::index_before $times $from] + 1}]
    while {[lindex $times $index] < $to} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set sum [expr {$sum + 0.5 * ($previous_value + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
        incr index
    }
    set end [measure::value_at $times $values $to $label]
    expr {$sum + 0.5 * ($previous_value + $end) * ($to - $previous_time)}
}

# the state whose delay is greatest; the first of equals wins
proc measure::slowest {delays label} {
    if {[llength $delays] == 0} {
        error "$label: no side state to choose from"
    }
    set best ""
    set worst ""
    foreach {state delay} $delays {
        if {![string is double -strict $delay]} {
            error "$label: delay '$delay' of state $state is no number"
        }
        if {$worst eq "" || $delay > $worst} {
            set worst $delay
            set best $state
        }
    }
    return $best
}
