# Liberty reader

namespace eval libread {
    # simple attributes that hold a number
    variable numeric {
        area capacitance rise_capacitance fall_capacitance max_capacitance
        min_capacitance max_transition cell_leakage_power value
        process temperature voltage nom_process nom_temperature nom_voltage
        default_cell_leakage_power default_fanout_load default_inout_pin_cap
        default_input_pin_cap default_leakage_power_density
        default_max_transition default_output_pin_cap slew_derate_from_library
        input_threshold_pct_fall input_threshold_pct_rise
        output_threshold_pct_fall output_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    }

    # table groups, each with its kind of template
    variable tables {
        cell_rise lu_table_template cell_fall lu_table_template
        rise_transition lu_table_template fall_transition lu_table_template
        rise_power power_lut_template fall_power power_lut_template
    }

    # Delays and transitions grow with the load, so a row of one of these
    # tables that falls along index_2 has had numbers moved.
    variable rising {cell_rise cell_fall rise_transition fall_transition}

    # groups that a characterised library holds, and its table variables
    variable kinds {
        library operating_conditions lu_table_template power_lut_template cell
        leakage_power pin timing internal_power cell_rise cell_fall
        rise_transition fall_transition rise_power fall_power
    }
    variable variables {
        input_net_transition input_transition_time total_output_net_capacitance
    }

    # attributes that every group of these kinds must carry
    variable required {
        lu_table_template {variable_1 index_1}
        power_lut_template {variable_1 index_1}
        leakage_power {value when}
        pin {direction}
        internal_power {related_pin}
    }

    # parser state
    variable path ""
    variable tokens {}
    variable position 0
    variable closed 0
}

# tokens as {type value line}: words, strings and the symbols ( ) { } : ; ,
proc libread::tokens {text} {
    variable path
    set tokens {}
    set line 1
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\n"} {
            incr line
            incr index
        } elseif {[string is space $char]} {
            incr index
        } elseif {[string range $text $index [expr {$index + 1}]] eq "/*"} {
            set end [string first "*/" $text [expr {$index + 2}]]
            if {$end < 0} {error "$path:$line: comment not closed"}
            incr line [regexp -all {\n} [string range $text $index $end]]
            set index [expr {$end + 2}]
        } elseif {$char eq "\\"} {
            if {![regexp -start $index {\A\\[ \t\r]*\n} $text continuation]} {
                error "$path:$line: backslash not at the end of the line"
            }
            incr index [string length $continuation]
            incr line
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$index + 1}]]
            set newline [string first "\n" $text $index]
            if {$end < 0 || ($newline >= 0 && $newline < $end)} {
                error "$path:$line: string not closed on its line"
            }
            lappend tokens [list string [string range $text [expr {$index + 1}] [expr {$end - 1}]] $line]
            set index [expr {$end + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list symbol $char $line]
            incr index
        } else {
            regexp -start $index {[^\s"(){}:;,\\]+} $text word
            lappend tokens [list word $word $line]
            incr index [string length $word]
        }
    }
    lappend tokens [list end "" $line]
    return $tokens
}

# Parse a Liberty file into nested groups {kind arguments attributes groups
# line lines}. Attributes is a dictionary of names and values, lines gives
# for each name the line of the name and then of each argument.
proc libread::parse {file {cells {}}} {
    variable path $file
    variable tokens
    variable position 0
    variable closed
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read Liberty"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # one library group and nothing after it
    set tokens [libread::tokens $text]
    lassign [lindex $tokens 0] type value line
    if {$type eq "end"} {error "$path: empty, no library group"}
    if {$type ne "word" || $value ne "library"} {
        error "$path:$line: '$value' where the library group should begin"
    }
    set library [libread::group]
    lassign [lindex $tokens $position] type value line
    if {$type ne "end"} {
        error "$path:$line: '$value' after the end of library [lindex $library 1 0] at line $closed"
    }

    set tokens {}
    libread::check $library {}

    # cells the caller expects
    foreach cell $cells {
        if {[llength [libread::children $library cell $cell]] == 0} {
            error "$path: cell $cell missing"
        }
    }
    return $library
}

# one group from the position: kind ( arguments ) { body }
proc libread::group {} {
    variable path
    variable tokens
    variable position
    variable closed
    lassign [lindex $tokens $position] type kind line
    incr position
    set arguments [lmap value [libread::arguments $kind $line] {lindex $value 0}]
    if {[lindex $tokens $position 1] ne "\{"} {
        error "$path:$line: group $kind has no body"
    }
    incr position
    set attributes {}
    set groups {}
    set lines {}
    set named {}
    while {1} {
        lassign [lindex $tokens $position] type name at
        if {$type eq "end"} {
            error "$path:$line: group $kind ([join $arguments {, }]) is not closed"
        }
        if {$type eq "symbol" && $name eq "\}"} {
            set closed $at
            incr position
            break
        }
        if {$type ne "word"} {
            error "$path:$at: unexpected '$name' in group $kind"
        }
        set next [lindex $tokens [expr {$position + 1}] 1]

        # simple attribute: name : value ;
        if {$next eq ":"} {
            incr position 2
            lassign [lindex $tokens $position] type value
            if {$type ni {word string}} {
                error "$path:$at: attribute $name has no value"
            }
            incr position
            if {[lindex $tokens $position 1] ne ";"} {
                error "$path:$at: attribute $name is not ended by ;"
            }
            incr position
            if {[dict exists $lines $name]} {
                error "$path:$at: attribute $name given twice in group $kind (first at line [lindex [dict get $lines $name] 0])"
            }
            lappend attributes $name $value
            dict set lines $name [list $at]
            continue
        }
        if {$next ne "("} {
            error "$path:$at: unexpected '$name' in group $kind"
        }

        # group, or complex attribute: name ( values ) ;
        set mark $position
        incr position
        set values [libread::arguments $name $at]
        if {[lindex $tokens $position 1] eq "\{"} {
            set position $mark
            set child [libread::group]
            set key [list $name [lindex $child 1 0]]
            if {[llength [lindex $child 1]] > 0} {
                if {[dict exists $named $key]} {
                    error "$path:$at: $name [lindex $child 1 0] given twice in group $kind (first at line [dict get $named $key])"
                }
                dict set named $key $at
            }
            lappend groups $child
            continue
        }
        if {[lindex $tokens $position 1] ne ";"} {
            error "$path:$at: attribute $name (...) is not ended by ;"
        }
        incr position
        if {[dict exists $lines $name]} {
            error "$path:$at: attribute $name given twice in group $kind (first at line [lindex [dict get $lines $name] 0])"
        }
        lappend attributes $name [lmap value $values {lindex $value 0}]
        dict set lines $name [list $at {*}[lmap value $values {lindex $value 1}]]
    }
    return [list $kind $arguments $attributes $groups $line $lines]
}

# ( a, b, ... ) as a list of {value line}
proc libread::arguments {name line} {
    variable path
    variable tokens
    variable position
    if {[lindex $tokens $position 1] ne "("} {
        error "$path:$line: ( missing after $name"
    }
    incr position
    set values {}
    if {[lindex $tokens $position 1] eq ")"} {
        incr position
        return $values
    }
    while {1} {
        lassign [lindex $tokens $position] type value at
        if {$type ni {word string}} {
            error "$path:$at: ( of $name at line $line is not closed, '$value' found"
        }
        lappend values [list $value $at]
        incr position
        lassign [lindex $tokens $position] type value at
        incr position
        if {$value eq ")" && $type eq "symbol"} {break}
        if {$value ne "," || $type ne "symbol"} {
            error "$path:$at: ( of $name at line $line is not closed, '$value' found"
        }
    }
    return $values
}

# Match a finite decimal number by pattern, because string is double also
# takes inf, nan and 0x10.
proc libread::number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs(double($text)) <= 1.7976931348623157e308}
}

# a count and its noun
proc libread::count {number noun} {
    if {$number == 1} {return "1 $noun"}
    return "$number ${noun}s"
}

# entries of an index or of one values row
proc libread::entries {text} {
    lmap entry [split $text ,] {string trim $entry}
}

# check a group and every group below it
proc libread::check {group templates} {
    variable path
    variable numeric
    variable tables
    variable required
    variable kinds
    variable variables
    lassign $group kind arguments attributes children line lines

    # numbers of simple attributes
    foreach name $numeric {
        if {[dict exists $attributes $name] && ![libread::number [dict get $attributes $name]]} {
            error "$path:[lindex [dict get $lines $name] 0]: $name '[dict get $attributes $name]' is no finite number"
        }
    }

    # indices of finite, increasing numbers
    foreach name {index_1 index_2 index_3} {
        if {![dict exists $attributes $name]} continue
        set values [dict get $attributes $name]
        set at [lindex [dict get $lines $name] 0]
        if {[llength $values] != 1} {
            error "$path:$at: $name of $kind has [llength $values] strings, 1 needed"
        }
        set previous ""
        foreach entry [libread::entries [lindex $values 0]] {
            if {![libread::number $entry]} {
                error "$path:$at: '$entry' in $name of $kind is no finite number"
            }
            if {$previous ne "" && $entry <= $previous} {
                error "$path:$at: $name of $kind does not increase at $entry"
            }
            set previous $entry
        }
    }

    # groups of the kinds a characterised library holds
    if {$kind ni $kinds} {
        error "$path:$line: $kind is no group of a characterised library"
    }

    # a template has an index for each variable, and variables by name
    if {$kind in {lu_table_template power_lut_template}} {
        foreach number {1 2 3} {
            if {[dict exists $attributes variable_$number] != [dict exists $attributes index_$number]} {
                error "$path:$line: $kind [lindex $arguments 0] has variable_$number and index_$number not both"
            }
            if {[dict exists $attributes variable_$number] && [dict get $attributes variable_$number] ni $variables} {
                error "$path:[lindex [dict get $lines variable_$number] 0]: variable_$number '[dict get $attributes variable_$number]' is no table variable"
            }
        }
    }

    # templates of the library
    if {$kind eq "library"} {
        foreach child $children {
            if {[lindex $child 0] in {lu_table_template power_lut_template}} {
                dict set templates [lindex $child 0] [lindex $child 1 0] $child
            }
        }
    }

    # attributes that the groups of a characterised library carry
    if {[dict exists $required $kind]} {
        foreach name [dict get $required $kind] {
            if {![dict exists $attributes $name]} {
                error "$path:$line: $kind group has no $name"
            }
        }
    }

    # every related_pin names a pin of the cell, every condition and
    # function only its inputs
    if {$kind eq "cell"} {
        set pins {}
        foreach pin [libread::children $group pin] {
            lappend pins {*}[lindex $pin 1]
        }
        libread::related $group $pins [lindex $arguments 0]
        libread::arcs $group [lindex $arguments 0]
        libread::conditions $group [lindex $arguments 0]
    }

    if {[dict exists $tables $kind] || [dict exists $attributes values]} {
        foreach name [dict keys $attributes] {
            if {$name ni {index_1 index_2 index_3 values}} {
                error "$path:[lindex [dict get $lines $name] 0]: $name is no attribute of a $kind table"
            }
        }
        libread::table $group $templates
    }
    foreach child $children {
        libread::check $child $templates
    }
}

# when and function strings of a cell against its input pins
proc libread::conditions {group cell} {
    variable path
    set inputs {}
    foreach pin [libread::children $group pin] {
        if {[libread::attribute $pin direction] eq "input"} {
            lappend inputs {*}[lindex $pin 1]
        }
    }

    # leakage states: inputs only, each once, and no state twice
    set states {}
    foreach leakage [libread::children $group leakage_power] {
        set when [libread::attribute $leakage when]
        set at [libread::line $leakage when]
        set names [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $when]
        foreach name $names {
            if {$name ni $inputs} {
                error "$path:$at: when \"$when\" names $name, which is no input of cell $cell"
            }
        }
        if {[llength [lsort -unique $names]] != [llength $names]} {
            error "$path:$at: when \"$when\" names a pin twice"
        }
        if {[dict exists $states $when]} {
            error "$path:$at: leakage state \"$when\" given twice in cell $cell (first at line [dict get $states $when])"
        }
        dict set states $when $at
    }

    # output functions of the inputs
    foreach pin [libread::children $group pin] {
        set function [libread::attribute $pin function]
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
            if {$name ni $inputs} {
                error "$path:[libread::line $pin function]: function \"$function\" of pin [lindex $pin 1 0] names $name, which is no input of cell $cell"
            }
        }
    }
}

# arcs of every pin: each from another pin that is an input, and once each
proc libread::arcs {group cell} {
    variable path
    set inputs {}
    foreach pin [libread::children $group pin] {
        if {[libread::attribute $pin direction] in {input inout}} {
            lappend inputs {*}[lindex $pin 1]
        }
    }
    foreach pin [libread::children $group pin] {
        set name [lindex $pin 1 0]
        set seen {}
        foreach child [lindex $pin 3] {
            lassign $child kind arguments attributes children line lines
            if {$kind ni {timing internal_power} || ![dict exists $attributes related_pin]} {continue}
            set related [dict get $attributes related_pin]
            set at [lindex [dict get $lines related_pin] 0]
            foreach from $related {
                if {$from eq $name || $from ni $inputs} {
                    error "$path:$at: $kind of pin $name in cell $cell is related to $from, which is no input"
                }
            }
            set key [list $kind $related [libread::attribute $child timing_type] [libread::attribute $child when]]
            if {[dict exists $seen $key]} {
                error "$path:$at: second $kind group of pin $name from $related in cell $cell (first at line [dict get $seen $key])"
            }
            dict set seen $key $at
        }
    }
}

# related_pin of every group below a cell
proc libread::related {group pins cell} {
    variable path
    foreach child [lindex $group 3] {
        lassign $child kind arguments attributes children line lines
        if {$kind eq "timing" && ![dict exists $attributes related_pin]} {
            error "$path:$line: timing group in cell $cell has no related_pin"
        }
        if {[dict exists $attributes related_pin]} {
            set related [dict get $attributes related_pin]
            set at [lindex [dict get $lines related_pin] 0]
            if {[llength $related] == 0} {
                error "$path:$at: related_pin is empty"
            }
            foreach name $related {
                if {$name ni $pins} {
                    error "$path:$at: related_pin $name is no pin of cell $cell"
                }
            }
        }
        libread::related $child $pins $cell
    }
}

# a table's values against its own index or its template's
proc libread::table {group templates} {
    variable path
    variable tables
    variable rising
    lassign $group kind arguments attributes children line lines
    set template [lindex $arguments 0]
    if {![dict exists $attributes values]} {
        error "$path:$line: $kind table has no values"
    }

    # indices of the table, else of its template
    set source {}
    if {$template ne "scalar"} {
        set family lu_table_template
        if {[dict exists $tables $kind]} {set family [dict get $tables $kind]}
        if {![dict exists $templates $family $template]} {
            error "$path:$line: $kind uses $family $template, which the library does not define"
        }
        set source [lindex [dict get $templates $family $template] 2]
    }
    foreach name {index_1 index_2 index_3} {
        if {[dict exists $attributes $name] && [dict exists $source $name]
            && [libread::entries [lindex [dict get $attributes $name] 0]] ne [libread::entries [lindex [dict get $source $name] 0]]} {
            error "$path:[lindex [dict get $lines $name] 0]: $name of $kind differs from that of its template $template"
        }
    }
    set sizes {}
    foreach name {index_1 index_2 index_3} {
        if {[dict exists $attributes $name]} {
            lappend sizes [llength [libread::entries [lindex [dict get $attributes $name] 0]]]
        } elseif {[dict exists $source $name]} {
            lappend sizes [llength [libread::entries [lindex [dict get $source $name] 0]]]
        } else {
            break
        }
    }
    switch [llength $sizes] {
        0 {set rows 1; set columns 1}
        1 {set rows 1; set columns [lindex $sizes 0]}
        2 {lassign $sizes rows columns}
        default {error "$path:$line: $kind has three indices, which the reader does not take"}
    }

    # rows, then numbers in each row
    set values [dict get $attributes values]
    set at [dict get $lines values]
    if {[llength $values] != $rows} {
        error "$path:[lindex $at 0]: $kind has [libread::count [llength $values] row] of values, index_1 has $rows"
    }
    foreach row $values rowline [lrange $at 1 end] {
        set entries [libread::entries $row]
        if {[llength $entries] != $columns} {
            set index [expr {$rows == 1 ? "index_1" : "index_2"}]
            error "$path:$rowline: $kind values row has [libread::count [llength $entries] number], $index has $columns"
        }
        set previous ""
        foreach entry $entries {
            if {![libread::number $entry]} {
                error "$path:$rowline: '$entry' in $kind values is no finite number"
            }
            if {$kind in $rising && $previous ne "" && $entry < $previous} {
                error "$path:$rowline: $kind values row falls from $previous to $entry along index_2"
            }
            set previous $entry
        }
    }
}

# subgroups of a kind, optionally of one name
proc libread::children {group kind {name ""}} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $kind && ($name eq "" || [lindex $child 1 0] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

# attribute value, or the default
proc libread::attribute {group name {default ""}} {
    set attributes [lindex $group 2]
    if {[dict exists $attributes $name]} {return [dict get $attributes $name]}
    return $default
}

# line of a group, or of one of its attributes
proc libread::line {group {name ""}} {
    if {$name eq ""} {return [lindex $group 4]}
    set lines [lindex $group 5]
    if {[dict exists $lines $name]} {return [lindex [dict get $lines $name] 0]}
    return [lindex $group 4]
}

# table group as rows of numbers
proc libread::values {table} {
    lmap row [libread::attribute $table values] {libread::entries $row}
}
