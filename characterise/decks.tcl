# Deck writing

namespace eval decks {
    variable here [file dirname [file normalize [info script]]]
    variable first_edge 0.2e-9

    # In the held deck a data input that a select edge turns on ends its
    # own edge this long before the select ramp begins
    variable moved_lead 0.9e-9
}

# fill a template from characterise/templates
proc decks::fill {template values} {
    variable here
    set path [file join $here templates $template]
    if {![file readable $path]} {
        error "deck template $path missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set mapping {}
    dict for {key value} $values {lappend mapping "{$key}" $value}
    set text [string map $mapping $text]
    if {[regexp {\{[A-Z]+\}} $text left]} {
        error "deck template $template leaves $left unfilled"
    }
    return $text
}

# port order of a cell in its extracted netlist
proc decks::ports {netlist cell label} {
    if {![file readable $netlist]} {
        error "$label: extracted netlist $netlist missing (run signoff extract)"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$label: $netlist does not define $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# full ramp time of a 20 to 80 percent slew
proc decks::ramp {slew} {
    expr {$slew / 0.6}
}

# input waveform: for each slew a rise, then a fall, each followed by its
# window of ramp plus settle.  The PWL times are written in the deck
# parameter settle, so one deck can rerun them for another load.  The
# inverted waveform, for a partner pin, falls where the other rises.
proc decks::waveform {slews vdd {inverted 0}} {
    variable first_edge
    set low 0
    set high $vdd
    if {$inverted} {lassign [list $vdd 0] low high}
    set points [list 0 $low]
    set fixed $first_edge
    set count 0
    foreach slew $slews {
        set ramp [decks::ramp $slew]
        foreach {from to} [list $low $high $high $low] {
            lappend points "{[format %.6e $fixed]+$count*settle}" $from \
                "{[format %.6e [expr {$fixed + $ramp}]]+$count*settle}" $to
            set fixed [expr {$fixed + $ramp}]
            incr count
        }
    }
    return "PWL([join $points { }])"
}

# edges of the waveform for one settle time: {slew direction start end}
proc decks::edges {slews settle} {
    variable first_edge
    set edges {}
    set time $first_edge
    foreach slew $slews {
        set ramp [decks::ramp $slew]
        foreach direction {rise fall} {
            set end [expr {$time + $ramp + $settle}]
            lappend edges [list $slew $direction $time $end]
            set time $end
        }
    }
    return $edges
}

# nodes of one copy: the driven pin and its partner, its output, its own
# supply, inputs that move on sources of their own, the other inputs tied
# high or low, and any other port left open
proc decks::nodes {ports pin output values tag {partner ""} {moving {}}} {
    set nodes {}
    foreach port $ports {
        if {$port in $moving} {
            lappend nodes mv_${tag}_$port
        } elseif {$port eq $pin} {
            lappend nodes in_$tag
        } elseif {$partner ne "" && $port eq $partner} {
            lappend nodes inb_$tag
        } elseif {$port eq $output} {
            lappend nodes y_$tag
        } elseif {$port eq "VDD"} {
            lappend nodes vdd_$tag
        } elseif {$port eq "VSS"} {
            lappend nodes 0
        } elseif {[dict exists $values $port]} {
            lappend nodes [expr {[dict get $values $port] ? "hi" : "0"}]
        } else {
            lappend nodes nc_${tag}_$port
        }
    }
    return $nodes
}

# one copy of the cell for a side state, with its own supply and input,
# the partner's inverted input where the driven pin has a partner, and a
# source of its own for each input that moving maps to its waveform
proc decks::copy {cell ports pin side output group pwl vdd {partner ""} {inverted ""} {moving {}}} {
    set nodes [decks::nodes $ports $pin $output $side $group $partner [dict keys $moving]]
    set sources [list "VDD_$group vdd_$group 0 $vdd" "VIN_$group in_$group 0 $pwl"]
    if {$partner ne ""} {
        lappend sources "VINB_$group inb_$group 0 $inverted"
    }
    dict for {port wave} $moving {
        lappend sources "VMV_${group}_$port mv_${group}_$port 0 $wave"
    }
    return [list $sources [list "XDUT_$group [join $nodes { }] $cell" "CL_$group y_$group 0 {load}"]]
}

# ngspice options shared by every deck.  A tight truncation error (trtol,
# chgtol) holds the step short wherever a node moves and lets it grow to the
# maximum step elsewhere.
proc decks::options {} {
    return "reltol=1e-3 chgtol=1e-16 trtol=0.5 itl4=50"
}

# control lines that write vectors to a data file, then its trailer of the
# row count and every vector's mean, and its end marker
proc decks::write_data {file vectors} {
    list "wrdata $file [join $vectors { }]" \
        "print length(time) [join [lmap vector $vectors {string cat mean( $vector )}] { }] >> $file" \
        "echo jms-data-end >> $file"
}

# transient deck: one copy per side state in groups; the seven slews run
# as successive edges, once for each load, with that load's settle time
# and maximum time step.  Each data file ends with the row count and the
# mean of every vector as ngspice computed them, then an end marker, so a
# cut or damaged file can't pass for a finished one.
proc decks::transient {job} {
    set partner ""
    dict with job {}
    set pwl [decks::waveform $slews $vdd]
    set inverted [expr {$partner eq "" ? "" : [decks::waveform $slews $vdd 1]}]
    set sources {}
    set instances {}
    set vectors {}
    set group 0
    foreach state $groups {
        lassign [decks::copy $cell $ports $pin $state $output $group $pwl $vdd $partner $inverted] copy_sources copy_instances
        lappend sources {*}$copy_sources
        lappend instances {*}$copy_instances
        lappend vectors "v(in_$group)" "i(VIN_$group)" "v(y_$group)" "i(VDD_$group)"
        if {$partner ne ""} {lappend vectors "i(VINB_$group)"}
        incr group
    }
    set runs {}
    set all_edges {}
    set index 0
    foreach load $loads settle $settles step $steps {
        set edges [decks::edges $slews $settle]
        lappend all_edges $edges
        set stop [expr {[lindex $edges end 3] + 5 * $step}]
        lappend runs "alterparam settle=[format %.6e $settle]" "alterparam load=[format %.6e [expr {$load * 1e-12}]]" \
            "reset" "tran [format %.3e [expr {$step / 10}]] [format %.6e $stop] 0 [format %.3e $step]" \
            {*}[decks::write_data data_$index.txt $vectors] "destroy all"
        incr index
    }
    set text [decks::fill table.sp [dict create \
        TITLE $title MODEL $model TEMP $temp OPTIONS [decks::options] NETLIST $netlist \
        VDD $vdd SOURCES [join $sources "\n"] INSTANCES [join $instances "\n"] \
        SETTLE [format %.6e [lindex $settles 0]] LOAD [format %.6e [expr {[lindex $loads 0] * 1e-12}]] \
        RUNS [join $runs "\n"]]]
    return [list $text $all_edges $vectors]
}

# points of one input edge from a held level, starting at start, as a PWL
# list
proc decks::held_points {direction slew vdd start {inverted 0}} {
    set from [expr {$direction eq "rise" ? 0 : $vdd}]
    set to [expr {$direction eq "rise" ? $vdd : 0}]
    if {$inverted} {lassign [list $to $from] from to}
    list 0 $from [format %.6e $start] $from [format %.6e [expr {$start + [decks::ramp $slew]}]] $to
}

# Held deck: for each state a copy whose input rises from a held low and a
# copy whose input falls from a held high.  Each run starts from the
# operating point, so inner nodes that float between edges start where
# leakage leaves them after a long hold.  Where the job lists moving inputs
# (a select pin), each of these copies has a second one, tagged m, in which
# the data inputs that the edge turns on start at the opposite level and
# move into theirs on the fastest slew of the job, ending moved_lead before
# the select ramp begins; every copy's select ramp then begins at that
# time.  It runs once for each load and input transition, and changes the
# sources and loads with alter, because a reset between runs costs more
# than the run.  Returns the deck, the edges of each run by load and
# transition as {tag slew direction start end}, and the vectors.
proc decks::held {job} {
    variable first_edge
    variable moved_lead
    set partner ""
    set moving {}
    dict with job {}
    set start $first_edge
    if {[llength $moving]} {
        set start [expr {$first_edge + [decks::ramp [lindex $slews 0]] + $moved_lead}]
    }
    set sources {}
    set instances {}
    set vectors {}
    set tags {}
    foreach direction {rise fall} {
        set pwl "PWL([decks::held_points $direction [lindex $slews 0] $vdd $start])"
        set inverted "PWL([decks::held_points $direction [lindex $slews 0] $vdd $start 1])"
        set group 0
        foreach state $groups {
            set copies [list [string index $direction 0]$group {}]
            if {[llength $moving]} {
                set data {}
                foreach input [dict get [lindex $moving $group] $direction] {
                    dict set data $input "PWL([decks::held_points [expr {[dict get $state $input] ? "rise" : "fall"}] \
                        [lindex $slews 0] $vdd $first_edge])"
                }
                lappend copies m[string index $direction 0]$group $data
            }
            foreach {tag data} $copies {
                lassign [decks::copy $cell $ports $pin $state $output $tag $pwl $vdd $partner $inverted $data] \
                    copy_sources copy_instances
                lappend sources {*}$copy_sources
                lappend instances {*}$copy_instances
                lappend vectors "v(in_$tag)" "i(VIN_$tag)" "v(y_$tag)" "i(VDD_$tag)"
                if {$partner ne ""} {lappend vectors "i(VINB_$tag)"}
                lappend tags $tag $direction
            }
            incr group
        }
    }
    set runs {}
    set all_edges {}
    set index 0
    foreach load $loads settle $settles step $steps {
        set load_edges {}
        foreach {tag direction} $tags {
            lappend runs "alter CL_$tag = [format %.6e [expr {$load * 1e-12}]]"
        }
        set slew_index 0
        foreach slew $slews {
            set end [expr {$start + [decks::ramp $slew] + $settle}]
            lappend load_edges [lmap {tag direction} $tags {list $tag $slew $direction $start $end}]
            foreach {tag direction} $tags {
                lappend runs "alter @VIN_$tag\[pwl\] = \[ [decks::held_points $direction $slew $vdd $start] \]"
                if {$partner ne ""} {
                    lappend runs "alter @VINB_$tag\[pwl\] = \[ [decks::held_points $direction $slew $vdd $start 1] \]"
                }
            }
            set file held_${index}_$slew_index.txt
            lappend runs "tran [format %.3e [expr {$step / 10}]] [format %.6e [expr {$end + 5 * $step}]] 0 [format %.3e $step]" \
                {*}[decks::write_data $file $vectors] "destroy all"
            incr slew_index
        }
        lappend all_edges $load_edges
        incr index
    }
    set text [decks::fill table.sp [dict create \
        TITLE "$title, held" MODEL $model TEMP $temp OPTIONS [decks::options] NETLIST $netlist \
        VDD $vdd SOURCES [join $sources "\n"] INSTANCES [join $instances "\n"] \
        SETTLE [format %.6e [lindex $settles 0]] LOAD [format %.6e [expr {[lindex $loads 0] * 1e-12}]] \
        RUNS [join $runs "\n"]]]
    return [list $text $all_edges $vectors]
}

# DC deck: one copy per full input assignment, each on its own supply; the
# sum of the currents follows them as a check on the printed values
proc decks::leakage {job} {
    dict with job {}
    set instances {}
    set prints {}
    set currents {}
    set index 0
    foreach values $states {
        set nodes [decks::nodes $ports "" "" $values $index]
        lappend instances "VDD_$index vdd_$index 0 $vdd" "XDUT_$index [join $nodes { }] $cell"
        lappend prints "print i(VDD_$index)"
        lappend currents "i(VDD_$index)"
        incr index
    }
    lappend prints "let leakage_sum = [join $currents +]" "print leakage_sum" "echo jms-leakage-end"
    decks::fill leakage.sp [dict create \
        TITLE $title MODEL $model TEMP $temp OPTIONS [decks::options] NETLIST $netlist \
        VDD $vdd INSTANCES [join $instances "\n"] PRINTS [join $prints "\n"]]
}
