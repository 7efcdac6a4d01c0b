#!/usr/bin/env tclsh
# Own tests
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
configure -testdir [file join $root tests] -tmpdir [file join $root build tests] -verbose e
file mkdir [file join $root build tests]

# count results over every test file
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    global passed failed
    incr passed $::tcltest::numTests(Passed)
    incr failed $::tcltest::numTests(Failed)
}

foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    puts "running [file tail $file]"
    source $file
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
