# Liberty reader and specify writer

source characterise/liberty_read.tcl

namespace eval libtest {
    variable cases tests/cases/liberty
    variable cells {jms_mux2_1 jms_mux2_2}
    variable folder [file join [tcltest::temporaryDirectory] liberty]
}
file delete -force $libtest::folder
file mkdir $libtest::folder

# parse one case; ok or the message, with its path as FILE
proc libtest::parse {name {cells ""}} {
    variable cases
    if {$cells eq ""} {set cells $libtest::cells}
    set path $cases/$name.lib
    if {[catch {libread::parse $path $cells} message]} {
        return [string map [list $path FILE] $message]
    }
    return ok
}

# run specify.tcl on one case; exit code and message, paths as FILE and
# FUNCTIONS.  The cut Liberty holds the mux2 pair only, so its cases take the
# models of those two cells.
proc libtest::specify {name {functions tests/cases/liberty/mux2.v}} {
    variable cases
    variable folder
    set path $cases/$name.lib
    set output [file join $folder $name.v]
    file delete $output
    set code [catch {exec tclsh characterise/specify.tcl $functions $path $output 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    if {$code != 0 && [file exists $output]} {append message " (and it wrote $output)"}
    list $code [string map [list $path FILE $functions FUNCTIONS] $message]
}

# read the path lines that specify.tcl wrote for a case
proc libtest::paths {name} {
    variable folder
    set channel [open [file join $folder $name.v]]
    set text [read $channel]
    close $channel
    lsearch -all -inline -regexp [split $text "\n"] {=>}
}

# committed views
test liberty-1 {every committed Liberty parses with both mux2 cells} -body {
    foreach path [lsort [glob lib/jms_*.lib]] {
        libread::parse $path $libtest::cells
        puts "  [file tail $path] parsed"
    }
} -result {}

test liberty-1b {in every committed Liberty, S_N of jms_csmux_2 carries the arcs of S} -body {
    set found {}
    foreach path [lsort [glob lib/jms_*.lib]] {
        set cell [lindex [libread::children [libread::parse $path jms_csmux_2] cell jms_csmux_2] 0]
        set output [lindex [libread::children $cell pin XN] 0]
        foreach kind {timing internal_power} {
            foreach group [libread::children $output $kind] {
                set arcs($kind,[libread::attribute $group related_pin]) $group
            }
        }
        set same [expr {[libread::attribute $arcs(timing,S) timing_sense] eq "non_unate"
            && [libread::attribute $arcs(timing,S_N) timing_sense] eq "non_unate"}]
        foreach {kind tables} {timing {cell_rise cell_fall rise_transition fall_transition} internal_power {rise_power fall_power}} {
            foreach table $tables {
                set lead [libread::values [lindex [libread::children $arcs($kind,S) $table] 0]]
                set partner [libread::values [lindex [libread::children $arcs($kind,S_N) $table] 0]]
                set same [expr {$same && [llength $lead] == 7 && $lead eq $partner}]
            }
        }
        lappend found [file tail $path] $same
    }
    set found
} -result {jms_fast_1p32V_m40C.lib 1 jms_slow_1p08V_125C.lib 1 jms_typ_1p20V_25C.lib 1}

test liberty-2 {specify.tcl on the committed typical Liberty writes verilog/jms.v byte for byte} -body {
    set output [file join $libtest::folder jms.v]
    exec tclsh characterise/specify.tcl verilog/jms_functions.v lib/jms_typ_1p20V_25C.lib $output
    set channel [open $output rb]
    set written [read $channel]
    close $channel
    set channel [open verilog/jms.v rb]
    set committed [read $channel]
    close $channel
    expr {$written eq $committed}
} -result 1

test liberty-3 {the cut Liberty parses, and a table without its own index takes the template's} -body {
    libtest::parse good
} -result ok

test liberty-4 {the cut Liberty gives the paths of verilog/jms.v} -body {
    set result [libtest::specify good]
    set channel [open verilog/jms.v]
    set committed [split [read $channel] "\n"]
    close $channel
    foreach line [libtest::paths good] {
        if {$line ni $committed} {lappend result "not in verilog/jms.v: $line"}
    }
    lappend result [llength [libtest::paths good]]
} -result {0 {} 4}

# mutations of the cut Liberty, each through the reader and through specify.tcl
test liberty-5 {deleted line pin (X) \{ closes the library early} -body {
    libtest::parse deleted_line
} -result {FILE:138: 'cell' after the end of library jms_typ_1p20V_25C at line 137}

test specify-5 {deleted line pin (X) \{ closes the library early} -body {
    libtest::specify deleted_line
} -result {1 {error: FILE:138: 'cell' after the end of library jms_typ_1p20V_25C at line 137}}

test liberty-6 {truncation inside a values row, stopped before too, now with the line} -body {
    libtest::parse truncated
} -result {FILE:151: string not closed on its line}

test specify-6 {truncation inside a values row} -body {
    libtest::specify truncated
} -result {1 {error: FILE:151: string not closed on its line}}

test liberty-7 {duplicated values row} -body {
    libtest::parse duplicated_line
} -result {FILE:56: cell_fall has 3 rows of values, index_1 has 2}

test specify-7 {duplicated values row} -body {
    libtest::specify duplicated_line
} -result {1 {error: FILE:56: cell_fall has 3 rows of values, index_1 has 2}}

test liberty-8 {nan for a delay} -body {
    libtest::parse not_a_number
} -result {FILE:92: 'nan' in cell_rise values is no finite number}

test specify-8 {nan for a delay} -body {
    libtest::specify not_a_number
} -result {1 {error: FILE:92: 'nan' in cell_rise values is no finite number}}

test liberty-9 {index_1 and index_2 swapped in a table of 2 by 3} -body {
    libtest::parse swapped_tokens
} -result {FILE:76: index_1 of cell_fall differs from that of its template delay_jms_mux2_1}

test specify-9 {index_1 and index_2 swapped in a table of 2 by 3} -body {
    libtest::specify swapped_tokens
} -result {1 {error: FILE:76: index_1 of cell_fall differs from that of its template delay_jms_mux2_1}}

test liberty-10 {two delays swapped inside a values row fall along the load} -body {
    libtest::parse swapped_numbers
} -result {FILE:50: cell_rise values row falls from 0.196333 to 0.156866 along index_2}

test specify-10 {two delays swapped inside a values row} -body {
    libtest::specify swapped_numbers
} -result {1 {error: FILE:50: cell_rise values row falls from 0.196333 to 0.156866 along index_2}}

test liberty-10b {miss: two numbers swapped inside a rise_power row get through} -body {
    libtest::parse swapped_power_numbers
} -result ok

test liberty-10c {miss: a deleted timing_type line gets through} -body {
    libtest::parse deleted_timing_type
} -result ok

test liberty-11 {miss: the related pins of two timing groups swapped get through} -body {
    libtest::parse swapped_related_pins
} -result ok

test specify-11 {miss: the related pins A0 and A1 swapped give each the other's delays} -body {
    list {*}[libtest::specify swapped_related_pins] {*}[lrange [libtest::paths swapped_related_pins] 0 1]
} -result {0 {} {        (A1 => X) = (0.1569, 0.1690);} {        (A0 => X) = (0.1602, 0.1742);}}

test liberty-12 {input pin renamed, so a related_pin names no pin} -body {
    libtest::parse renamed_pin
} -result {FILE:63: related_pin A1 is no pin of cell jms_mux2_1}

test specify-12 {input pin renamed} -body {
    libtest::specify renamed_pin
} -result {1 {error: FILE:63: related_pin A1 is no pin of cell jms_mux2_1}}

test liberty-13 {miss: output pin renamed gets through the reader, which has no port list} -body {
    libtest::parse renamed_output
} -result ok

test specify-13 {output pin renamed} -body {
    libtest::specify renamed_output
} -result {1 {error: FILE:36: pin Y of cell jms_mux2_1 is no port of module jms_mux2_1 in FUNCTIONS}}

test liberty-14 {stray comma in a values row} -body {
    libtest::parse stray_character
} -result {FILE:71: cell_rise values row has 4 numbers, index_2 has 3}

test specify-14 {stray comma in a values row} -body {
    libtest::specify stray_character
} -result {1 {error: FILE:71: cell_rise values row has 4 numbers, index_2 has 3}}

test liberty-15 {empty file} -body {
    libtest::parse empty
} -result {FILE: empty, no library group}

test specify-15 {empty file} -body {
    libtest::specify empty
} -result {1 {error: FILE: empty, no library group}}

test liberty-16 {one extra \} closes the library before jms_mux2_2} -body {
    libtest::parse extra_brace
} -result {FILE:139: 'cell' after the end of library jms_typ_1p20V_25C at line 138}

test specify-16 {one extra \} closes the library before jms_mux2_2} -body {
    libtest::specify extra_brace
} -result {1 {error: FILE:139: 'cell' after the end of library jms_typ_1p20V_25C at line 138}}

test liberty-17 {deleted values row} -body {
    libtest::parse deleted_row
} -result {FILE:149: cell_rise has 2 rows of values, index_1 has 3}

test specify-17 {deleted values row} -body {
    libtest::specify deleted_row
} -result {1 {error: FILE:149: cell_rise has 2 rows of values, index_1 has 3}}

test liberty-18 {deleted related_pin} -body {
    libtest::parse deleted_related_pin
} -result {FILE:41: timing group in cell jms_mux2_1 has no related_pin}

test specify-18 {deleted related_pin} -body {
    libtest::specify deleted_related_pin
} -result {1 {error: FILE:41: timing group in cell jms_mux2_1 has no related_pin}}

# limits of the reader, on the probe cell
test liberty-20 {numbers: decimals pass, inf, nan, hex, overflow and words fail} -body {
    lmap text {0.1 -2 +3. .5 1e-3 2.5E+2 inf nan -Inf 0x10 1e999 abc 1.2.3 {} { 1}} {
        libread::number $text
    }
} -result {1 1 1 1 1 1 0 0 0 0 0 0 0 0 0}

test liberty-21 {the probe cell parses} -body {
    libtest::parse probe probe_1
} -result ok

test liberty-22 {one row of values too few} -body {
    libtest::parse rows_short probe_1
} -result {FILE:15: cell_rise has 1 row of values, index_1 has 2}

test liberty-23 {one row of values too many} -body {
    libtest::parse rows_long probe_1
} -result {FILE:15: cell_rise has 3 rows of values, index_1 has 2}

test liberty-24 {one number too few in a row} -body {
    libtest::parse columns_short probe_1
} -result {FILE:15: cell_rise values row has 1 number, index_2 has 2}

test liberty-25 {one number too many in a row} -body {
    libtest::parse columns_long probe_1
} -result {FILE:15: cell_rise values row has 3 numbers, index_2 has 2}

test liberty-26 {a table's own index_2 that differs from its template's} -body {
    libtest::parse own_index probe_1
} -result {FILE:15: index_2 of cell_rise differs from that of its template delay_2x2}

test liberty-27 {a table's own index_2 that differs from its template's, rows as the template} -body {
    libtest::parse own_index_short probe_1
} -result {FILE:15: index_2 of cell_rise differs from that of its template delay_2x2}

test liberty-28 {template not defined} -body {
    libtest::parse template_missing probe_1
} -result {FILE:14: cell_rise uses lu_table_template delay_3x3, which the library does not define}

test liberty-29 {table without values} -body {
    libtest::parse table_no_values probe_1
} -result {FILE:14: cell_rise table has no values}

test liberty-30 {word in an index} -body {
    libtest::parse index_word probe_1
} -result {FILE:7: 'abc' in index_2 of lu_table_template is no finite number}

test liberty-31 {index with two equal entries} -body {
    libtest::parse index_equal probe_1
} -result {FILE:6: index_1 of lu_table_template does not increase at 0.0186}

test liberty-32 {inf in the values} -body {
    libtest::parse value_inf probe_1
} -result {FILE:15: 'inf' in cell_rise values is no finite number}

test liberty-33 {word in the values} -body {
    libtest::parse value_word probe_1
} -result {FILE:18: 'x0.167788' in cell_fall values is no finite number}

test liberty-34 {capacitance that is no number} -body {
    libtest::parse attribute_word probe_1
} -result {FILE:24: capacitance '0.0037y1576' is no finite number}

test liberty-35 {simple attribute given twice} -body {
    libtest::parse attribute_twice probe_1
} -result {FILE:24: attribute direction given twice in group pin (first at line 23)}

test liberty-36 {complex attribute given twice} -body {
    libtest::parse index_twice probe_1
} -result {FILE:7: attribute index_1 given twice in group lu_table_template (first at line 6)}

test liberty-37 {pin given twice} -body {
    libtest::parse pin_twice probe_1
} -result {FILE:26: pin A given twice in group cell (first at line 22)}

test liberty-38 {cell given twice} -body {
    libtest::parse cell_twice probe_1
} -result {FILE:11: cell probe_1 given twice in group library (first at line 9)}

test liberty-39 {expected cell missing} -body {
    libtest::parse probe {probe_1 probe_2}
} -result {FILE: cell probe_2 missing}

test liberty-40 {stray word} -body {
    libtest::parse stray_word probe_1
} -result {FILE:10: unexpected 'probe' in group cell}

test liberty-41 {simple attribute without ;} -body {
    libtest::parse no_semicolon probe_1
} -result {FILE:23: attribute direction is not ended by ;}

test liberty-42 {complex attribute without ;} -body {
    libtest::parse complex_no_semicolon probe_1
} -result {FILE:7: attribute index_2 (...) is not ended by ;}

test liberty-43 {backslash inside a line} -body {
    libtest::parse backslash probe_1
} -result {FILE:15: backslash not at the end of the line}

test liberty-44 {comment not closed} -body {
    libtest::parse comment_open probe_1
} -result {FILE:1: comment not closed}

test liberty-45 {first group is no library} -body {
    libtest::parse not_library probe_1
} -result {FILE:2: 'cell' where the library group should begin}

test liberty-46 {missing file} -body {
    libtest::parse absent probe_1
} -result {FILE: cannot read Liberty}

test liberty-47 {library not closed} -body {
    libtest::parse unclosed probe_1
} -result {FILE:2: group library (probe) is not closed}

test liberty-48 {index without its )} -body {
    libtest::parse paren_open probe_1
} -result {FILE:6: ( of index_1 at line 6 is not closed, ';' found}

# limits of the specify writer, on the probe cell
test specify-20 {the probe cell gives its path} -body {
    list {*}[libtest::specify probe tests/cases/liberty/probe.v] {*}[libtest::paths probe]
} -result {0 {} {        (A => X) = (0.1569, 0.1678);}}

test specify-21 {timing arc from the output, refused by the reader} -body {
    libtest::specify related_output tests/cases/liberty/probe.v
} -result {1 {error: FILE:13: timing of pin X in cell probe_1 is related to X, which is no input}}

test specify-22 {timing group on an input pin from the output, refused by the reader} -body {
    libtest::specify timing_on_input tests/cases/liberty/probe.v
} -result {1 {error: FILE:17: timing of pin A in cell probe_1 is related to X, which is no input}}

test specify-23 {input pin declared output, refused by the reader} -body {
    libtest::specify direction_wrong tests/cases/liberty/probe.v
} -result {1 {error: FILE:13: timing of pin X in cell probe_1 is related to A, which is no input}}

test specify-23b {pin direction inout where the module declares input} -body {
    libtest::specify direction_inout tests/cases/liberty/probe.v
} -result {1 {error: FILE:23: pin A of cell probe_1 has direction 'inout', FUNCTIONS:5 declares it input}}

test specify-24 {two timing groups from one input, refused by the reader} -body {
    libtest::specify arc_twice tests/cases/liberty/probe.v
} -result {1 {error: FILE:22: second timing group of pin X from A in cell probe_1 (first at line 13)}}

test specify-25 {timing group without cell_rise} -body {
    libtest::specify no_cell_rise tests/cases/liberty/probe.v
} -result {1 {error: FILE:12: timing group from A to X in cell probe_1 has 0 cell_rise tables, 1 needed}}

test specify-26 {a scalar table has no second row and column} -body {
    list [libtest::parse scalar probe_1] {*}[libtest::specify scalar tests/cases/liberty/probe.v]
} -result {ok 1 {error: FILE:14: cell_rise from A to X in cell probe_1 has no number at row 2, column 2}}

test specify-27 {port without a pin} -body {
    libtest::specify probe tests/cases/liberty/probe_extra_port.v
} -result {1 {error: FILE: cell probe_1 has no pin B, a port of module probe_1 at FUNCTIONS:3}}

test specify-28 {module with ports but no cell} -body {
    libtest::specify probe tests/cases/liberty/probe_other.v
} -result {1 {error: FILE: cell probe_2 missing}}

test specify-29 {module without endmodule} -body {
    libtest::specify probe tests/cases/liberty/probe_no_endmodule.v
} -result {1 {error: FUNCTIONS: module probe_1 has no endmodule}}

test specify-30 {port without a direction} -body {
    libtest::specify probe tests/cases/liberty/probe_no_direction.v
} -result {1 {error: FUNCTIONS:7: port A of module probe_1 has no direction}}

test specify-31 {empty functions file} -body {
    libtest::specify probe tests/cases/liberty/probe_empty.v
} -result {1 {error: FUNCTIONS: no module}}

test specify-32 {missing functions file} -body {
    libtest::specify probe tests/cases/liberty/absent.v
} -result {1 {error: FUNCTIONS: cannot read functions file}}

test specify-33 {missing Liberty} -body {
    libtest::specify absent tests/cases/liberty/probe.v
} -result {1 {error: FILE: cannot read Liberty}}

# a legal pair of characterise/cells.tcl: both pins need a path, or the
# simulator passes one at once
test specify-34 {jms_csmux_2 with arcs from both pins of its pair gives four paths} -body {
    list {*}[libtest::specify pair tests/cases/liberty/pair.v] {*}[lmap line [libtest::paths pair] {string trim $line}]
} -result {0 {} {(A0 => XN) = (0.1569, 0.1678);} {(A1 => XN) = (0.1569, 0.1678);} {(S => XN) = (0.1569, 0.1678);} {(S_N => XN) = (0.1569, 0.1678);}}

test specify-35 {arcs from S and none from S_N are refused, naming S_N} -body {
    libtest::specify pair_lead_only tests/cases/liberty/pair.v
} -result {1 {error: FILE: cell jms_csmux_2 has a timing arc from S and none from S_N, the other pin of its pair}}

test specify-35b {arcs from S_N and none from S are refused, naming S} -body {
    libtest::specify pair_partner_only tests/cases/liberty/pair.v
} -result {1 {error: FILE: cell jms_csmux_2 has a timing arc from S_N and none from S, the other pin of its pair}}

test specify-36 {the committed typical Liberty gives jms_csmux_2 a path from each pin of its pair} -body {
    set output [file join $libtest::folder committed.v]
    exec tclsh characterise/specify.tcl verilog/jms_functions.v lib/jms_typ_1p20V_25C.lib $output
    set channel [open $output]
    set text [read $channel]
    close $channel
    regexp {module jms_csmux_2 .*?endmodule} $text module
    lmap line [lsearch -all -inline -regexp [split $module "\n"] {=>}] {lindex [regexp -inline {\((\w+) => (\w+)\)} $line] 1}
} -result {A0 A1 S S_N}

file delete -force $libtest::folder

# leakage states, functions and rows along the load
test liberty-50 {the probe cell with states and a function parses} -body {
    libtest::parse probe_states probe_1
} -result ok

test liberty-51 {leakage state naming the output} -body {
    libtest::parse when_output probe_1
} -result {FILE:16: when "X" names X, which is no input of cell probe_1}

test liberty-52 {leakage state naming a pin twice} -body {
    libtest::parse when_twice probe_1
} -result {FILE:16: when "A&A" names a pin twice}

test liberty-53 {leakage state given twice} -body {
    libtest::parse state_twice probe_1
} -result {FILE:16: leakage state "A" given twice in cell probe_1 (first at line 12)}

test liberty-54 {function naming the output} -body {
    libtest::parse function_output probe_1
} -result {FILE:20: function "X" of pin X names X, which is no input of cell probe_1}

test liberty-55 {leakage state without its value} -body {
    libtest::parse leakage_no_value probe_1
} -result {FILE:14: leakage_power group has no value}

test liberty-56 {two equal delays along the load pass} -body {
    libtest::parse row_equal probe_1
} -result ok

test liberty-57 {a delay 1e-7 ns below its neighbour on the lighter load fails} -body {
    libtest::parse row_falls probe_1
} -result {FILE:24: cell_rise values row falls from 0.0652533 to 0.0652532 along index_2}

test liberty-58 {template without index_1} -body {
    libtest::parse template_no_index probe_1
} -result {FILE:3: lu_table_template delay_2x2 has variable_1 and index_1 not both}

test liberty-59 {timing group related to its own pin} -body {
    libtest::parse related_output probe_1
} -result {FILE:13: timing of pin X in cell probe_1 is related to X, which is no input}

test liberty-60 {two timing groups from one input} -body {
    libtest::parse arc_twice probe_1
} -result {FILE:22: second timing group of pin X from A in cell probe_1 (first at line 13)}

test liberty-61 {table with an attribute no table has} -body {
    libtest::parse table_attribute probe_1
} -result {FILE:15: index_x1 is no attribute of a cell_rise table}

test liberty-62 {template with index_2 and no variable_2} -body {
    libtest::parse template_no_variable probe_1
} -result {FILE:3: lu_table_template delay_2x2 has variable_2 and index_2 not both}

test liberty-63 {group of a kind no characterised library holds} -body {
    libtest::parse group_kind probe_1
} -result {FILE:14: cell_risex is no group of a characterised library}

test liberty-64 {template variable with a stray character} -body {
    libtest::parse variable_name probe_1
} -result {FILE:4: variable_1 'input_net_t1ransition' is no table variable}

# Garbled inputs of the score run after jms_csmux_2 was characterised
test liberty-65 {miss: an input of a function renamed to another input gets through} -body {
    libtest::parse function_input_renamed
} -result ok

test liberty-66 {miss: a stray digit that leaves a delay row rising gets through} -body {
    libtest::parse stray_digit_in_order
} -result ok

test liberty-67 {miss: a misspelt attribute of the library header gets through} -body {
    libtest::parse misspelt_attribute
} -result ok
