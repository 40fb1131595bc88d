# Project tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} -tmpdir [file normalize build/tests]
file mkdir build/tests

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# run every test file in this interpreter; a file that stops counts as a failure
set broken 0
foreach path [lsort [glob -directory tests *.test]] {
    puts "==== [file tail $path]"
    if {[catch {source $path} message]} {
        puts "==== [file tail $path] stopped: $message"
        incr broken
    }
}

# report and reset
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $broken}]
set skipped $::tcltest::numTests(Skipped)
cleanupTests
puts ""
if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
