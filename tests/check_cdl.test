# Schematic check

proc cdl_check {name} {
    set path tests/cases/cdl/$name.cdl
    set code [catch {exec tclsh frame/check_cdl.tcl probe_1 $path 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [string map [list $path FILE] $output]
}

test cdl-1 {good schematic with a continuation line} -body {
    cdl_check good
} -result {0 {schematic probe_1: 2 transistors}}

test cdl-2 {missing .ENDS} -body {
    cdl_check no_ends
} -result {1 {error: FILE: missing .ENDS}}

test cdl-3 {unknown device model} -body {
    cdl_check unknown_model
} -result {1 {error: FILE:3: unknown device model sg13_hv_nmos}}

test cdl-4 {width that is not a number} -body {
    cdl_check bad_width
} -result {1 {error: FILE:3: bad parameter w=abc}}

test cdl-5 {subcircuit of another name} -body {
    cdl_check wrong_name
} -result {1 {error: FILE:2: subcircuit probe_2, expected probe_1}}

test cdl-6 {ground port missing} -body {
    cdl_check no_vss
} -result {1 {error: FILE:2: port VSS missing}}

test cdl-7 {transistor with too few fields} -body {
    cdl_check short_device
} -result {1 {error: FILE:3: transistor with too few fields}}

test cdl-8 {line that is no CDL} -body {
    cdl_check garbled
} -result {1 {error: FILE:4: unrecognised line: this line was cut from a log}}

test cdl-9 {missing file} -body {
    cdl_check absent
} -result {1 {error: FILE: schematic not found or unreadable}}

test cdl-10 {every cell schematic of the library passes} -body {
    set failures {}
    foreach path [glob cells/*/*.cdl] {
        set cell [file rootname [file tail $path]]
        if {[catch {exec tclsh frame/check_cdl.tcl $cell $path 2>@1} output]} {
            lappend failures $output
        }
    }
    set failures
} -result {}
