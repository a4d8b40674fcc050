#!/usr/bin/env tclsh
# Controller reset test in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools icarus_bench.tcl]

proc fail {message} {
    puts stderr "ctrl_reset: $message"
    exit 1
}

set run [icarus_bench::folder $root ctrl_reset]

# Compile the bench, the controller and the model
puts "ctrl_reset: compiling in $run"
if {[catch {icarus_bench::compile $root $run ctrl_reset} image]} {
    fail $image
}

# Run it and pass its lines on
if {[catch {icarus_bench::run $image {}} message]} {
    fail $message
}
