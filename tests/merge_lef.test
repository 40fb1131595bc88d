# LEF merge

set merged [file join [tcltest::temporaryDirectory] merged.lef]

proc merge {args} {
    global merged
    file delete $merged
    set code [catch {exec tclsh frame/merge_lef.tcl $merged {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

# merge one case folder; the written file must not exist after a refusal
proc merge_case {name} {
    global merged
    set path [lindex [glob tests/cases/lef/merge/$name/*.lef] 0]
    lassign [merge $path] code output
    list $code [string map [list $path FILE] $output] [file exists $merged]
}

test merge-1 {two macros and one library end} -body {
    lassign [merge tests/cases/lef/merge/jms_tap_1.lef tests/cases/lef/merge/jms_mux2_1.lef] code output
    set channel [open $merged]
    set text [read $channel]
    close $channel
    list $code [regexp -all -inline -line {^MACRO \S+$} $text] [regexp -all -line {^END LIBRARY$} $text] \
        [string match "*\nEND jms_tap_1\n\nEND LIBRARY\n" $text]
} -result {0 {{MACRO jms_mux2_1} {MACRO jms_tap_1}} 1 1}

test merge-2 {no input fails} -body {
    merge
} -result {1 {error: merge_lef: no cell LEF given}}

test merge-3 {input without a macro fails} -body {
    merge tests/cases/lef/empty.lef
} -result {1 {error: tests/cases/lef/empty.lef: holds no MACRO}}

test merge-4 {missing input fails} -body {
    merge tests/cases/lef/absent.lef
} -result {1 {error: tests/cases/lef/absent.lef: not found or unreadable}}

test merge-5 {the same macro twice fails} -body {
    merge tests/cases/lef/merge/jms_tap_1.lef tests/cases/lef/merge/jms_tap_1.lef
} -result {1 {error: tests/cases/lef/merge/jms_tap_1.lef:5: MACRO jms_tap_1 also in tests/cases/lef/merge/jms_tap_1.lef}}

test merge-6 {two macros in one cell LEF} -body {
    merge_case two_macros
} -result {1 {error: FILE:32: second MACRO jms_tap_2, a cell LEF holds one} 0}

test merge-7 {bus bit characters other than those of the library} -body {
    merge_case busbits
} -result {1 {error: FILE:5: BUSBITCHARS "<>", the merged library has "[]"} 0}

# garbled copies of the cell LEFs, one or more for each kind of mutation
test merge-8 {line deleted: SITE} -body {
    merge_case site_deleted
} -result {1 {error: FILE:30: MACRO jms_tap_1 has no SITE} 0}

test merge-9 {miss: an OBS rectangle deleted passes} -body {
    merge_case obs_rect_deleted
} -result {0 {} 1}

test merge-9b {miss: the LAYER line of the OBS Metal1 deleted passes} -body {
    merge_case obs_layer_deleted
} -result {0 {} 1}

test merge-10 {truncated inside the END line} -body {
    merge_case truncated
} -result {1 {error: FILE:31: END jms_t does not close MACRO jms_tap_1} 0}

test merge-11 {line doubled: END jms_tap_1} -body {
    merge_case end_twice
} -result {1 {error: FILE:32: END jms_tap_1 outside a MACRO} 0}

test merge-12 {number replaced: a letter in the origin} -body {
    merge_case not_a_number
} -result {1 {error: FILE:9: bad ORIGIN line: ORIGIN 0.000 o.000 ;} 0}

test merge-13 {tokens swapped: x values of the VSS rectangle} -body {
    merge_case rect_swapped
} -result {1 {error: FILE:28: RECT corners out of order, x0 < x1 and y0 < y1 needed: RECT 0.480 -0.220 0.000 0.220 ;} 0}

test merge-14 {macro renamed on every line} -body {
    merge_case macro_renamed
} -result {1 {error: FILE:6: MACRO jms_tap_2 in a file named jms_tap_1.lef} 0}

test merge-15 {miss: pin VDD renamed VPWR in its PIN and END lines passes} -body {
    merge_case pin_renamed
} -result {0 {} 1}

test merge-15b {miss: SHAPE ABUTMENT deleted from a rail pin passes the merge} -body {
    merge_case shape_deleted
} -result {0 {} 1}

test merge-15c {check_pins refuses the merged library without SHAPE ABUTMENT} -body {
    merge_case shape_deleted
    set code [catch {exec tclsh frame/check_pins.tcl $merged cells/jms_tap_1/jms_tap_1.cdl 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [string map [list $merged MERGED] $output]
} -result {1 {error: MERGED:14: PIN jms_tap_1/VDD has no SHAPE ABUTMENT}}

test merge-16 {stray character in SYMMETRY} -body {
    merge_case stray_character
} -result {1 {error: FILE:11: bad SYMMETRY line: SYMMETRY X Y: ;} 0}

test merge-17 {empty file} -body {
    merge_case empty
} -result {1 {error: FILE: file is empty} 0}
file delete $merged
