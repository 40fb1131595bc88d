# Library characteriser

set here [file dirname [file normalize [info script]]]
foreach part {measure logic decks run analyse liberty} {
    source [file join $here $part.tcl]
}
source [file join $here corners.tcl]
source [file join $here cells.tcl]

namespace eval char {
    variable root [file dirname $::here]
    variable scan_slew 3
    variable scan_load 3
    variable leakage

    # a second state is kept where it is this much slower than the first
    variable keep_margin 0.01

    # largest time step; the truncation error control takes smaller ones
    # wherever an output moves
    variable max_step 100e-12
}

# command line: -out FOLDER -cells {..} -corners {..}
proc char::options {arguments} {
    variable root
    set options [dict create out [file join $root build lib] cells [dict keys $::cells] \
        corners [dict keys $::corners] work [file join $root build characterise]]
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            error "characterise: unknown option -$key"
        }
        dict set options $key $value
    }
    foreach cell [dict get $options cells] {
        if {![dict exists $::cells $cell]} {error "characterise: unknown cell $cell"}
        char::pairs $cell
        char::selects $cell
    }
    foreach corner [dict get $options corners] {
        if {![dict exists $::corners $corner]} {error "characterise: unknown corner $corner"}
    }
    return $options
}

# cell area from the library LEF
proc char::area {cell} {
    variable root
    set path [file join $root build lef $cell.lef]
    if {![file readable $path]} {
        error "characterise: $cell: abstract $path missing (run make cells)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "characterise: $cell: no SIZE in $path"
    }
    expr {$width * $height}
}

# the cell's load index, the kit's shape up to its max_capacitance
proc char::loads {cell} {
    set top [dict get $::cells $cell max_capacitance]
    set scale [expr {$top / [lindex $::load_shape end]}]
    set loads {}
    foreach load $::load_shape {
        lappend loads [expr {$load == [lindex $::load_shape 0] ? $load : $load * $scale}]
    }
    return $loads
}

# Pairs of a cell as lead and partner pins, both inputs, each pin in one
# pair at most.  The two pins of a pair always differ: the partner moves
# opposite to its lead on the same ramp.
proc char::pairs {cell} {
    set info [dict get $::cells $cell]
    if {![dict exists $info pairs]} {return {}}
    set pairs [dict get $info pairs]
    if {[catch {llength $pairs} count] || $count % 2 != 0} {
        error "characterise: $cell: pairs '$pairs' must list a lead and a partner pin for each pair"
    }
    set inputs [dict get $info inputs]
    set seen {}
    foreach {lead partner} $pairs {
        if {$lead eq $partner} {
            error "characterise: $cell: pair $lead $partner names one pin twice"
        }
        foreach pin [list $lead $partner] {
            if {$pin ni $inputs} {
                error "characterise: $cell: pair $lead $partner names $pin, which is no input"
            }
            if {$pin in $seen} {
                error "characterise: $cell: $pin is in two pairs"
            }
            lappend seen $pin
        }
    }
    return $pairs
}

# Select pins of a cell, each an input and no partner, since a partner's
# edges are its lead's
proc char::selects {cell} {
    set info [dict get $::cells $cell]
    if {![dict exists $info selects]} {return {}}
    set partners [lmap {lead partner} [char::pairs $cell] {set partner}]
    foreach pin [dict get $info selects] {
        if {$pin ni [dict get $info inputs] || $pin in $partners} {
            error "characterise: $cell: select $pin is no input that has arcs of its own"
        }
    }
    dict get $info selects
}

# For an arc of a select pin, per state the data inputs that its rise and
# its fall turn on, as {rise inputs fall inputs}; for any other arc, none.
# Every edge of a select turns on at least one data input.
proc char::moving {cell arc states} {
    set pin [dict get $arc pin]
    if {$pin ni [char::selects $cell]} {return {}}
    set info [dict get $::cells $cell]
    lmap state $states {
        set side [lindex $state 0]
        set found {}
        foreach {direction value} {rise 1 fall 0} {
            set inputs [logic::turned_on [dict get $info function [dict get $arc output]] [dict get $info inputs] \
                $pin [char::partner $arc] $side $value]
            if {[llength $inputs] == 0} {
                error "characterise: $cell: a $direction of select $pin turns on no data input in state [logic::state_name $side]"
            }
            dict set found $direction $inputs
        }
        set found
    }
}

# every arc of a cell: pin, its partner, output, sense and sensitive states;
# a partner pin has no arc of its own here, it takes its lead's
proc char::arcs {cell} {
    set info [dict get $::cells $cell]
    set pairs [char::pairs $cell]
    set partners [lmap {lead partner} $pairs {set partner}]
    set arcs {}
    foreach {output function} [dict get $info function] {
        foreach pin [dict get $info inputs] {
            if {$pin in $partners} {continue}
            set partner [logic::partner $pairs $pin]
            set states [logic::states $function [dict get $info inputs] $pin $pairs]
            if {[llength $states] == 0} {continue}
            lappend arcs [dict create pin $pin partner $partner output $output states $states \
                sense [logic::sense $states]]
        }
    }
    return $arcs
}

# partner pin of an arc's pin, or ""
proc char::partner {arc} {
    expr {[dict exists $arc partner] ? [dict get $arc partner] : ""}
}

# label used in every message
proc char::label {cell arc corner} {
    return "$cell [dict get $arc pin]->[dict get $arc output] $corner"
}

# a transient job for one arc: one copy per state, rerun for each load
proc char::transient_job {kind cell arc corner states slews settles loads steps} {
    variable root
    set setting [dict get $::corners $corner]
    set netlist [file join $root build extracted $cell.spice]
    set label [char::label $cell $arc $corner]
    set ports [decks::ports $netlist $cell $label]
    set folder [file join [dict get $::options work] $corner $cell "[dict get $arc pin]_$kind"]
    set job [dict create title "$cell [dict get $arc pin] to [dict get $arc output], $kind, $corner" \
        model [dict get $setting model] temp [dict get $setting temp] vdd [dict get $setting vdd] \
        netlist $netlist cell $cell ports $ports pin [dict get $arc pin] partner [char::partner $arc] \
        output [dict get $arc output] groups [lmap state $states {lindex $state 0}] \
        slews [lmap slew $slews {expr {$slew * 1e-9}}] settles $settles loads $loads steps $steps \
        moving [char::moving $cell $arc $states]]
    lassign [decks::transient $job] deck edges vectors
    lassign [decks::held $job] held_deck held_edges held_vectors
    dict set job deck $deck
    dict set job edges $edges
    dict set job vectors $vectors
    dict set job folder $folder
    dict set job label $label
    dict set job kind $kind
    dict set job arc $arc
    dict set job corner $corner
    dict set job states $states
    dict set job held [dict create deck $held_deck edges $held_edges vectors $held_vectors \
        folder ${folder}_held label "$label, held"]
    return $job
}

# run jobs and the held deck of each that has one; returns the ngspice
# seconds of each job, its held deck included
proc char::run {jobs} {
    set decks {}
    set counts {}
    foreach job $jobs {
        lappend decks $job
        if {[dict exists $job held]} {
            lappend decks [dict get $job held]
            lappend counts 2
        } else {
            lappend counts 1
        }
    }
    set seconds [run::all $decks]
    set index 0
    lmap count $counts {
        set time [tcl::mathop::+ {*}[lrange $seconds $index [expr {$index + $count - 1}]]]
        incr index $count
        set time
    }
}

# scan deck: every state, the middle, lightest and heaviest loads, three slews
proc char::scan_job {cell arc corner} {
    variable scan_slew
    variable scan_load
    set loads [char::loads $cell]
    set scan_slews [list [lindex $::slews 0] [lindex $::slews $scan_slew] [lindex $::slews end]]
    set heavy [expr {[dict get $::corners $corner settle] * 1e-9}]
    set middle [expr {$heavy * [lindex $loads $scan_load] / [lindex $loads end] + 0.3e-9}]
    set light 0.3e-9
    set job [char::transient_job scan $cell $arc $corner [dict get $arc states] $scan_slews \
        [list $middle $light $heavy] [list [lindex $loads $scan_load] [lindex $loads 0] [lindex $loads end]] \
        [list $char::max_step $char::max_step $char::max_step]]
    dict set job scan_slews $scan_slews
    return $job
}

# settle time and maximum time step of each table load, from the scan's
# settle times at the middle and heaviest loads
proc char::table_windows {cell middle heavy} {
    variable scan_load
    set loads [char::loads $cell]
    set low [lindex $loads $scan_load]
    set high [lindex $loads end]
        set settles {}
    foreach load $loads {
        set settle [expr {$middle + ($heavy - $middle) * ($load - $low) / ($high - $low)}]
        set settle [expr {max($settle, 0.3 * $middle, 0.1e-9)}]
        lappend settles [expr {1.15 * $settle + 0.05e-9}]
    }
    return [list $settles [lrepeat [llength $loads] $char::max_step]]
}

# output edges of every copy of every group in a finished transient job
proc char::results {job} {
    set vdd [dict get $job vdd]
    set datas {}
    set index 0
    foreach load [dict get $job loads] {
        lappend datas [measure::read_data [file join [dict get $job folder] data_$index.txt] \
            [dict get $job vectors] "[dict get $job label], load [format %.4g $load] pF"]
        incr index
    }
    set held_datas {}
    set index 0
    foreach load [dict get $job loads] load_edges [dict get $job held edges] {
        set load_datas {}
        for {set slew_index 0} {$slew_index < [llength $load_edges]} {incr slew_index} {
            lappend load_datas [measure::read_data \
                [file join [dict get $job held folder] held_${index}_$slew_index.txt] \
                [dict get $job held vectors] "[dict get $job label], held, load [format %.4g $load] pF"]
        }
        lappend held_datas $load_datas
        incr index
    }
    set loads [dict get $job loads]
    set lightest [lsearch -exact $loads [tcl::mathfunc::min {*}$loads]]
    set found {}
    set group 0
    foreach state [dict get $job states] {

        # DC power of the states after a rise and after a fall of the pin
        set side [lindex $state 0]
        set pin [dict get $job pin]
        set listed $char::leakage([dict get $job cell],[dict get $job corner])
        set powers {}
        foreach {direction value} {rise 1 fall 0} {
            set values [dict merge $side [logic::moved $pin [dict get $job partner] $value]]
            set when [logic::when [concat {*}[lmap input [dict get $::cells [dict get $job cell] inputs] {
                list $input [dict get $values $input]}]]]
            if {![dict exists $listed $when]} {
                error "[dict get $job label]: no leakage for state $when"
            }
            dict set powers $direction [dict get $listed $when]
        }

        set copies {}
        foreach data $datas load [dict get $job loads] edges [dict get $job edges] {
            lappend copies [analyse::copy $data $group $edges $load $vdd $powers \
                "[dict get $job label], [logic::state_name [lindex $state 0]], load [format %.4g $load] pF"]
        }
        # the held deck's copies of this state: held, and moved where the
        # job moves data inputs
        set result [dict create copies $copies]
        set histories {held ""}
        if {[llength [dict get $job moving]]} {lappend histories moved m}
        foreach {history prefix} $histories {
            set listed {}
            foreach load_datas $held_datas load [dict get $job loads] load_edges [dict get $job held edges] {
                set results {}
                foreach data $load_datas edges $load_edges {
                    foreach edge $edges {
                        lassign $edge tag slew direction start end
                        if {$tag ne "$prefix[string index $direction 0]$group"} {continue}
                        lappend results {*}[analyse::copy $data $tag [list [list $slew $direction $start $end]] \
                            $load $vdd $powers \
                            "[dict get $job label], $history, [logic::state_name [lindex $state 0]], load [format %.4g $load] pF"]
                    }
                }
                lappend listed $results
            }
            dict set result $history $listed
        }
        dict set result charges [analyse::charge [lindex $datas $lightest] $group [lindex [dict get $job edges] $lightest] $vdd \
            "[dict get $job label], [logic::state_name [lindex $state 0]]"]
        if {[dict get $job partner] ne ""} {
            dict set result partner_charges [analyse::charge [lindex $datas $lightest] $group \
                [lindex [dict get $job edges] $lightest] $vdd "[dict get $job label], [logic::state_name [lindex $state 0]]" VINB]
        }
        lappend found $result
        incr group
    }
    return $found
}

# results of a finished job; where an output did not settle, the job runs
# again with twice the settle times, at most three times.  Returns the job
# that served, its results and the ngspice seconds of the reruns.
proc char::settled {job} {
    set extra 0
    set stretch 1
    while {[catch {char::results $job} groups]} {
        if {![string match "*not settled*" $groups] || $stretch >= 8} {
            error $groups
        }
        set stretch [expr {2 * $stretch}]
        puts "characterise: [dict get $job label]: [dict get $job kind] rerun with settle times x$stretch"
        set scan_slews [expr {[dict exists $job scan_slews] ? [dict get $job scan_slews] : ""}]
        set job [char::transient_job [dict get $job kind] [dict get $job cell] [dict get $job arc] \
            [dict get $job corner] [dict get $job states] [lmap slew [dict get $job slews] {expr {$slew * 1e9}}] \
            [lmap settle [dict get $job settles] {expr {2 * $settle}}] [dict get $job loads] [dict get $job steps]]
        if {$scan_slews ne ""} {dict set job scan_slews $scan_slews}
        set extra [expr {$extra + [lindex [char::run [list $job]] 0]}]
    }
    return [list $job $groups $extra]
}

# characterise the chosen cells at the chosen corners
proc char::main {arguments} {
    variable scan_slew
    global options
    set options [char::options $arguments]
    set started [clock milliseconds]
    set cells [dict get $options cells]
    set corners [dict get $options corners]

    # scan every side state of every arc, and every input state for leakage
    set jobs {}
    set leakage_jobs {}
    foreach corner $corners {
        set setting [dict get $::corners $corner]
        foreach cell $cells {
            foreach arc [char::arcs $cell] {
                lappend jobs [char::scan_job $cell $arc $corner]
            }
            set inputs [dict get $::cells $cell inputs]
            set netlist [file join $char::root build extracted $cell.spice]
            set label "$cell leakage $corner"
            set job [dict create title "$cell leakage, $corner" model [dict get $setting model] \
                temp [dict get $setting temp] vdd [dict get $setting vdd] netlist $netlist cell $cell \
                ports [decks::ports $netlist $cell $label] states [logic::assignments $inputs [char::pairs $cell]]]
            dict set job deck [decks::leakage $job]
            dict set job folder [file join [dict get $options work] $corner $cell leakage]
            dict set job label $label
            dict set job corner $corner
            lappend leakage_jobs $job
        }
    }
    puts "characterise: [llength $jobs] scan decks and [llength $leakage_jobs] leakage decks on [run::cores] processes"
    set seconds [char::run [concat $jobs $leakage_jobs]]

    # leakage in every input state, which the energies need too
    variable leakage
    set figures [dict create]
    foreach job $leakage_jobs {
        set states [dict get $job states]
        set powers [analyse::leakage [file join [dict get $job folder] out.txt] [llength $states] \
            [dict get $job vdd] [dict get $job label]]
        set listed {}
        foreach state $states power $powers {
            lappend listed [logic::when $state] $power
        }
        set leakage([dict get $job cell],[dict get $job corner]) $listed
        dict set figures "[dict get $job cell] [dict get $job corner]" leakage $listed
    }

    # rerun a scan whose outputs did not settle, with twice the windows
    set scans {}
    set index 0
    foreach job $jobs {
        lassign [char::settled $job] job groups extra
        lset seconds $index [expr {[lindex $seconds $index] + $extra}]
        lappend scans $job $groups
        incr index
    }
    set spent [dict create]
    foreach job [concat $jobs $leakage_jobs] time $seconds {
        set key "[dict get $job cell] [dict get $job corner]"
        dict set spent $key [expr {([dict exists $spent $key] ? [dict get $spent $key] : 0) + $time}]
    }

    # keep the state slowest at the middle point, and any other state that is
    # clearly slower at another scanned point; size the windows from the scan
    set table_jobs {}
    set scanned [dict create]
    foreach {job groups} $scans {
        dict set scanned "[dict get $job cell] [dict get $job corner] [dict get $job arc pin]" $groups
        set label [dict get $job label]
        set states [dict get $job states]
        set points {}
        foreach slew [dict get $job scan_slews] {
            foreach load_index {0 1 2} {lappend points [list $slew $load_index]}
        }
        set middle [list [lindex $::slews $scan_slew] 0]
        set points [linsert [lsearch -all -inline -not -exact $points $middle] 0 $middle]
        set kept_here {}
        set settle {0 0 0}
        foreach edge {rise fall} {
            foreach point $points {
                lassign $point slew load_index
                set delays {}
                set index 0
                foreach group $groups {
                    foreach history {copies held moved} {
                        if {![dict exists $group $history]} {continue}
                        set result [char::edge [lindex [dict get $group $history] $load_index] $slew $edge "$label, scan"]
                        lset settle $load_index [expr {max([lindex $settle $load_index], [dict get $result settle] - [decks::ramp [expr {$slew * 1e-9}]])}]
                    }
                    set result [char::history $group $load_index $slew $edge "$label, scan"]
                    lappend delays $index [dict get $result delay]
                    incr index
                }
                set slowest [measure::slowest $delays "$label, $edge"]
                set worst [dict get $delays $slowest]
                if {[llength $kept_here] == 0} {
                    lappend kept_here $slowest
                    continue
                }
                set best_kept [tcl::mathfunc::max {*}[lmap index $kept_here {dict get $delays $index}]]
                if {$worst > $best_kept * (1 + $char::keep_margin) + 0.5e-12} {
                    lappend kept_here $slowest
                }
            }
        }
        set kept [lmap index $kept_here {lindex $states $index}]
        set kept [lsort -unique $kept]
        set cell [dict get $job cell]
        lassign [char::table_windows $cell [lindex $settle 0] [lindex $settle 2]] settles steps
        lappend table_jobs [char::transient_job table $cell [dict get $job arc] [dict get $job corner] \
            $kept $::slews $settles [char::loads $cell] $steps]
    }
    puts "characterise: [llength $table_jobs] table decks"
    set seconds [char::run $table_jobs]
    foreach job $table_jobs time $seconds {
        set key "[dict get $job cell] [dict get $job corner]"
        dict set spent $key [expr {[dict get $spent $key] + $time}]
    }

    # gather each cell's figures per corner; a table whose outputs did not
    # settle runs again with twice the settle times
    foreach job $table_jobs {
        set cell [dict get $job cell]
        set corner [dict get $job corner]
        set arc [dict get $job arc]
        lassign [char::settled $job] job groups extra
        dict set spent "$cell $corner" [expr {[dict get $spent "$cell $corner"] + $extra}]
        set entry [dict create pin [dict get $arc pin] output [dict get $arc output] sense [dict get $arc sense]]
        foreach edge {rise fall} {
            foreach key {delay transition energy} {set rows($key) {}}
            foreach slew $::slews {
                foreach key {delay transition energy} {set row($key) {}}
                for {set index 0} {$index < [llength [char::loads $cell]]} {incr index} {

                    # the slowest kept state at this point gives all three figures
                    set worst ""
                    foreach group $groups {
                        set result [char::history $group $index $slew $edge [dict get $job label]]
                        if {$worst eq "" || [dict get $result delay] > [dict get $worst delay]} {
                            set worst $result
                        }
                    }
                    lappend row(delay) [expr {[dict get $worst delay] * 1e9}]
                    lappend row(transition) [expr {[dict get $worst transition] * 1e9}]
                    lappend row(energy) [expr {[dict get $worst energy] * 1e12}]
                }
                foreach key {delay transition energy} {lappend rows($key) $row($key)}
            }
            foreach key {delay transition energy} {dict set entry ${edge}_$key $rows($key)}
        }
        set key "$cell $corner"
        set listed [expr {[dict exists $figures $key arcs] ? [dict get $figures $key arcs] : {}}]
        lappend listed $entry

        dict for {pin values} [char::pin_capacitances $arc $groups \
                [dict get $scanned "$cell $corner [dict get $arc pin]"] [dict get $job label]] {
            dict set figures $key capacitance $pin $values
        }

        # the partner's arc is the same edge as the lead's, with the opposite sense
        set partner [char::partner $arc]
        if {$partner ne ""} {
            dict set entry pin $partner
            dict set entry sense [logic::opposite [dict get $entry sense]]
            lappend listed $entry
        }
        dict set figures $key arcs $listed
    }

    # one Liberty file per corner
    file mkdir [dict get $options out]
    foreach corner $corners {
        set name "jms_$corner"
        set lines [list "/* Junction mux slices, corner $corner." \
            "   Generated by characterise/characterise.tcl from the extracted netlists; do not edit. */"]
        lappend lines {*}[liberty::header $name [dict get $::corners $corner] $::slews]
        foreach cell $cells {
            lappend lines {*}[liberty::templates $cell $::slews [char::loads $cell]]
        }
        foreach cell $cells {
            set info [dict get $::cells $cell]
            set result [dict get $figures "$cell $corner"]
            dict set result area [char::area $cell]
            dict set result inputs [dict get $info inputs]
            dict set result outputs [dict get $info outputs]
            dict set result functions [dict get $info function]
            dict set result max_capacitance [dict get $info max_capacitance]
            dict set result loads [char::loads $cell]
            lappend lines {*}[liberty::cell $cell $result $::slews]
        }
        lappend lines "\}"
        set path [file join [dict get $options out] $name.lib]
        set channel [open $path w]
        puts $channel [join $lines "\n"]
        close $channel
        puts "characterise: wrote $path"
    }

    # time per cell and corner
    foreach key [lsort [dict keys $spent]] {
        puts [format "characterise: %-28s %7.1f s of ngspice" $key [dict get $spent $key]]
    }
    puts [format "characterise: %.1f s in all" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Rise and fall capacitance of an arc's pin and of its partner, from the
# table's kept states and the scan's states.  A paired pin takes the largest
# over every state of the scan, because the table may keep only the state in
# which it draws least.  The partner's own source gives its capacitance, and
# it rises on the lead's fall.
proc char::pin_capacitances {arc kept scanned label} {
    set pin [dict get $arc pin]
    set partner [char::partner $arc]
    if {$partner eq ""} {
        return [dict create $pin [char::capacitance $kept charges {rise fall} $label]]
    }
    dict create $pin [char::capacitance $scanned charges {rise fall} "$label, scan" 1] \
        $partner [char::capacitance $scanned partner_charges {fall rise} "$label, scan, $partner" 1]
}

# Rise and fall capacitance (pF) of a pin at the fastest slew, from the
# charges under key of the first state given, or the largest of every state
# given.  Edges names the driven pin's edges that are the pin's rise and fall.
# A paired pin takes the largest, because in each state one pin of the pair
# gates a branch whose inner node floats and draws little channel charge.
proc char::capacitance {groups key edges label {largest 0}} {
    set fastest [lindex $::slews 0]
    set result {}
    foreach group [expr {$largest ? $groups : [lrange $groups 0 0]}] {
        set values {}
        foreach direction $edges {
            foreach charge [dict get $group $key] {
                if {abs([dict get $charge slew] - $fastest * 1e-9) < 1e-15 && [dict get $charge input] eq $direction} {
                    lappend values [expr {[dict get $charge capacitance] * 1e12}]
                }
            }
        }
        if {[llength $values] != 2} {
            error "$label: input charge missing"
        }
        if {$result eq ""} {
            set result $values
        } else {
            set result [lmap value $values kept $result {expr {max($value, $kept)}}]
        }
    }
    return $result
}

# The slowest of one output edge after a recent input edge, after a long
# hold and, where the group has them, after a data input moved shortly
# before, for one state at one load; on equal delays the earlier of recent,
# held and moved wins
proc char::history {group load_index slew edge label} {
    set slowest [char::edge [lindex [dict get $group copies] $load_index] $slew $edge $label]
    foreach history {held moved} {
        if {$history eq "moved" && ![dict exists $group moved]} {continue}
        set result [char::edge [lindex [dict get $group $history] $load_index] $slew $edge "$label, $history"]
        if {[dict get $result delay] > [dict get $slowest delay]} {set slowest $result}
    }
    return $slowest
}

# the result of one output edge at one slew among a copy's edges
proc char::edge {copy slew edge label} {
    foreach result $copy {
        if {abs([dict get $result slew] - $slew * 1e-9) < 1e-15 && [dict get $result output] eq $edge} {
            return $result
        }
    }
    error "$label: no output $edge at [format %.4g $slew] ns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
