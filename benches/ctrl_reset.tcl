#!/usr/bin/env tclsh
# Controller reset test in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "ctrl_reset: $message"
    exit 1
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run [file join $root build ctrl_reset]
}
file mkdir $run

# Compile the bench, the controller and the model
puts "ctrl_reset: compiling in $run"
set image [file join $run ctrl_reset.vvp]
set sources [list benches/ctrl_reset.sv rtl/sq_ctrl.sv model/sq_adc_model.sv]
set sources [lmap source $sources {file join $root $source}]
if {[catch {exec iverilog -g2012 -s ctrl_reset -o $image {*}$sources 2>@1} message]} {
    puts $message
    fail "compiling failed"
}

# Run it and pass its lines on
set channel [open [list | vvp -n $image 2>@1] r]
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
