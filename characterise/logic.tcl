# Cell logic and arcs

namespace eval logic {}

# Liberty function to a Tcl expression over the array v
proc logic::expression {function pins} {
    set result ""
    set rest $function
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} {continue}
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> name rest]} {
            if {$name ni $pins} {
                error "function '$function' names $name, which is no input"
            }
            append result "\$v($name)"
            continue
        }
        set symbol [string index $rest 0]
        set rest [string range $rest 1 end]
        switch -- $symbol {
            ! {append result "!"}
            * - & {append result " && "}
            + - | {append result " || "}
            ^ {append result " ^ "}
            ( - ) {append result $symbol}
            0 - 1 {append result $symbol}
            default {error "function '$function' holds '$symbol'"}
        }
    }
    return $result
}

# value 0 or 1 of a function for a dict of input values
proc logic::evaluate {function pins values} {
    foreach pin $pins {set v($pin) [dict get $values $pin]}
    set tcl [logic::expression $function $pins]
    expr "($tcl) ? 1 : 0"
}

# every assignment of the given pins, as dicts
proc logic::assignments {pins} {
    set result [list [dict create]]
    foreach pin $pins {
        set next {}
        foreach partial $result {
            lappend next [dict merge $partial [dict create $pin 0]] [dict merge $partial [dict create $pin 1]]
        }
        set result $next
    }
    return $result
}

# sensitive side states of input pin towards output function:
# a list of {side sense}, sense positive when the output follows the pin
proc logic::states {function pins pin} {
    set others [lsearch -all -inline -not -exact $pins $pin]
    set states {}
    foreach side [logic::assignments $others] {
        set low [logic::evaluate $function $pins [dict merge $side [dict create $pin 0]]]
        set high [logic::evaluate $function $pins [dict merge $side [dict create $pin 1]]]
        if {$low != $high} {
            lappend states [list $side [expr {$high > $low ? "positive" : "negative"}]]
        }
    }
    return $states
}

# Liberty timing_sense from a list of states
proc logic::sense {states} {
    set senses [lsort -unique [lmap state $states {lindex $state 1}]]
    switch -- $senses {
        positive {return positive_unate}
        negative {return negative_unate}
        default {return non_unate}
    }
}

# input edge that gives an output edge in a state of the given sense
proc logic::input_edge {sense output_edge} {
    if {$sense eq "positive"} {return $output_edge}
    expr {$output_edge eq "rise" ? "fall" : "rise"}
}

# Liberty when string of a full input assignment
proc logic::when {values} {
    join [lmap {pin value} $values {expr {$value ? $pin : "!$pin"}}] "&"
}

# short name of a side state, such as A1=0_S=1
proc logic::state_name {side} {
    if {[dict size $side] == 0} {return "none"}
    join [lmap {pin value} $side {string cat $pin = $value}] "_"
}
