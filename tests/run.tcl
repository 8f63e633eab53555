#!/usr/bin/env tclsh
# Runs every tests/*.test file; exits 1 if any test failed.

package require tcltest
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose {pass error}
# test bodies run at global level, so the count needs a name that no test uses
set ::tests_failed_in_all_files 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::tests_failed_in_all_files [expr {$::tests_failed_in_all_files + $numTests(Failed)}]
}
runAllTests
exit [expr {$::tests_failed_in_all_files > 0}]
