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
    run::all [list $job]
    lassign [char::settled $job] served groups extra
    list [expr {[lindex [dict get $served settles] 1] > 1.5e-9}] [llength $groups] [expr {$extra > 0}]
} -result {1 2 1}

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

file delete -force $folder
