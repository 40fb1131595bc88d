# Build errors name their file

# copy the working tree, less build/, into a fresh folder
proc fresh_copy {name} {
    set target [file join [tcltest::temporaryDirectory] $name]
    file delete -force $target
    file mkdir $target
    set files [split [exec git ls-files --cached --others --exclude-standard] "\n"]
    foreach path $files {
        if {$path eq "" || ![file exists $path]} {continue}
        file mkdir [file join $target [file dirname $path]]
        file copy -force $path [file join $target $path]
    }
    return $target
}

# run make in the copy; return exit code and output
proc make_in {folder args} {
    set code [catch {exec make -C $folder {*}$args 2>@1} output]
    list $code $output
}

# the clean copy builds its layout only, as characterisation takes minutes
test make-1 {clean copy builds its layout} -body {
    set folder [fresh_copy clean]
    lindex [make_in $folder layout] 0
} -result 0

test make-2 {missing layout script is named} -body {
    set folder [fresh_copy no_script]
    file delete $folder/cells/jms_tap_1/jms_tap_1.tcl
    lassign [make_in $folder all] code output
    list $code [regexp {error: layout script cells/jms_tap_1/jms_tap_1.tcl not found} $output]
} -result {1 1}

test make-3 {garbled layout script is named} -body {
    set folder [fresh_copy bad_script]
    set channel [open $folder/cells/jms_tap_1/jms_tap_1.tcl a]
    puts $channel "frame::rect metal1 left bottom right top"
    close $channel
    lassign [make_in $folder all] code output
    list $code [regexp {error: layout script cells/jms_tap_1/jms_tap_1.tcl failed} $output]
} -result {1 1}

test make-4 {missing schematic is named} -body {
    set folder [fresh_copy no_cdl]
    file delete $folder/cells/jms_mux2_2/jms_mux2_2.cdl
    lassign [make_in $folder all] code output
    list $code [regexp {error: schematic cells/jms_mux2_2/jms_mux2_2.cdl not found} $output]
} -result {1 1}

test make-5 {garbled schematic is named with its line} -body {
    set folder [fresh_copy bad_cdl]
    set channel [open $folder/cells/jms_mux2_2/jms_mux2_2.cdl a]
    puts $channel "MN9 X"
    close $channel
    lassign [make_in $folder all] code output
    list $code [regexp {error: cells/jms_mux2_2/jms_mux2_2.cdl:[0-9]+: line outside the subcircuit} $output]
} -result {1 1}

test make-6 {missing tech path is named} -body {
    set folder [fresh_copy no_tech]
    lassign [make_in $folder all PDK_ROOT=/nonexistent/pdk] code output
    list $code [regexp {error: Magic rcfile /nonexistent/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc not found} $output]
} -result {1 1}

test make-7 {rcfile of another technology is named} -body {
    set folder [fresh_copy wrong_tech]
    set rcfile [file join $folder other.magicrc]
    set channel [open $rcfile w]
    puts $channel "tech load minimum"
    close $channel
    lassign [make_in $folder all MAGICRC=$rcfile] code output
    list $code [regexp "rcfile [string map {. \\.} $rcfile]" $output]
} -result {1 1}

test make-8 {make test stops at a failed step} -body {
    set folder [fresh_copy test_stops]
    set channel [open $folder/cells/jms_tap_1/jms_tap_1.tcl a]
    puts $channel "frame::rect metal1 left bottom right top"
    close $channel
    lassign [make_in $folder test] code output
    list $code [regexp {step layout} $output] [regexp {step sign-off} $output]
} -result {1 0 0}

foreach name {clean no_script bad_script no_cdl bad_cdl no_tech wrong_tech test_stops} {
    file delete -force [file join [tcltest::temporaryDirectory] $name]
}
