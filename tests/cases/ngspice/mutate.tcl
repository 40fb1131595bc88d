# Garbled copies of the probe outputs

set here [file dirname [file normalize [info script]]]

proc read_lines {name} {
    set channel [open [file join $::here $name]]
    set text [read $channel]
    close $channel
    split [string trimright $text "\n"] "\n"
}

proc write_case {name lines {tail "\n"}} {
    set channel [open [file join $::here $name] w]
    puts -nonewline $channel "[join $lines "\n"]$tail"
    close $channel
    puts "mutate: wrote $name"
}

# change one line, counting from 1, by a string map
proc edit {lines line mapping} {
    set text [lindex $lines $line-1]
    set changed [string map $mapping $text]
    if {$changed eq $text} {
        error "mutate: line $line holds none of $mapping"
    }
    lreplace $lines $line-1 $line-1 $changed
}

set data [read_lines data_good.txt]
set leakage [read_lines leakage_good.txt]

# waveform data, one mutation of each kind
write_case data_deleted_line.txt [lreplace $data 59 59]
write_case data_truncated.txt [lrange $data 0 86] "\n[string range [lindex $data 87] 0 72]"
write_case data_duplicated_line.txt [linsert $data 60 [lindex $data 59]]
write_case data_not_a_number.txt [edit $data 60 {1.33152672e-05 abc}]
write_case data_inf.txt [edit $data 60 {-5.25127956e-07 inf}]
write_case data_nan.txt [edit $data 60 {8.60139985e-07 nan}]
write_case data_swapped_voltage_current.txt [edit $data 61 {6.23332340e-08 5.24054564e-07 5.24054564e-07 6.23332340e-08}]
write_case data_swapped_small_currents.txt [edit $data 2 {1.61380629e-11 -2.53999470e-11 -2.53999470e-11 1.61380629e-11}]
write_case data_swapped_time.txt [edit $data 61 {4.25975172e-10 1.20000000e+00 1.20000000e+00 4.25975172e-10}]
write_case data_renamed_column.txt [edit $data 1 {v(y_0) v(y_1)}]
write_case data_column_twice.txt [edit $data 1 {v(in_0) v(y_0)}]
write_case data_stray_character.txt [edit $data 60 {1.33152672e-05 1.33152672e-0x5}]
write_case data_stray_digit.txt [edit $data 89 {3.07104025e-01 3.07104025e-011}]
write_case data_stray_digit_small.txt [edit $data 89 {1.59631288e-01 1.596312838e-01}]
write_case data_overflow.txt [edit $data 60 {1.33152672e-05 1.33152672e+999}]
write_case data_empty.txt {} ""

# leakage output, one mutation of each kind
set line [expr {[lsearch -glob $leakage "i(vdd_0)*"] + 1}]
write_case leakage_deleted_line.txt [lsearch -all -inline -not -glob $leakage "i(vdd_1)*"]
write_case leakage_truncated.txt [lrange $leakage 0 end-3] "\n[string range [lindex $leakage end-2] 0 12]"
write_case leakage_duplicated_line.txt [linsert $leakage $line [lindex $leakage $line-1]]
write_case leakage_not_a_number.txt [edit $leakage $line {-2.54000e-11 abc}]
write_case leakage_inf.txt [edit $leakage $line {-2.54000e-11 inf}]
write_case leakage_swapped_tokens.txt [edit $leakage $line {"= -2.54000e-11" "-2.54000e-11 ="}]
write_case leakage_renamed.txt [edit $leakage $line {vdd_0 vdd_2}]
write_case leakage_stray_character.txt [edit $leakage $line {e-11 e-1x1}]
write_case leakage_stray_digit.txt [edit $leakage $line {e-11 e-111}]
write_case leakage_sign.txt [edit $leakage $line {-2.54000e-11 2.54000e-11}]
set sum [expr {[lsearch -glob $leakage "leakage_sum*"] + 1}]
write_case leakage_sum_twice.txt [linsert $leakage $sum [lindex $leakage $sum-1]]
write_case leakage_empty.txt {} ""
