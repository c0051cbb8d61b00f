#!/usr/bin/env tclsh
# runs every tests/*.test in one interpreter and closes with the plain count line

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -file *.test -verbose e -singleproc 1

set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
