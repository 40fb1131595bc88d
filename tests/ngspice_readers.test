# ngspice output readers

set argv0 ""
source tests/cases/ngspice/probe.tcl

set cases tests/cases/ngspice
set probe_vectors {v(in_0) i(VIN_0) v(y_0) i(VDD_0)}

# message of one reader on one case, with the case's path as FILE
proc ngspice_case {reader name} {
    set path $::cases/$name
    if {$reader eq "data"} {
        set code [catch {measure::read_data $path $::probe_vectors probe} message]
    } else {
        set code [catch {analyse::leakage $path 2 1.2 probe} message]
    }
    list $code [string map [list $path FILE] $message]
}

# fresh run of the probe decks, which the good cases must equal
test ngspice-probe-1 {the decks write what the good cases hold} -body {
    set folder [file join [tcltest::temporaryDirectory] probe]
    probe::run $folder
    set same {}
    foreach {fresh good} [list transient/data_0.txt data_good.txt leakage/out.txt leakage_good.txt] {
        set channel [open [file join $folder $fresh]]
        set text [read $channel]
        close $channel
        set channel [open $cases/$good]
        set expected [read $channel]
        close $channel
        # The leakage log is compared on the lines the deck prints, because
        # ngspice adds console lines of its own that depend on the machine's
        # load (seen in two full test runs on a loaded machine).
        if {[string match *leakage* $good]} {
            set text [join [regexp -all -inline -line {^(?:i\(vdd_|leakage_sum|jms-leakage-end).*$} $text] \n]
            set expected [join [regexp -all -inline -line {^(?:i\(vdd_|leakage_sum|jms-leakage-end).*$} $expected] \n]
            if {[llength [split $expected \n]] < 4} {error "$good holds no currents, sum and end marker"}
        }
        lappend same [expr {$text eq $expected}]
    }
    file delete -force $folder
    set same
} -result {1 1}

test ngspice-probe-2 {good data is read whole} -body {
    set data [measure::read_data $cases/data_good.txt $probe_vectors probe]
    llength [measure::column $data v(y_0) probe]
} -result 118

test ngspice-probe-3 {good leakage gives every state} -body {
    lmap power [analyse::leakage $cases/leakage_good.txt 2 1.2 probe] {format %.4g $power}
} -result {3.048e-11 4.942e-11}

# waveform data, one case for each kind of damage
foreach {name expected} {
    data_deleted_line {probe: FILE holds 117 rows, its trailer states 118}
    data_truncated {probe: FILE has no end marker, so the run did not finish writing it}
    data_duplicated_line {probe: time does not increase at line 61 of FILE}
    data_not_a_number {probe: line 60 of FILE holds 'abc', no finite number}
    data_inf {probe: line 60 of FILE holds 'inf', no finite number}
    data_nan {probe: line 60 of FILE holds 'nan', no finite number}
    data_swapped_voltage_current {probe: column i(VDD_0) of FILE has mean -2.15098368e-05, its trailer states -2.1505924e-05}
    data_swapped_time {probe: time does not increase at line 62 of FILE}
    data_renamed_column {probe: columns of FILE are 'time v(in_0) i(VIN_0) v(y_1) i(VDD_0)', the deck wrote 'time v(in_0) i(VIN_0) v(y_0) i(VDD_0)'}
    data_column_twice {probe: FILE names a column twice: time v(y_0) i(VIN_0) v(y_0) i(VDD_0)}
    data_stray_character {probe: line 60 of FILE holds '1.33152672e-0x5', no finite number}
    data_stray_digit {probe: column v(y_0) of FILE has mean 6.15133321e-01, its trailer states 6.17735898e-01}
    data_overflow {probe: line 60 of FILE holds '1.33152672e+999', no finite number}
    data_empty {probe: FILE is empty}
} {
    test ngspice-$name "waveform data: [string map {_ { }} [string range $name 5 end]] is refused" -body {
        ngspice_case data $name.txt
    } -result [list 1 $expected]
}

# leakage output, one case for each kind of damage
foreach {name expected} {
    leakage_deleted_line {probe: supply current of state 1 missing from FILE}
    leakage_truncated {probe: FILE has no end marker, so the run did not finish}
    leakage_duplicated_line {probe: line 13 of FILE gives the current of state 0 again}
    leakage_not_a_number {probe: supply current 'abc' of state 0 in FILE is no finite number}
    leakage_inf {probe: supply current 'inf' of state 0 in FILE is no finite number}
    leakage_swapped_tokens {probe: line 12 of FILE is no supply current: i(vdd_0) -2.54000e-11 =}
    leakage_renamed {probe: line 12 of FILE names state 2, the deck has 2}
    leakage_stray_character {probe: supply current '-2.54000e-1x1' of state 0 in FILE is no finite number}
    leakage_stray_digit {probe: supply currents in FILE add up to -4.118340e-11, ngspice printed -6.65833e-11}
    leakage_sign {probe: supply current 2.54000e-11 of state 0 in FILE does not flow from the supply}
    leakage_sum_twice {probe: line 15 of FILE gives the sum of the currents again}
    leakage_empty {probe: FILE has no end marker, so the run did not finish}
} {
    test ngspice-$name "leakage output: [string map {_ { }} [string range $name 8 end]] is refused" -body {
        ngspice_case leakage $name.txt
    } -result [list 1 $expected]
}

# A swap of two values that changes each column's mean by less than the
# tolerance gets through.  The currents of row 2 move by 41 pA for 0.1 ps.
test ngspice-data_swapped_small_currents {miss: waveform data with two small currents swapped is read} -body {
    set data [measure::read_data $cases/data_swapped_small_currents.txt $probe_vectors probe]
    lindex [measure::column $data i(VIN_0) probe] 0
} -result -2.53999470e-11

# A stray digit among the last places of a value moves it by less than the
# tolerance and gets through.  The input voltage on line 89 moves by 4 nV.
test ngspice-data_stray_digit_small {miss: waveform data with a stray digit in the last places is read} -body {
    set data [measure::read_data $cases/data_stray_digit_small.txt $probe_vectors probe]
    lindex [measure::column $data v(in_0) probe] 87
} -result 1.596312838e-01

# a mean just inside and just past the tolerance of 1e-6 of the mean magnitude
proc ngspice_stated_mean {stated} {
    set channel [open $::cases/data_good.txt]
    set text [read $channel]
    close $channel
    set path [file join [tcltest::temporaryDirectory] mean_limit.txt]
    set channel [open $path w]
    puts -nonewline $channel [string map [list "mean(v(in_0)) = 5.72405668e-01" "mean(v(in_0)) = $stated"] $text]
    close $channel
    set code [catch {measure::read_data $path $::probe_vectors probe} message]
    file delete $path
    list $code [expr {$code ? [string map [list $path FILE] $message] : ""}]
}

test ngspice-mean-1 {stated mean 0.5e-6 of the magnitude high passes} -body {
    ngspice_stated_mean 5.72406168e-01
} -result {0 {}}

test ngspice-mean-2 {stated mean 0.6e-6 of the magnitude high fails} -body {
    ngspice_stated_mean 5.72406268e-01
} -result {1 {probe: column v(in_0) of FILE has mean 5.72405668e-01, its trailer states 5.72406268e-01}}

test ngspice-mean-3 {stated mean 0.6e-6 of the magnitude low fails} -body {
    ngspice_stated_mean 5.72405068e-01
} -result {1 {probe: column v(in_0) of FILE has mean 5.72405668e-01, its trailer states 5.72405068e-01}}

# a printed sum just inside and just past 2e-5 of the current magnitudes
proc ngspice_stated_sum {stated} {
    set channel [open $::cases/leakage_good.txt]
    set text [read $channel]
    close $channel
    set path [file join [tcltest::temporaryDirectory] sum_limit.txt]
    set channel [open $path w]
    puts -nonewline $channel [string map [list "leakage_sum = -6.65833e-11" "leakage_sum = $stated"] $text]
    close $channel
    set code [catch {analyse::leakage $path 2 1.2 probe} message]
    file delete $path
    list $code [expr {$code ? [string map [list $path FILE] $message] : ""}]
}

test ngspice-sum-1 {printed sum 1.8e-5 of the magnitude high passes} -body {
    ngspice_stated_sum -6.65846e-11
} -result {0 {}}

test ngspice-sum-2 {printed sum 2.1e-5 of the magnitude high fails} -body {
    ngspice_stated_sum -6.65848e-11
} -result {1 {probe: supply currents in FILE add up to -6.658340e-11, ngspice printed -6.65848e-11}}

test ngspice-sum-3 {printed sum 2.1e-5 of the magnitude low fails} -body {
    ngspice_stated_sum -6.65820e-11
} -result {1 {probe: supply currents in FILE add up to -6.658340e-11, ngspice printed -6.65820e-11}}

test ngspice-sum-4 {output without the printed sum fails} -body {
    ngspice_stated_sum ""
} -result {1 {probe: FILE has no sum of the supply currents}}
