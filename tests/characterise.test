# Characteriser

set argv0 ""
source characterise/characterise.tcl

# synthetic wrdata file: input ramp at 1 ns, output ramp 100 ps later,
# with the trailer of row count and means that the decks write
set vectors {v(in_0) i(VIN_0) v(y_0) i(VDD_0)}
proc write_data {path {rows 400}} {
    set channel [open $path w]
    puts $channel " time v(in_0) i(VIN_0) v(y_0) i(VDD_0)"
    set sums {0.0 0.0 0.0 0.0}
    for {set index 0} {$index < $rows} {incr index} {
        set time [expr {$index * 10e-12}]
        set input [expr {min(1.2, max(0.0, ($time - 1e-9) / 100e-12 * 1.2))}]
        set output [expr {min(1.2, max(0.0, ($time - 1.1e-9) / 100e-12 * 1.2))}]
        set values [list $input -1e-6 $output -2e-6]
        puts $channel [format " %.8e %.8e %.8e %.8e %.8e" $time {*}$values]
        set sums [lmap sum $sums value $values {expr {$sum + [format %.8e $value]}}]
    }
    puts $channel "length(time) = [format %.8e $rows]"
    foreach name $::vectors sum $sums {
        puts $channel "mean([string tolower $name]) = [format %.8e [expr {$sum / $rows}]]"
    }
    puts $channel "jms-data-end"
    close $channel
}

set folder [file join [tcltest::temporaryDirectory] characterise]
file mkdir $folder
set data_path [file join $folder data_0.txt]
write_data $data_path
set data [measure::read_data $data_path $vectors probe]
set times [measure::column $data time probe]
set output [measure::column $data v(y_0) probe]

# crossings at the window edges: output reaches 0.6 V at 1.15 ns
test char-crossing-1 {crossing just inside the window end is found} -body {
    format %.4g [measure::crossing $times $output 1.0e-9 1.151e-9 0.6 rise probe]
} -result 1.15e-09

test char-crossing-2 {crossing just past the window end fails} -body {
    measure::crossing $times $output 1.0e-9 1.149e-9 0.6 rise probe
} -returnCodes error -match glob -result {probe: no rise crossing*}

test char-crossing-3 {crossing just inside the window start is found} -body {
    format %.4g [measure::crossing $times $output 1.149e-9 2e-9 0.6 rise probe]
} -result 1.15e-09

test char-crossing-4 {crossing just before the window start fails} -body {
    measure::crossing $times $output 1.151e-9 2e-9 0.6 rise probe
} -returnCodes error -match glob -result {probe: no rise crossing*}

test char-crossing-5 {falling crossing of a rising wave fails} -body {
    measure::crossing $times $output 0 3e-9 0.6 fall probe
} -returnCodes error -match glob -result {probe: no fall crossing*}

# slowest side state
test char-slowest-1 {greater delay second} -body {
    measure::slowest {first 1.0e-10 second 1.2e-10} probe
} -result second

test char-slowest-2 {greater delay first} -body {
    measure::slowest {first 1.2e-10 second 1.0e-10} probe
} -result first

test char-slowest-3 {equal delays keep the first} -body {
    measure::slowest {first 1.0e-10 second 1.0e-10} probe
} -result first

test char-slowest-4 {no state} -body {
    measure::slowest {} probe
} -returnCodes error -result {probe: no side state to choose from}

test char-slowest-5 {garbled delay} -body {
    measure::slowest {first 1e-10 second abc} probe
} -returnCodes error -result {probe: delay 'abc' of state second is no number}

# integral and value
test char-integral-1 {supply charge of a constant current} -body {
    format %.4g [measure::integral $times [measure::column $data i(VDD_0) probe] 1e-9 2e-9 probe]
} -result -2e-15

test char-integral-2 {window past the data fails} -body {
    measure::integral $times $output 1e-9 5e-9 probe
} -returnCodes error -match glob -result {probe: data ends before*}

# damaged simulation output names cell, arc and corner
set label "jms_mux2_1 A0->X typ_1p20V_25C"

test char-data-1 {missing output} -body {
    measure::read_data [file join $folder absent.txt] $vectors $label
} -returnCodes error -match glob -result "$label: no simulation data*"

test char-data-2 {missing vector names the file} -body {
    measure::column $data v(y_1) $label
} -returnCodes error -result "$label: vector v(y_1) missing from $data_path"

test char-leakage-1 {power from the supply current} -body {
    set path [file join $folder out.txt]
    set channel [open $path w]
    puts $channel "i(vdd_0) = -2.0e-10\nleakage_sum = -2.0e-10\njms-leakage-end"
    close $channel
    format %.4g [lindex [analyse::leakage $path 1 1.2 probe] 0]
} -result 2.4e-10

# a whole copy: output edge, delay and settling
test char-copy-1 {delay of the synthetic rise} -body {
    set results [analyse::copy $data 0 {{100e-12 rise 0.9e-9 3.9e-9}} 0.01 1.2 {rise 0 fall 0} probe]
    format %.4g [dict get [lindex $results 0] delay]
} -result 1e-10

test char-copy-3 {energy less leakage and the load's charge in the window} -body {
    # supply 2 uA for 3 ns at 1.2 V is 7.2 fJ; leakage of 1 uW takes 3 fJ; the
    # 10 fF load takes 1.2 V x 10 fF x 1.2 V = 14.4 fJ
    set results [analyse::copy $data 0 {{100e-12 rise 0.9e-9 3.9e-9}} 0.01 1.2 {rise 1e-6 fall 0} probe]
    format %.4g [dict get [lindex $results 0] energy]
} -result -1.02e-14

test char-copy-2 {output still moving at the window end} -body {
    analyse::copy $data 0 {{100e-12 rise 0.9e-9 1.17e-9}} 0.01 1.2 {rise 0 fall 0} probe
} -returnCodes error -match glob -result "probe, rise edge at 100 ps slew in $data_path: output not settled by the end of its window"

# missing extracted netlist names cell, arc and corner
test char-netlist-1 {missing extracted netlist} -body {
    set saved $char::root
    set char::root $folder
    set options [dict create work $folder]
    set arc [dict create pin A0 output X states {{{A1 0 S 0} positive}} sense positive_unate]
    catch {char::scan_job jms_mux2_1 $arc typ_1p20V_25C} message
    set char::root $saved
    set message
} -match glob -result "jms_mux2_1 A0->X typ_1p20V_25C: extracted netlist * missing (run signoff extract)"

# a deck whose windows are too short runs again with longer ones
test char-rerun-1 {short settle times are doubled until the outputs settle} -body {
    set options [dict create work [file join $folder rerun]]
    set arc [lindex [char::arcs jms_mux2_1] 0]
    set char::leakage(jms_mux2_1,fast_1p32V_m40C) [concat {*}[lmap state [logic::assignments {A0 A1 S}] {
        list [logic::when $state] 0.0}]]
    set job [char::transient_job scan jms_mux2_1 $arc fast_1p32V_m40C [dict get $arc states] \
        {0.0186} {0.05e-9 1.0e-9} {0.001 0.3} {100e-12 100e-12}]
    char::run [list $job]
    lassign [char::settled $job] served groups extra
    list [expr {[lindex [dict get $served settles] 1] > 1.5e-9}] [llength $groups] [expr {$extra > 0}]
} -result {1 2 1}

# a held edge that is missing or cut short stops the analysis with its file
test char-held-1 {a missing held data file fails} -body {
    file delete [file join [dict get $served held folder] held_1_0.txt]
    char::results $served
} -returnCodes error -match glob -result "*held, load 0.3 pF: no simulation data (*held_1_0.txt missing)"

test char-held-2 {a held data file without its end marker fails} -body {
    set path [file join [dict get $served held folder] held_0_0.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {jms-data-end {}} $text]
    close $channel
    char::results $served
} -returnCodes error -match glob -result "*held, load 0.001 pF: * has no end marker, so the run did not finish writing it"

# the held deck: per state a copy rising from a held low and one falling
# from a held high, the partner inverted, sources and loads changed by alter
test char-held-3 {held deck copies, held levels and runs} -body {
    set arc [lindex [char::arcs jms_csmux_2] 2]
    set job [dict create title probe model mos_tt temp 25 vdd 1.2 netlist probe.spice cell jms_csmux_2 \
        ports {XN A0 A1 S S_N VDD VSS} pin S partner S_N output XN \
        groups [lmap state [dict get $arc states] {lindex $state 0}] \
        slews {1.86e-11 9.66e-11} settles {1e-9 2e-9} loads {0.001 0.3} steps {1e-10 1e-10}]
    lassign [decks::held $job] deck edges vectors
    set lines [split $deck "\n"]
    list [lsearch -all -inline -glob $lines XDUT_*] \
        [lmap tag {r0 f0 r1 f1} {lindex [lsearch -inline -glob $lines "VIN_$tag *"] 4}] \
        [lmap tag {r0 f0 r1 f1} {lindex [lsearch -inline -glob $lines "VINB_$tag *"] 4}] \
        [llength [lsearch -all -glob $lines "tran *"]] \
        [lsearch -inline -glob $lines "alter @VIN_f1*"] \
        [lsearch -all -inline -glob $lines "alter CL_r0 *"] \
        [lindex $edges 1 1]
} -result {{{XDUT_r0 y_r0 0 hi in_r0 inb_r0 vdd_r0 0 jms_csmux_2} {XDUT_r1 y_r1 hi 0 in_r1 inb_r1 vdd_r1 0 jms_csmux_2} {XDUT_f0 y_f0 0 hi in_f0 inb_f0 vdd_f0 0 jms_csmux_2} {XDUT_f1 y_f1 hi 0 in_f1 inb_f1 vdd_f1 0 jms_csmux_2}} {0 1.2 0 1.2} {1.2 0 1.2 0} 4 {alter @VIN_f1[pwl] = [ 0 1.2 2.000000e-10 1.2 2.310000e-10 0 ]} {{alter CL_r0 = 1.000000e-15} {alter CL_r0 = 3.000000e-13}} {{r0 9.66e-11 rise 0.2e-9 2.361e-9} {r1 9.66e-11 rise 0.2e-9 2.361e-9} {f0 9.66e-11 fall 0.2e-9 2.361e-9} {f1 9.66e-11 fall 0.2e-9 2.361e-9}}}

# the slower history of an edge serves, the recent one on equal delays
proc histories {recent held} {
    set copy [list [dict create slew 1.86e-11 output rise delay $recent history recent]]
    set hold [list [dict create slew 1.86e-11 output rise delay $held history held]]
    dict create copies [list $copy] held [list $hold]
}

test char-history-1 {held slower} -body {
    dict get [char::history [histories 50e-12 52e-12] 0 0.0186 rise probe] history
} -result held

test char-history-2 {recent slower} -body {
    dict get [char::history [histories 52e-12 50e-12] 0 0.0186 rise probe] history
} -result recent

test char-history-3 {equal delays keep the recent edge} -body {
    dict get [char::history [histories 50e-12 50e-12] 0 0.0186 rise probe] history
} -result recent

test char-history-4 {a held edge missing fails} -body {
    set group [histories 50e-12 52e-12]
    dict set group held [list [list [dict create slew 1.86e-11 output fall delay 1e-12]]]
    char::history $group 0 0.0186 rise probe
} -returnCodes error -result {probe, held: no output rise at 0.0186 ns}

# a group with the moved history too; the slowest of the three serves
proc three_histories {recent held moved} {
    set group [histories $recent $held]
    dict set group moved [list [list [dict create slew 1.86e-11 output rise delay $moved history moved]]]
    return $group
}

test char-history-5 {moved slower than held and recent} -body {
    dict get [char::history [three_histories 50e-12 51e-12 53e-12] 0 0.0186 rise probe] history
} -result moved

test char-history-6 {held slower than moved} -body {
    dict get [char::history [three_histories 50e-12 53e-12 51e-12] 0 0.0186 rise probe] history
} -result held

test char-history-7 {recent slower than moved and held} -body {
    dict get [char::history [three_histories 53e-12 50e-12 51e-12] 0 0.0186 rise probe] history
} -result recent

test char-history-8 {moved equal to held keeps the held edge} -body {
    dict get [char::history [three_histories 50e-12 52e-12 52e-12] 0 0.0186 rise probe] history
} -result held

test char-history-9 {a moved edge missing fails} -body {
    set group [three_histories 50e-12 51e-12 53e-12]
    dict set group moved [list [list [dict create slew 1.86e-11 output fall delay 1e-12]]]
    char::history $group 0 0.0186 rise probe
} -returnCodes error -result {probe, moved: no output rise at 0.0186 ns}

# data inputs that an edge turns on: the output follows them after the
# edge and not before
test char-moved-1 {a mux2 select rise turns on A1, its fall A0} -body {
    set function {(!S*A0)+(S*A1)}
    list [logic::turned_on $function {A0 A1 S} S "" {A0 1 A1 0} 1] \
        [logic::turned_on $function {A0 A1 S} S "" {A0 1 A1 0} 0]
} -result {A1 A0}

test char-moved-2 {the csmux select turns on the data input of its branch, S_N moving with it} -body {
    set function {!((S_N*A0)+(S*A1))}
    list [logic::turned_on $function {A0 A1 S S_N} S S_N {A0 0 A1 1} 1] \
        [logic::turned_on $function {A0 A1 S S_N} S S_N {A0 0 A1 1} 0]
} -result {A1 A0}

test char-moved-3 {a data edge with both data low turns on the select} -body {
    list [logic::turned_on {(!S*A0)+(S*A1)} {A0 A1 S} A0 "" {A1 0 S 0} 1] \
        [logic::turned_on {(!S*A0)+(S*A1)} {A0 A1 S} A0 "" {A1 1 S 0} 1]
} -result {S {}}

test char-moved-4 {csmux: the select arc moves per state and edge, a data arc moves nothing} -body {
    set csmux_arcs [char::arcs jms_csmux_2]
    set select [lindex [lsearch -all -inline -index 1 $csmux_arcs S] 0]
    set data_arc [lindex [lsearch -all -inline -index 1 $csmux_arcs A0] 0]
    list [lmap state [dict get $select states] {lindex $state 0}] \
        [char::moving jms_csmux_2 $select [dict get $select states]] \
        [char::moving jms_csmux_2 $data_arc [dict get $data_arc states]]
} -cleanup {unset csmux_arcs select data_arc} -result {{{A0 0 A1 1} {A0 1 A1 0}} {{rise A1 fall A0} {rise A1 fall A0}} {}}

# select pins: a probe cell whose selects are set case by case
proc select_probe {selects} {
    dict set ::cells probe_pair [dict create inputs {A0 A1 S S_N} outputs {XN} \
        function {XN {!((S_N*A0)+(S*A1))}} pairs {S S_N} max_capacitance 0.3 selects $selects]
}

test char-moved-5 {a select pin whose edge turns on no data input stops with the state named} -body {
    select_probe {A0}
    set arc [lindex [lsearch -all -inline -index 1 [char::arcs probe_pair] A0] 0]
    char::moving probe_pair $arc [dict get $arc states]
} -cleanup {dict unset ::cells probe_pair} -returnCodes error \
    -result {characterise: probe_pair: a fall of select A0 turns on no data input in state A1=0_S=0_S_N=1}

test char-moved-6 {a select naming a partner stops with the cell named} -body {
    select_probe {S_N}
    char::selects probe_pair
} -cleanup {dict unset ::cells probe_pair} -returnCodes error \
    -result {characterise: probe_pair: select S_N is no input that has arcs of its own}

test char-moved-7 {a select naming the output stops before the characteriser writes a deck} -body {
    select_probe {XN}
    set work [file join $folder select_work]
    list [catch {char::main [list -cells probe_pair -corners typ_1p20V_25C -work $work \
        -out [file join $folder select_out]]} message] $message [file exists $work]
} -cleanup {dict unset ::cells probe_pair} \
    -result {1 {characterise: probe_pair: select XN is no input that has arcs of its own} 0}

# the held deck of a select arc: beside each held copy a moved one, whose
# data input moves on the fastest slew and ends 0.9 ns before the select
# ramp, which every copy then starts at that time
test char-moved-8 {held deck of a select arc: moved copies, data sources and edge times} -body {
    set arc [lindex [char::arcs jms_csmux_2] 2]
    set states [dict get $arc states]
    set job [dict create title probe model mos_tt temp 25 vdd 1.2 netlist probe.spice cell jms_csmux_2 \
        ports {XN A0 A1 S S_N VDD VSS} pin S partner S_N output XN \
        groups [lmap state $states {lindex $state 0}] \
        slews {1.86e-11 9.66e-11} settles {1e-9 2e-9} loads {0.001 0.3} steps {1e-10 1e-10} \
        moving [char::moving jms_csmux_2 $arc $states]]
    lassign [decks::held $job] deck edges vectors
    set lines [split $deck "\n"]
    list [lsearch -all -inline -glob $lines XDUT_m*] \
        [lsearch -all -inline -glob $lines VMV_*] \
        [lindex [lsearch -inline -glob $lines "VIN_r0 *"] 5] \
        [lindex [lsearch -inline -glob $lines "VIN_mf1 *"] 5] \
        [format "%s %.4g %.4g" {*}[lmap index {0 3 4} {lindex $edges 1 0 1 $index}]] \
        [llength [lindex $edges 1 0]] [llength $vectors]
} -result {{{XDUT_mr0 y_mr0 0 mv_mr0_A1 in_mr0 inb_mr0 vdd_mr0 0 jms_csmux_2} {XDUT_mr1 y_mr1 hi mv_mr1_A1 in_mr1 inb_mr1 vdd_mr1 0 jms_csmux_2} {XDUT_mf0 y_mf0 mv_mf0_A0 hi in_mf0 inb_mf0 vdd_mf0 0 jms_csmux_2} {XDUT_mf1 y_mf1 mv_mf1_A0 0 in_mf1 inb_mf1 vdd_mf1 0 jms_csmux_2}} {{VMV_mr0_A1 mv_mr0_A1 0 PWL(0 0 2.000000e-10 0 2.310000e-10 1.2)} {VMV_mr1_A1 mv_mr1_A1 0 PWL(0 1.2 2.000000e-10 1.2 2.310000e-10 0)} {VMV_mf0_A0 mv_mf0_A0 0 PWL(0 1.2 2.000000e-10 1.2 2.310000e-10 0)} {VMV_mf1_A0 mv_mf1_A0 0 PWL(0 0 2.000000e-10 0 2.310000e-10 1.2)}} 1.131000e-09 1.131000e-09 {mr0 1.131e-09 3.162e-09} 8 40}

# ngspice seconds: a job's held deck adds to it, a job without one counts alone
test char-run-1 {seconds of a job and its held deck add up} -body {
    rename run::all saved_all
    proc run::all {decks} {
        set ::run_folders [lmap deck $decks {dict get $deck folder}]
        return {1.0 2.0 4.0 8.0 16.0}
    }
    set jobs [list [dict create folder a held [dict create folder a_held]] [dict create folder b] \
        [dict create folder c held [dict create folder c_held]]]
    set seconds [char::run $jobs]
    rename run::all {}
    rename saved_all run::all
    list $seconds $::run_folders
} -result {{3.0 4.0 24.0} {a a_held b c c_held}}

# process count: JMS_JOBS first, and OMP_NUM_THREADS must not shrink it
test char-cores-1 {process count ignores OMP_NUM_THREADS} -body {
    set saved [array get env]
    unset -nocomplain env(JMS_JOBS)
    set env(OMP_NUM_THREADS) 1
    set count [run::cores]
    array unset env
    array set env $saved
    expr {$count == [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}
} -result 1

test char-cores-2 {JMS_JOBS sets the process count} -body {
    set saved [array get env]
    set env(JMS_JOBS) 3
    set count [run::cores]
    array unset env
    array set env $saved
    set count
} -result 3

# logic of the mux
test char-logic-1 {mux2 arcs and senses} -body {
    lmap arc [char::arcs jms_mux2_1] {list [dict get $arc pin] [dict get $arc sense] [llength [dict get $arc states]]}
} -result {{A0 positive_unate 2} {A1 positive_unate 2} {S non_unate 2}}

test char-logic-2 {function naming no input} -body {
    logic::expression {(!S*A0)+(S*B)} {A0 A1 S}
} -returnCodes error -result {function '(!S*A0)+(S*B)' names B, which is no input}

test char-loads-1 {load index ends at max_capacitance} -body {
    set loads [char::loads jms_mux2_2]
    list [lindex $loads 0] [format %.4g [lindex $loads end]] [llength $loads]
} -result {0.001 0.6 7}

test char-liberty-1 {table of the wrong size} -body {
    liberty::table cell_rise delay_probe {1 2} {1 2 3} {{1 2 3}} 0
} -returnCodes error -result {liberty: cell_rise table has 1 rows, expected 2}

# legal pairs: a probe cell whose pairs are set case by case
proc pair_probe {pairs} {
    dict set ::cells probe_pair [dict create inputs {A0 A1 S S_N} outputs {XN} \
        function {XN {!((S_N*A0)+(S*A1))}} pairs $pairs max_capacitance 0.3]
}

test char-pair-1 {a pair naming the output stops with the cell named} -body {
    pair_probe {S XN}
    char::arcs probe_pair
} -cleanup {dict unset ::cells probe_pair} -returnCodes error \
    -result {characterise: probe_pair: pair S XN names XN, which is no input}

test char-pair-2 {a pair naming no pin of the cell stops with the cell named} -body {
    pair_probe {B S_N}
    char::arcs probe_pair
} -cleanup {dict unset ::cells probe_pair} -returnCodes error \
    -result {characterise: probe_pair: pair B S_N names B, which is no input}

test char-pair-3 {a pin in two pairs stops with the cell named} -body {
    pair_probe {S S_N A0 S}
    char::arcs probe_pair
} -cleanup {dict unset ::cells probe_pair} -returnCodes error \
    -result {characterise: probe_pair: S is in two pairs}

test char-pair-4 {a partner in two pairs stops with the cell named} -body {
    pair_probe {S S_N A0 S_N}
    char::arcs probe_pair
} -cleanup {dict unset ::cells probe_pair} -returnCodes error \
    -result {characterise: probe_pair: S_N is in two pairs}

test char-pair-5 {a pin paired with itself stops with the cell named} -body {
    pair_probe {S S}
    char::arcs probe_pair
} -cleanup {dict unset ::cells probe_pair} -returnCodes error \
    -result {characterise: probe_pair: pair S S names one pin twice}

test char-pair-6 {a pair without its partner stops with the cell named} -body {
    pair_probe {S S_N A0}
    char::arcs probe_pair
} -cleanup {dict unset ::cells probe_pair} -returnCodes error \
    -result {characterise: probe_pair: pairs 'S S_N A0' must list a lead and a partner pin for each pair}

test char-pair-7 {the characteriser stops on a bad pair before it writes a deck} -body {
    pair_probe {S XN}
    set work [file join $folder pair_work]
    list [catch {char::main [list -cells probe_pair -corners typ_1p20V_25C -work $work \
        -out [file join $folder pair_out]]} message] $message [file exists $work]
} -cleanup {dict unset ::cells probe_pair} \
    -result {1 {characterise: probe_pair: pair S XN names XN, which is no input} 0}

test char-pair-8 {csmux arcs: the select arc drives S_N as its partner, S_N has no arc of its own} -body {
    lmap arc [char::arcs jms_csmux_2] {
        list [dict get $arc pin] [dict get $arc partner] [dict get $arc sense] [llength [dict get $arc states]]
    }
} -result {{A0 {} negative_unate 2} {A1 {} negative_unate 2} {S S_N non_unate 2}}

test char-pair-9 {no side state of any csmux arc holds S and S_N equal} -body {
    set found {}
    foreach arc [char::arcs jms_csmux_2] {
        foreach state [dict get $arc states] {
            set side [lindex $state 0]
            if {[dict exists $side S] != [dict exists $side S_N]} {
                lappend found "[dict get $arc pin]: [logic::state_name $side] holds one pin of the pair"
            } elseif {[dict exists $side S] && [dict get $side S] == [dict get $side S_N]} {
                lappend found "[dict get $arc pin]: [logic::state_name $side]"
            }
        }
    }
    set found
} -result {}

test char-pair-10 {side states of the data arcs put the select where it passes the pin} -body {
    lmap arc [lrange [char::arcs jms_csmux_2] 0 1] {
        lmap state [dict get $arc states] {logic::state_name [lindex $state 0]}
    }
} -result {{A1=0_S=0_S_N=1 A1=1_S=0_S_N=1} {A0=0_S=1_S_N=0 A0=1_S=1_S_N=0}}

test char-pair-11 {leakage states: eight, none with S equal to S_N} -body {
    set states [logic::assignments {A0 A1 S S_N} [char::pairs jms_csmux_2]]
    list [llength $states] [llength [lsearch -all -inline -regexp [lmap state $states {logic::when $state}] {(^|&)S&S_N|!S&!S_N}]] \
        [logic::when [lindex $states 0]] [logic::when [lindex $states end]]
} -result {8 0 !A0&!A1&!S&S_N A0&A1&S&!S_N}

test char-pair-12 {a partner named before its lead still follows it} -body {
    lmap state [logic::assignments {S_N A0 S} {S S_N}] {logic::when $state}
} -result {S_N&!A0&!S !S_N&!A0&S S_N&A0&!S !S_N&A0&S}

test char-pair-13 {a cell without pairs keeps every assignment} -body {
    llength [logic::assignments {A0 A1 S}]
} -result 8

test char-pair-14 {partner sense is the opposite of the lead's} -body {
    lmap sense {positive_unate negative_unate non_unate} {logic::opposite $sense}
} -result {negative_unate positive_unate non_unate}

test char-pair-15 {an unknown sense has no opposite} -body {
    logic::opposite unate
} -returnCodes error -result {timing sense 'unate' not known}

# the partner's waveform: low where the lead's is high, on the same times
test char-pair-16 {the inverted waveform mirrors the lead's about half the supply} -body {
    set lead [regexp -all -inline {\S+} [string range [decks::waveform {0.0186 0.174} 1.2] 4 end-1]]
    set partner [regexp -all -inline {\S+} [string range [decks::waveform {0.0186 0.174} 1.2 1] 4 end-1]]
    set wrong {}
    foreach {time value} $lead {other_time other} $partner {
        if {$time ne $other_time || abs($value + $other - 1.2) > 1e-12} {lappend wrong "$time $value $other_time $other"}
    }
    list [llength $lead] [lindex $partner 1] $wrong
} -result {18 1.2 {}}

test char-pair-17 {the select deck drives S_N from its own inverted source} -body {
    set arc [lindex [char::arcs jms_csmux_2] 2]
    set ports {XN A0 A1 S S_N VDD VSS}
    set job [dict create title probe model mos_tt temp 25 vdd 1.2 netlist probe.spice cell jms_csmux_2 \
        ports $ports pin S partner S_N output XN groups [lmap state [dict get $arc states] {lindex $state 0}] \
        slews {1.86e-11} settles {1e-9} loads {0.001} steps {1e-10}]
    lassign [decks::transient $job] deck edges vectors
    set lines [split $deck "\n"]
    list [lsearch -all -inline -glob $lines XDUT_*] [llength [lsearch -all -glob $lines "VINB_* inb_* 0 PWL(0 1.2 *"]] $vectors
} -result {{{XDUT_0 y_0 0 hi in_0 inb_0 vdd_0 0 jms_csmux_2} {XDUT_1 y_1 hi 0 in_1 inb_1 vdd_1 0 jms_csmux_2}} 2 {v(in_0) i(VIN_0) v(y_0) i(VDD_0) i(VINB_0) v(in_1) i(VIN_1) v(y_1) i(VDD_1) i(VINB_1)}}

test char-pair-18 {a deck of an unpaired pin has no partner source} -body {
    set job [dict create title probe model mos_tt temp 25 vdd 1.2 netlist probe.spice cell jms_mux2_1 \
        ports {X A0 A1 S VDD VSS} pin A0 partner "" output X groups {{A1 0 S 0}} \
        slews {1.86e-11} settles {1e-9} loads {0.001} steps {1e-10}]
    lassign [decks::transient $job] deck edges vectors
    list [regexp {VINB|inb_} $deck] $vectors
} -result {0 {v(in_0) i(VIN_0) v(y_0) i(VDD_0)}}

# capacitance of a pin: the first kept state, or the largest of all for a
# paired pin; a partner rises on its lead's fall
proc charges {rise fall} {
    list [dict create slew 1.86e-11 input rise capacitance [expr {$rise * 1e-15}]] \
        [dict create slew 1.86e-11 input fall capacitance [expr {$fall * 1e-15}]] \
        [dict create slew 9.66e-11 input rise capacitance 9e-15]
}
proc rounded {values} {lmap value $values {format %.4g $value}}

test char-capacitance-1 {paired pin: the larger state second} -body {
    rounded [char::capacitance [list [dict create charges [charges 2 3]] [dict create charges [charges 8 9]]] \
        charges {rise fall} probe 1]
} -result {0.008 0.009}

test char-capacitance-2 {paired pin: the larger state first} -body {
    rounded [char::capacitance [list [dict create charges [charges 8 9]] [dict create charges [charges 2 3]]] \
        charges {rise fall} probe 1]
} -result {0.008 0.009}

test char-capacitance-3 {paired pin: rise and fall each take their own largest} -body {
    rounded [char::capacitance [list [dict create charges [charges 8 3]] [dict create charges [charges 2 9]]] \
        charges {rise fall} probe 1]
} -result {0.008 0.009}

test char-capacitance-4 {unpaired pin: the first kept state, however small} -body {
    rounded [char::capacitance [list [dict create charges [charges 2 3]] [dict create charges [charges 8 9]]] \
        charges {rise fall} probe]
} -result {0.002 0.003}

test char-capacitance-5 {a partner's rise is its lead's fall} -body {
    rounded [char::capacitance [list [dict create partner_charges [charges 2 3]]] \
        partner_charges {fall rise} probe 1]
} -result {0.003 0.002}

test char-capacitance-6 {a state without its fastest edges fails} -body {
    char::capacitance [list [dict create charges [charges 2 3]] [dict create charges [lrange [charges 8 9] 1 end]]] \
        charges {rise fall} probe 1
} -returnCodes error -result {probe: input charge missing}

# an arc's pins: a paired pin and its partner take every scanned state, an
# unpaired pin the table's first kept state
proc states {rise fall} {
    dict create charges [charges $rise $fall] partner_charges [charges [expr {$rise + 1}] [expr {$fall + 1}]]
}

test char-capacitance-7 {paired pins: the scan's larger state, though the table kept the smaller} -body {
    set arc [dict create pin S partner S_N]
    dict map {pin values} [char::pin_capacitances $arc [list [states 2 3]] [list [states 2 3] [states 8 9]] probe] {
        rounded $values
    }
} -result {S {0.008 0.009} S_N {0.01 0.009}}

test char-capacitance-8 {paired pins: the scan's larger state first} -body {
    set arc [dict create pin S partner S_N]
    dict map {pin values} [char::pin_capacitances $arc [list [states 2 3]] [list [states 8 9] [states 2 3]] probe] {
        rounded $values
    }
} -result {S {0.008 0.009} S_N {0.01 0.009}}

test char-capacitance-9 {unpaired pin: the table's first kept state} -body {
    set arc [dict create pin A0 partner ""]
    dict map {pin values} [char::pin_capacitances $arc [list [states 2 3] [states 8 9]] [list [states 8 9]] probe] {
        rounded $values
    }
} -result {A0 {0.002 0.003}}

file delete -force $folder
