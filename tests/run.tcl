#!/usr/bin/env tclsh
# gelcol tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set here [file dirname [file normalize [info script]]]
foreach path [lsort [glob -directory $here *.test]] {
    puts "running [file tail $path]"
    source $path
}

# Report in the plain form and fail on any miss
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
