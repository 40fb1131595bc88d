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

# every assignment of the given pins, as dicts in the order of pins; pairs
# lists lead and partner pins, and a partner whose lead is among the pins
# takes the opposite value
proc logic::assignments {pins {pairs {}}} {
    set follows [dict create]
    foreach {lead partner} $pairs {
        if {$lead in $pins && $partner in $pins} {dict set follows $partner $lead}
    }
    set result [list [dict create]]
    foreach pin $pins {
        if {[dict exists $follows $pin]} {continue}
        set next {}
        foreach partial $result {
            lappend next [dict merge $partial [dict create $pin 0]] [dict merge $partial [dict create $pin 1]]
        }
        set result $next
    }
    if {[dict size $follows] == 0} {return $result}

    # partners follow their leads, and every dict keeps the order of pins
    lmap partial $result {
        set values [dict create]
        foreach pin $pins {
            if {[dict exists $follows $pin]} {
                dict set values $pin [expr {1 - [dict get $partial [dict get $follows $pin]]}]
            } else {
                dict set values $pin [dict get $partial $pin]
            }
        }
        set values
    }
}

# the other pin of the pair that holds pin, or "" when it is in none
proc logic::partner {pairs pin} {
    foreach {lead partner} $pairs {
        if {$pin eq $lead} {return $partner}
        if {$pin eq $partner} {return $lead}
    }
    return ""
}

# sensitive side states of input pin towards output function:
# a list of {side sense}, sense positive when the output follows the pin.
# The partner of a paired pin moves the opposite way with it, so it is no
# side pin.
proc logic::states {function pins pin {pairs {}}} {
    set partner [logic::partner $pairs $pin]
    set others [lmap other $pins {
        if {$other eq $pin || $other eq $partner} continue
        set other
    }]
    set states {}
    foreach side [logic::assignments $others $pairs] {
        set low [logic::evaluate $function $pins [dict merge $side [logic::moved $pin $partner 0]]]
        set high [logic::evaluate $function $pins [dict merge $side [logic::moved $pin $partner 1]]]
        if {$low != $high} {
            lappend states [list $side [expr {$high > $low ? "positive" : "negative"}]]
        }
    }
    return $states
}

# inputs of a side state that an edge of pin to value turns on: the output
# follows each of them after the edge and does not before it
proc logic::turned_on {function pins pin partner side value} {
    set before [dict merge $side [logic::moved $pin $partner [expr {1 - $value}]]]
    set after [dict merge $side [logic::moved $pin $partner $value]]
    set found {}
    dict for {input level} $side {
        set follows {}
        foreach values [list $before $after] {
            set flipped [dict replace $values $input [expr {1 - $level}]]
            lappend follows [expr {[logic::evaluate $function $pins $values] != [logic::evaluate $function $pins $flipped]}]
        }
        if {$follows eq {0 1}} {lappend found $input}
    }
    return $found
}

# values of a driven pin and its partner, if any, for a value of the pin
proc logic::moved {pin partner value} {
    set values [dict create $pin $value]
    if {$partner ne ""} {dict set values $partner [expr {1 - $value}]}
    return $values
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

# timing_sense of a partner pin, which moves opposite to its lead
proc logic::opposite {sense} {
    switch -- $sense {
        positive_unate {return negative_unate}
        negative_unate {return positive_unate}
        non_unate {return non_unate}
        default {error "timing sense '$sense' not known"}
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
