# Self-checking Icarus benches: run folder, compile, run and count failures

namespace eval icarus_bench {}

# The run folder: signoff's own, or one under build/ when run by hand
proc icarus_bench::folder {root name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set run [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set run [file join $root build $name]
    }
    file mkdir $run
    return $run
}

# Compile a bench with the controller and the model; return the image
proc icarus_bench::compile {root run top} {
    set image [file join $run $top.vvp]
    set sources [list benches/$top.sv rtl/sq_ctrl.sv model/sq_adc_model.sv]
    set sources [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} message]} {
        puts $message
        error "compiling failed"
    }
    return $image
}

# Run the image, pass its lines on, and return the one failure count that it prints
proc icarus_bench::run {image plusargs} {
    set channel [open [list | vvp -n $image {*}$plusargs 2>@1] r]
    set figures {}
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^failures = (\d+)$} $line -> count]} {
            lappend figures $count
        }
    }
    if {[catch {close $channel} message]} {
        error "the simulation failed: $message"
    }
    if {[llength $figures] != 1} {
        error "the simulation printed [llength $figures] failure counts, one expected"
    }
    return [lindex $figures 0]
}
