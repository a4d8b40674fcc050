#!/usr/bin/env tclsh
# Controller testbench in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "ctrl_bench: $message"
    exit 1
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run [file join $root build ctrl_bench]
}
file mkdir $run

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
set image [file join $run ctrl_bench.vvp]
set sources [list benches/ctrl_bench.sv rtl/sq_ctrl.sv model/sq_adc_model.sv]
set sources [lmap source $sources {file join $root $source}]
if {[catch {exec iverilog -g2012 -s ctrl_bench -o $image {*}$sources 2>@1} message]} {
    puts $message
    fail "compiling failed"
}

# Run it and pass its lines on
set channel [open [list | vvp -n $image +model_params=$parameters 2>@1] r]
set figures {}
while {[gets $channel line] >= 0} {
    puts $line
    if {[regexp {^failures = (\d+)$} $line -> count]} {
        lappend figures $count
    }
}
if {[catch {close $channel} message]} {
    fail "the simulation failed: $message"
}
if {[llength $figures] != 1} {
    fail "the simulation printed [llength $figures] failure counts, one expected"
}
