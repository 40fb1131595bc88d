# LEF merge

set merged [file join [tcltest::temporaryDirectory] merged.lef]

proc merge {args} {
    global merged
    set code [catch {exec tclsh frame/merge_lef.tcl $merged {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

test merge-1 {two macros and one library end} -body {
    lassign [merge tests/cases/lef/pins.lef tests/cases/lef/pins.lef] code output
    set channel [open $merged]
    set text [read $channel]
    close $channel
    list $code [regexp -all {MACRO probe_1} $text] [regexp -all {END LIBRARY} $text]
} -result {0 2 1}

test merge-2 {no input fails} -body {
    merge
} -result {1 {error: merge_lef: no cell LEF given}}

test merge-3 {input without a macro fails} -body {
    merge tests/cases/lef/empty.lef
} -result {1 {error: merge_lef: tests/cases/lef/empty.lef holds no macro}}

test merge-4 {missing input fails} -body {
    merge tests/cases/lef/absent.lef
} -result {1 {error: merge_lef: cannot read tests/cases/lef/absent.lef}}
file delete $merged
