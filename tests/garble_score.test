# Garbled input score

source tests/garble_score.tcl

set garble_text "first 1.5 A0\nsecond 2 X\nthird 3e-3 A0 A1"

# mutants of each kind, from a fixed seed
proc garble_draw {kind} {
    expr {srand(5)}
    garble::mutate $::garble_text $kind {A0 A1 X}
}

test garble-1 {a deleted line leaves the others in order} -body {
    set lines [split [garble_draw deleted_line] "\n"]
    list [llength $lines] [expr {[lsearch -all -inline -not -exact $lines ""] eq $lines}] \
        [expr {[lindex [split $garble_text "\n"] [lsearch [split $garble_text "\n"] [lindex $lines 0]]] eq [lindex $lines 0]}]
} -result {2 1 1}

test garble-2 {a truncation keeps a shorter start of the text} -body {
    set text [garble_draw truncation]
    list [expr {[string length $text] <= [string length $garble_text]}] [string equal -length [string length $text] $text $garble_text]
} -result {1 1}

test garble-3 {a duplicated line sits beside its copy} -body {
    set lines [split [garble_draw duplicated_line] "\n"]
    set twins 0
    foreach one [lrange $lines 0 end-1] two [lrange $lines 1 end] {incr twins [expr {$one eq $two}]}
    list [llength $lines] $twins
} -result {4 1}

test garble-4 {a number made a word} -body {
    set text [garble_draw not_a_number]
    expr {[regexp -all {(abc|nan|inf|-|x1)} $text] > 0 && $text ne $garble_text}
} -result 1

test garble-5 {two tokens swapped keep every token} -body {
    set text [garble_draw swapped_tokens]
    list [expr {$text ne $garble_text}] [expr {[lsort [regexp -all -inline {\S+} $text]] eq [lsort [regexp -all -inline {\S+} $garble_text]]}]
} -result {1 1}

test garble-6 {a renamed pin changes one name only} -body {
    set text [garble_draw renamed]
    set changed 0
    foreach old [regexp -all -inline {\S+} $garble_text] new [regexp -all -inline {\S+} $text] {incr changed [expr {$old ne $new}]}
    set changed
} -result 1

test garble-7 {a stray character adds one} -body {
    expr {[string length [garble_draw stray_character]] - [string length $garble_text]}
} -result 1

test garble-8 {an empty file} -body {
    garble_draw empty
} -result {}

# outcome of a mutant, with the paths read as FILE
test garble-9 {a stop that names the mutant} -body {
    garble::outcome {1 {m/a.lib:3: bad}} {0 ok} m/a.lib lib/a.lib
} -result named

test garble-10 {a stop that names no file} -body {
    garble::outcome {1 {bad line}} {0 ok} m/a.lib lib/a.lib
} -result unnamed

test garble-11 {a pass whose output names the mutant where the reference names the source} -body {
    garble::outcome {0 {pins: m/a.lef: fine}} {0 {pins: lib/a.lef: fine}} m/a.lef lib/a.lef
} -result same

test garble-12 {a pass with another result, in both orders} -body {
    list [garble::outcome {0 {1 2}} {0 {2 1}} m/a lib/a] [garble::outcome {0 {2 1}} {0 {1 2}} m/a lib/a]
} -result {wrong wrong}

# a score that can't run fails
test garble-13 {unknown option} -body {
    garble::main {-depth 3}
} -returnCodes error -result {garble: unknown option -depth}

test garble-14 {missing source} -body {
    rename garble::readers garble::readers_saved
    proc garble::readers {} {return {probe tests/cases/absent.txt {} {list 0}}}
    set code [catch {garble::main {-count 1}} message]
    rename garble::readers {}
    rename garble::readers_saved garble::readers
    list $code $message
} -result {1 {garble: probe: tests/cases/absent.txt missing (run make)}}

test garble-15 {a reader that fails on its own source} -body {
    rename garble::readers garble::readers_saved
    proc garble::readers {} {return {probe tests/cases/ngspice/data_good.txt {} {list 1 broken}}}
    set code [catch {garble::main {-count 1}} message]
    rename garble::readers {}
    rename garble::readers_saved garble::readers
    list $code $message
} -result {1 {garble: probe fails on its own source tests/cases/ngspice/data_good.txt: broken}}
