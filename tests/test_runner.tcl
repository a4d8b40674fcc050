# Test runner

# Run a copy of the runner on the probe alone, with an optional misses list
proc run_probe {misses} {
    set scratch [file join [::tcltest::temporaryDirectory] runner-[pid]-[clock clicks]]
    file mkdir [file join $scratch tests]
    file copy [file join $::project tests all.tcl] [file join $scratch tests all.tcl]
    file copy [file join $::project tests cases runner_probe.tcl] \
        [file join $scratch tests test_probe.tcl]
    if {$misses ne ""} {
        set channel [open [file join $scratch tests misses.txt] w]
        puts $channel $misses
        close $channel
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $scratch tests all.tcl] 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            file delete -force $scratch
            return -code error "runner did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    file delete -force $scratch
    set summary ""
    regexp -line {^\d+ passed, \d+ failed$} $output summary
    return [list $status $summary \
        [regexp -line {^listed miss: runner_probe-1$} $output] \
        [regexp -line {^FAILED: runner_probe-1$} $output]]
}

test runner-1 {a failing test fails the run, by name} -body {
    run_probe ""
} -result {1 {1 passed, 1 failed} 0 1}

test runner-2 {the same test listed as a miss leaves the run passing} -body {
    run_probe "runner_probe-1  deliberate probe of the runner"
} -result {0 {1 passed, 1 failed} 1 0}

test runner-3 {a miss listed for another test does not cover the failure} -body {
    run_probe "runner_probe-2"
} -result {1 {1 passed, 1 failed} 0 1}
