#!/usr/bin/env tclsh
# Runs every tests/*.test file; exits 1 if any test failed.

package require tcltest
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose {pass error}
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
runAllTests
exit [expr {$failed > 0}]
