# Waveform measures

namespace eval measure {
    # a column's mean may differ from the one ngspice states by this share of
    # its mean magnitude, which covers the eight digits of the written data
    variable mean_tolerance 1e-6
}

# true for a finite decimal number, as ngspice writes them
proc measure::finite {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && abs(double($value)) <= 1.7976931348623157e308}
}

# read an ngspice wrdata file written by a deck of decks::transient: the
# vector names, one row per time point, then the deck's trailer of the row
# count and every column's mean, and its end marker
proc measure::read_data {path names label} {
    variable mean_tolerance
    if {![file readable $path]} {
        error "$label: no simulation data ($path missing)"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    # header: time, then each vector the deck wrote, once each
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] == 0} {
        error "$label: $path is empty"
    }
    set wanted [concat time $names]
    if {[string tolower $header] ne [string tolower $wanted]} {
        if {[llength [lsort -unique [string tolower $header]]] != [llength $header]} {
            error "$label: $path names a column twice: $header"
        }
        error "$label: columns of $path are '$header', the deck wrote '$wanted'"
    }
    set count [llength $header]
    foreach name $header {set columns($name) {}}

    # rows up to the trailer
    set number 1
    set trailer [llength $lines]
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {continue}
        if {[string match "*=*" $line] || [lindex $values 0] eq "jms-data-end"} {
            set trailer [expr {$number - 1}]
            break
        }
        if {[llength $values] != $count} {
            error "$label: line $number of $path has [llength $values] values, expected $count"
        }
        foreach name $header value $values {
            if {![measure::finite $value]} {
                error "$label: line $number of $path holds '$value', no finite number"
            }
            lappend columns($name) $value
        }
        set time [lindex $values 0]
        if {$previous ne "" && $time <= $previous} {
            error "$label: time does not increase at line $number of $path"
        }
        set previous $time
    }
    set rows [llength $columns(time)]
    if {$rows == 0} {
        error "$label: $path holds no data rows"
    }

    # trailer: row count and means as ngspice computed them, then the marker
    set stated [dict create]
    set ended 0
    set number $trailer
    foreach line [lrange $lines $trailer end] {
        incr number
        if {[string trim $line] eq ""} {continue}
        if {$ended} {
            error "$label: line $number of $path follows the end marker"
        }
        if {[string trim $line] eq "jms-data-end"} {
            set ended 1
        } elseif {[regexp {^(\S+) = (\S+)$} [string trim $line] -> key value] && [measure::finite $value]} {
            if {[dict exists $stated $key]} {
                error "$label: line $number of $path repeats $key"
            }
            dict set stated $key $value
        } else {
            error "$label: line $number of $path is no trailer line: [string trim $line]"
        }
    }
    if {!$ended} {
        error "$label: $path has no end marker, so the run did not finish writing it"
    }
    if {![dict exists $stated length(time)]} {
        error "$label: trailer of $path has no row count"
    }
    if {[dict get $stated length(time)] != $rows} {
        error "$label: $path holds $rows rows, its trailer states [format %.0f [dict get $stated length(time)]]"
    }
    foreach name $header {
        set key "mean([string tolower $name])"
        if {$name eq "time"} {continue}
        if {![dict exists $stated $key]} {
            error "$label: trailer of $path has no $key"
        }
        set sum 0.0
        set magnitude 0.0
        foreach value $columns($name) {
            set sum [expr {$sum + $value}]
            set magnitude [expr {$magnitude + abs($value)}]
        }
        set mean [expr {$sum / $rows}]
        set allowed [expr {$mean_tolerance * $magnitude / $rows + 1e-30}]
        if {abs($mean - [dict get $stated $key]) > $allowed} {
            error "$label: column $name of $path has mean [format %.8e $mean], its trailer states [dict get $stated $key]"
        }
    }
    if {[dict size $stated] != [llength $header]} {
        error "$label: trailer of $path holds [dict size $stated] figures, expected [llength $header]"
    }

    set data [dict create path $path names $header]
    foreach name $header {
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
    error "$label: vector $name missing from [dict get $data path]"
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
