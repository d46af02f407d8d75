# ============================================================================
# all.tcl    runs every measurement test file
# ============================================================================

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv

# Counts are collected in the cleanup hook, which tcltest calls at the end of
# every test file just before it clears them.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

set files [lsort [glob -nocomplain -directory $here *.test]]
foreach file $files {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: aborted: $message"
        incr failed
        tcltest::cleanupTests
    }
}

if {[info exists scratch]} {
    file delete -force $scratch
}

# A run in which nothing was tested counts as a failure.
if {$passed + $failed == 0} {
    puts "no tests ran in $here"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
