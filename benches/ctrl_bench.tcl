#!/usr/bin/env tclsh
# Controller testbench in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools icarus_bench.tcl]

proc fail {message} {
    puts stderr "ctrl_bench: $message"
    exit 1
}

set run [icarus_bench::folder $root ctrl_bench]

# Write an ideal front end: a 512-unit array with its vcm unit, no offset, noise or memory
set parameters [file join $run ideal_model.txt]
set channel [open $parameters w]
set unit 21.6e-15
for {set group 0} {$group < 9} {incr group} {
    puts $channel [format "cap_p_%d %.6e" $group [expr {$unit * (1 << $group)}]]
    puts $channel [format "cap_n_%d %.6e" $group [expr {$unit * (1 << $group)}]]
}
foreach {name value} [list vref 1.2 vcm 0.6 cap_dummy_p $unit cap_dummy_n $unit \
        cap_par_p 0 cap_par_n 0 offset_v 0 noise_v 0 memory_v 0 ktc_scale 0] {
    puts $channel "$name $value"
}
close $channel

# Compile the bench, the controller and the model
puts "ctrl_bench: compiling in $run"
if {[catch {icarus_bench::compile $root $run ctrl_bench} image]} {
    fail $image
}

# Run it and pass its lines on
if {[catch {icarus_bench::run $image [list +model_params=$parameters]} message]} {
    fail $message
}
