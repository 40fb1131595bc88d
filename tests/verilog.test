# Verilog models under Icarus

namespace eval vtest {
    variable folder [file join [tcltest::temporaryDirectory] verilog]
    variable count 0
}
file delete -force $vtest::folder
file mkdir $vtest::folder

# every input state of jms_csmux_2, with S and S_N also unknown and floating
proc vtest::states {} {
    set states {}
    foreach select {0 1 x z} {
        foreach select_n {0 1 x z} {
            foreach a0 {0 1} {
                foreach a1 {0 1} {lappend states [list $select $select_n $a0 $a1]}
            }
        }
    }
    return $states
}

# Compile a model file with a bench that steps jms_csmux_2 through every
# state, run it, and return one row {S S_N A0 A1 XN} a state.  A missing
# simulator or a model that does not compile is an error.
proc vtest::levels {model args} {
    variable folder
    variable count
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set run [file join $folder run[incr count]]
    file mkdir $run

    # write the bench
    set steps {}
    foreach state [vtest::states] {
        lassign $state select select_n a0 a1
        lappend steps "        S = 1'b$select; S_N = 1'b$select_n; A0 = 1'b$a0; A1 = 1'b$a1;" \
            "        #5 \$display(\"LEVELS %b %b %b %b %b\", S, S_N, A0, A1, XN);"
    }
    set channel [open [file join $run bench.v] w]
    puts $channel [join [list "`timescale 1ns / 1ps" "module bench;" "    reg S, S_N, A0, A1;" "    wire XN;" \
        "    jms_csmux_2 dut (XN, A0, A1, S, S_N);" "    initial begin" {*}$steps "        \$finish;" "    end" \
        "endmodule"] "\n"]
    close $channel

    # compile and run
    if {[catch {exec iverilog {*}$args -o [file join $run bench.vvp] [file join $run bench.v] $model 2>@1} message]} {
        error "$model does not compile: $message"
    }
    set output [exec vvp -n [file join $run bench.vvp]]
    set rows [lmap line [lsearch -all -inline -glob [split $output "\n"] "LEVELS *"] {lrange $line 1 end}]
    if {[llength $rows] != [llength [vtest::states]]} {
        error "$model: the bench printed [llength $rows] of [llength [vtest::states]] states"
    }
    return $rows
}

# XN that the model must give: x unless S and S_N are known and differ
proc vtest::expected {select select_n a0 a1} {
    if {$select ni {0 1} || $select_n ni {0 1} || $select == $select_n} {return x}
    expr {$select ? !$a1 : !$a0}
}

# rows whose XN differs from the expected, in the bench's order
proc vtest::wrong {rows} {
    lmap row $rows {
        lassign $row select select_n a0 a1 level
        if {$level eq [vtest::expected $select $select_n $a0 $a1]} continue
        set row
    }
}

# the rows of the states where both pins of the pair hold the given levels
proc vtest::where {rows select select_n} {
    lmap row $rows {
        if {[lindex $row 0] ne $select || [lindex $row 1] ne $select_n} continue
        set row
    }
}

# run the model once; where that fails, every test of it fails
puts "  running verilog/jms_functions.v through [llength [vtest::states]] states of jms_csmux_2"
if {[catch {vtest::levels verilog/jms_functions.v} vtest::rows]} {
    puts "  $vtest::rows"
    set vtest::rows [list [list error $vtest::rows]]
}

test verilog-1 {jms_csmux_2: XN is x for S = S_N = 0, every A0 and A1} -body {
    lmap row [vtest::where $vtest::rows 0 0] {lindex $row 4}
} -result {x x x x}

test verilog-2 {jms_csmux_2: XN is x for S = S_N = 1, every A0 and A1} -body {
    lmap row [vtest::where $vtest::rows 1 1] {lindex $row 4}
} -result {x x x x}

test verilog-3 {jms_csmux_2: S low selects A0, inverted} -body {
    lmap row [vtest::where $vtest::rows 0 1] {list [lindex $row 2] [lindex $row 3] [lindex $row 4]}
} -result {{0 0 1} {0 1 1} {1 0 0} {1 1 0}}

test verilog-4 {jms_csmux_2: S high selects A1, inverted} -body {
    lmap row [vtest::where $vtest::rows 1 0] {list [lindex $row 2] [lindex $row 3] [lindex $row 4]}
} -result {{0 0 1} {0 1 0} {1 0 1} {1 1 0}}

test verilog-5 {jms_csmux_2: XN is x while S or S_N is x or z} -body {
    set levels {}
    foreach row $vtest::rows {
        if {[lindex $row 0] in {x z} || [lindex $row 1] in {x z}} {lappend levels [lindex $row 4]}
    }
    list [llength $levels] [lsort -unique $levels]
} -result {48 x}

test verilog-6 {the models with their specify delays settle to the same levels} -body {
    vtest::wrong [vtest::levels verilog/jms.v -gspecify]
} -result {}

# the bench and its checks on models that must fail
test verilog-7 {a model that ignores S_N is caught in the equal states} -body {
    set path [file join $vtest::folder ignores_pair.v]
    set channel [open $path w]
    puts $channel "module jms_csmux_2 (XN, A0, A1, S, S_N);\n    output XN;\n    input A0, A1, S, S_N;\n\n    assign XN = !(S ? A1 : A0);\nendmodule"
    close $channel
    set wrong [vtest::wrong [vtest::levels $path]]
    list [llength $wrong] [lindex $wrong 0]
} -result {40 {0 0 0 0 1}}

test verilog-8 {a model that does not compile fails} -body {
    set path [file join $vtest::folder garbled.v]
    set channel [open verilog/jms_functions.v]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [string map {"input A0, A1, S, S_N;" "input A0, A1, S, S_N"} $text]
    close $channel
    vtest::levels $path
} -returnCodes error -match glob -result "*garbled.v does not compile:*"

test verilog-9 {a machine without iverilog fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $vtest::folder empty]
    auto_reset
    catch {vtest::levels verilog/jms_functions.v} message
    set env(PATH) $saved
    auto_reset
    set message
} -result {iverilog is not on PATH}

test verilog-10 {a missing model file fails} -body {
    vtest::levels [file join $vtest::folder absent.v]
} -returnCodes error -match glob -result "*absent.v does not compile:*"

file delete -force $vtest::folder
