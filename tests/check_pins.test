# Pin access check

source frame/check_pins.tcl

proc pin_failures {path} {
    lsort [pins::check $path]
}

test pins-1 {rectangle of exactly the Via1 enclosure at two points passes} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] probe_1/EXACT*
} -result {}

test pins-2 {5 nm short of the enclosure leaves one point} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] probe_1/SHORT*
} -result {{probe_1/SHORT: 1 Via1 access points, at least 2 needed}}

test pins-3 {horizontal pin over two vertical tracks passes} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] probe_1/FLAT*
} -result {}

test pins-4 {a point above the pin band does not count} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] probe_1/TOP*
} -result {{probe_1/TOP: 1 Via1 access points, at least 2 needed}}

test pins-5 {the top of the band counts} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] probe_1/HIGH*
} -result {}

test pins-6 {supply pins are not judged} -body {
    lsearch -all -inline [pin_failures tests/cases/lef/pins.lef] probe_1/VDD*
} -result {}

test pins-7 {LEF without a macro fails} -body {
    pins::check tests/cases/lef/empty.lef
} -returnCodes error -result {tests/cases/lef/empty.lef holds no MACRO}

test pins-8 {garbled RECT fails} -body {
    pins::check tests/cases/lef/bad_rect.lef
} -returnCodes error -match glob -result {*bad RECT line}

test pins-9 {missing LEF fails} -body {
    pins::check tests/cases/lef/absent.lef
} -returnCodes error -result {cannot read LEF tests/cases/lef/absent.lef}

test pins-10 {every signal pin of the committed library has two access points} -body {
    pins::check lef/jms.lef
} -result {}
