# ALU output block under Icarus

source frame/frame.tcl

namespace eval block {
    variable folder [file join [tcltest::temporaryDirectory] block_sim]
    variable count 0
    variable cases tests/cases/block
    variable kit_verilog [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    variable operations {ADD 0 ADDC 1 DA 2 ADD16 3}
}
file delete -force $block::folder
file mkdir $block::folder

# Read a case file into a list of {line op a b h cy_in ac_in hi bus cy ac ov}.
# Anything but a comment, a blank line or a whole case stops with FILE:LINE.
proc block::read_cases {path} {
    variable operations
    if {![file readable $path]} {
        error "$path: no such case file"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set cases {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 11} {
            error "$path:$number: [llength $fields] fields where a case has 11"
        }
        lassign $fields op a b h cy_in ac_in hi bus cy ac ov
        if {![dict exists $operations $op]} {
            error "$path:$number: unknown operation $op"
        }
        foreach value [list $a $b $h $bus] {
            if {![regexp {^[0-9A-Fa-f]{2}$} $value]} {
                error "$path:$number: $value is not a byte in hex"
            }
        }
        foreach value [list $cy_in $ac_in $hi] {
            if {$value ni {0 1}} {
                error "$path:$number: input bit $value is neither 0 nor 1"
            }
        }
        foreach value [list $cy $ac $ov] {
            if {$value ni {0 1 -}} {
                error "$path:$number: flag $value is neither 0, 1 nor -"
            }
        }
        lappend cases [list $number {*}$fields]
    }
    if {[llength $cases] == 0} {
        error "$path: no case"
    }
    return $cases
}

# Run the cases through alu_out built from the given Verilog files, and
# return one row {line bus cy ac ov} a case as the netlist gave it.
proc block::simulate {cases files} {
    variable folder
    variable count
    variable kit_verilog
    variable operations
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    foreach path $files {
        if {![file readable $path]} {
            error "$path: no such netlist"
        }
    }
    set run [file join $folder run[incr count]]
    file mkdir $run

    # write the bench: set the inputs, clock them into the registers, read
    set steps {}
    foreach case $cases {
        lassign $case number op a b h cy_in ac_in hi
        lappend steps \
            "        op = 2'd[dict get $operations $op]; a = 8'h$a; b = 8'h$b; h = 8'h$h;" \
            "        cy_in = 1'b$cy_in; ac_in = 1'b$ac_in; hi = 1'b$hi;" \
            "        #5 clk = 1'b1; #5 clk = 1'b0;" \
            "        #5 \$display(\"CASE $number %h %b %b %b\", bus, cy, ac, ov);"
    }
    set channel [open [file join $run bench.v] w]
    puts $channel [join [list "`timescale 1ns / 1ps" "module bench;" \
        "    reg clk, cy_in, ac_in, hi;" "    reg \[1:0\] op;" "    reg \[7:0\] a, b, h;" \
        "    wire \[7:0\] bus;" "    wire cy, ac, ov;" \
        "    alu_out dut (.clk(clk), .a(a), .b(b), .h(h), .cy_in(cy_in), .ac_in(ac_in), .op(op), .hi(hi)," \
        "        .bus(bus), .cy(cy), .ac(ac), .ov(ov));" \
        "    initial begin" "        clk = 1'b0;" {*}$steps "        \$finish;" "    end" "endmodule"] "\n"]
    close $channel

    # compile and run with the library's and the kit's models
    set models [list verilog/jms.v [file join $kit_verilog sg13g2_stdcell.v] [file join $kit_verilog sg13g2_udp.v]]
    set binary [file join $run bench.vvp]
    if {[catch {exec iverilog -o $binary [file join $run bench.v] {*}$files {*}$models 2>@1} message]} {
        error "[join $files {, }] does not compile: $message"
    }
    set output [exec vvp -n $binary]
    set rows [lmap line [lsearch -all -inline -glob [split $output "\n"] "CASE *"] {lrange $line 1 end}]
    if {[llength $rows] != [llength $cases]} {
        error "the bench printed [llength $rows] of [llength $cases] cases"
    }
    return $rows
}

# cases whose outputs differ from the expected, as {line got expected}
proc block::wrong {cases rows} {
    set wrong {}
    foreach case $cases row $rows {
        set expected [lrange $case 8 11]
        set got [lrange $row 1 4]
        set expected [lreplace $expected 0 0 [string tolower [lindex $expected 0]]]
        foreach want $expected have $got {
            if {$want ne "-" && $want ne $have} {
                lappend wrong [list [lindex $case 0] $got $expected]
                break
            }
        }
    }
    return $wrong
}

# instance and cell of every instance line of a structural netlist
proc block::instances {path} {
    if {![file readable $path]} {
        error "$path: no such netlist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach {all cell name} [regexp -all -inline -line {^\s*(\w+)\s+(\S+)\s*\(} $text] {
        if {$cell in {module input output wire inout assign}} continue
        dict set found $name $cell
    }
    return $found
}

# the two netlists of the block
set block::structural build/block/alu_out.v
set block::routed build/block/6_final.v

puts "  reading $block::cases/isa_cases.txt"
set block::isa [block::read_cases $block::cases/isa_cases.txt]

test block-1 {the instruction-set cases cover every operation} -body {
    set counts {}
    foreach case $block::isa {dict incr counts [lindex $case 1]}
    puts "  [llength $block::isa] cases: $counts"
    lsort [dict keys $counts]
} -result {ADD ADD16 ADDC DA}

test block-2 {the RTL control logic with the structural top gives every case} -body {
    puts "  simulating block/alu_out/alu_ctrl.v with $block::structural"
    block::wrong $block::isa [block::simulate $block::isa [list block/alu_out/alu_ctrl.v $block::structural]]
} -result {}

test block-3 {the routed netlist gives every case} -body {
    puts "  simulating $block::routed"
    block::wrong $block::isa [block::simulate $block::isa [list $block::routed]]
} -result {}

test block-4 {the routed netlist keeps every cell of the structural top} -body {
    set routed [block::instances $block::routed]
    set changed {}
    dict for {name cell} [block::instances $block::structural] {
        if {$name eq "ctrl"} continue
        set now [expr {[dict exists $routed $name] ? [dict get $routed $name] : "none"}]
        if {$now ne $cell} {lappend changed "$name $cell $now"}
    }
    set changed
} -result {}

# Tracks of a DEF that miss the frame's grid counted from the first row, as
# {layer axis offset}; a DEF without rows or routing tracks fails.
proc block::off_grid {path} {
    set text [block::read_def $path]
    if {![regexp -line {^UNITS DISTANCE MICRONS (\d+) ;} $text -> units]
        || ![regexp -line {^ROW \S+ \S+ (-?\d+) (-?\d+) } $text -> row_x row_y]} {
        error "$path: no units or no row"
    }
    set grids [dict create X [list $row_x $frame::vtrack_first $frame::vtrack_pitch] \
        Y [list $row_y $frame::htrack_first $frame::htrack_pitch]]
    set missed {}
    set seen 0
    foreach {line axis offset count step layer} [regexp -all -inline -line \
            {^TRACKS ([XY]) (-?\d+) DO (\d+) STEP (\d+) LAYER (Metal[1-5]) ;} $text] {
        incr seen
        lassign [dict get $grids $axis] origin first pitch
        set first_units [expr {round($first * $units)}]
        set pitch_units [expr {round($pitch * $units)}]
        if {$step != $pitch_units || ($offset - $origin - $first_units) % $pitch_units != 0} {
            lappend missed [list $layer $axis $offset]
        }
    }
    if {$seen != 10} {
        error "$path: $seen tracks of Metal1 to Metal5 where 10 are expected"
    }
    return $missed
}

proc block::read_def {path} {
    if {![file readable $path]} {
        error "$path: no such DEF"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test block-5 {every routing track of the block lies on the frame's grid} -body {
    block::off_grid build/block/6_final.def
} -result {}

test block-6 {a track a quarter pitch off the grid is found} -body {
    set text [block::read_def build/block/6_final.def]
    if {![regsub -line {^TRACKS X (\d+) (DO \d+ STEP \d+ LAYER Metal2 ;)} $text {TRACKS X 120 \2} text]} {
        error "no vertical track of Metal2"
    }
    set path [file join $block::folder shifted.def]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    block::off_grid $path
} -result {{Metal2 X 120}}

test block-7 {a DEF without tracks fails} -body {
    set path [file join $block::folder no_tracks.def]
    set channel [open $path w]
    puts $channel "UNITS DISTANCE MICRONS 1000 ;\nROW ROW_0 CoreSite 17760 18900 N DO 216 BY 1 STEP 480 0 ;"
    close $channel
    block::off_grid $path
} -returnCodes error -result "[file join $block::folder no_tracks.def]: 0 tracks of Metal1 to Metal5 where 10 are expected"

# the bench and the reader on input that must fail
test block-8 {a case with a wrong expected bus is reported} -body {
    set cases [block::read_cases $block::cases/wrong_expected.txt]
    block::wrong $cases [block::simulate $cases [list block/alu_out/alu_ctrl.v $block::structural]]
} -result {{8 {6d 1 0 1} {6c 1 0 1}}}

test block-9 {a case with a wrong expected flag is reported} -body {
    set cases [block::read_cases $block::cases/wrong_flag.txt]
    block::wrong $cases [block::simulate $cases [list block/alu_out/alu_ctrl.v $block::structural]]
} -result {{9 {24 1 0 0} {24 0 - -}}}

test block-10 {a byte that is a word stops the reader} -body {
    block::read_cases $block::cases/byte_word.txt
} -returnCodes error -result "$block::cases/byte_word.txt:8: C3x is not a byte in hex"

test block-11 {a case short of a column stops the reader} -body {
    block::read_cases $block::cases/short_line.txt
} -returnCodes error -result "$block::cases/short_line.txt:8: 10 fields where a case has 11"

test block-12 {an unknown operation stops the reader} -body {
    block::read_cases $block::cases/unknown_op.txt
} -returnCodes error -result "$block::cases/unknown_op.txt:8: unknown operation SUBB"

test block-13 {a flag that is no level stops the reader} -body {
    block::read_cases $block::cases/flag_word.txt
} -returnCodes error -result "$block::cases/flag_word.txt:8: flag x is neither 0, 1 nor -"

test block-14 {an empty case file stops the reader} -body {
    block::read_cases $block::cases/empty.txt
} -returnCodes error -result "$block::cases/empty.txt: no case"

test block-15 {a missing netlist fails} -body {
    block::simulate $block::isa [list [file join $block::folder absent.v]]
} -returnCodes error -result "[file join $block::folder absent.v]: no such netlist"

test block-16 {a netlist without alu_out fails to compile} -body {
    block::simulate $block::isa [list block/alu_out/alu_ctrl.v]
} -returnCodes error -match glob -result "*alu_ctrl.v does not compile:*"

file delete -force $block::folder
