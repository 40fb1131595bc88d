# Liberty reader

namespace eval libread {}

# tokens: words, quoted strings and the symbols ( ) { } : ; ,
proc libread::tokens {text path} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        if {[string is space $char]} {
            incr index
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$index + 1}]]
            if {$end < 0} {error "$path: unterminated string"}
            lappend tokens [list string [string range $text [expr {$index + 1}] [expr {$end - 1}]]]
            set index [expr {$end + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list symbol $char]
            incr index
        } else {
            regexp -start $index {[^\s"(){}:;,]+} $text word
            lappend tokens [list word $word]
            incr index [string length $word]
        }
    }
    return $tokens
}

# parse into nested groups: {kind name attributes groups}
proc libread::parse {path} {
    if {![file readable $path]} {
        error "cannot read Liberty $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set tokens [libread::tokens $text $path]
    set position 0
    set group [libread::group $tokens position $path]
    return $group
}

# one group from position: kind ( args ) { body }
proc libread::group {tokens positionName path} {
    upvar $positionName position
    set kind [lindex $tokens $position 1]
    incr position
    set arguments [libread::arguments $tokens position $path]
    if {[lindex $tokens $position 1] ne "\{"} {
        error "$path: group $kind has no body"
    }
    incr position
    set attributes {}
    set groups {}
    while {1} {
        if {$position >= [llength $tokens]} {error "$path: group $kind is not closed"}
        set token [lindex $tokens $position]
        if {[lindex $token 1] eq "\}"} {
            incr position
            break
        }
        set name [lindex $token 1]
        set next [lindex $tokens [expr {$position + 1}] 1]
        if {$next eq ":"} {
            set position [expr {$position + 2}]
            set value [lindex $tokens $position 1]
            incr position
            if {[lindex $tokens $position 1] ne ";"} {error "$path: attribute $name is not ended by ;"}
            incr position
            lappend attributes $name $value
        } elseif {$next eq "("} {
            set mark $position
            incr position
            set values [libread::arguments $tokens position $path]
            if {[lindex $tokens $position 1] eq "\{"} {
                set position $mark
                lappend groups [libread::group $tokens position $path]
            } else {
                if {[lindex $tokens $position 1] eq ";"} {incr position}
                lappend attributes $name $values
            }
        } else {
            error "$path: unexpected '$name' in group $kind"
        }
    }
    return [list $kind $arguments $attributes $groups]
}

# ( a, b, ... ) as a list
proc libread::arguments {tokens positionName path} {
    upvar $positionName position
    if {[lindex $tokens $position 1] ne "("} {
        error "$path: expected ( at token $position"
    }
    incr position
    set values {}
    while {[lindex $tokens $position 1] ne ")"} {
        if {$position >= [llength $tokens]} {error "$path: unclosed ("}
        set token [lindex $tokens $position]
        if {[lindex $token 1] ne ","} {lappend values [lindex $token 1]}
        incr position
    }
    incr position
    return $values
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

# table group as rows of numbers
proc libread::values {table} {
    set rows [libread::attribute $table values]
    lmap row $rows {split [string map {" " ""} $row] ,}
}
