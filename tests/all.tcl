#!/usr/bin/env tclsh
# Project test runner

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::project [file dirname $here]
configure -verbose {pass error} -singleproc 1

# Load the listed misses: failing cases that stay in and do not fail the run
set misses {}
set listed [file join $here misses.txt]
if {[file exists $listed]} {
    set channel [open $listed]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

# Record every failure by name. The wrapper must be imported again, since the import above
# bound the global test command to tcltest's own.
set failed_names {}
rename ::tcltest::test ::tcltest::plain_test
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::plain_test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    }
}
namespace import -force ::tcltest::test

# Run each test file in this interpreter
foreach file [lsort [glob -directory $here test_*.tcl]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "ERROR in [file tail $file]: $message"
        lappend failed_names [file tail $file]
        incr ::tcltest::numTests(Failed)
    }
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set unlisted {}
foreach name $failed_names {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
# Count a failure that reached no name as unlisted, so that it can never pass unseen
set unnamed [expr {$failed - [llength $failed_names]}]
if {$unnamed > 0} {
    lappend unlisted "$unnamed failure(s) recorded without a test name"
}
foreach name $unlisted {
    puts "FAILED: $name"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
