#!/usr/bin/env tclsh
# Controller through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]

proc fail {message} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name is not a folder"
    }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

set work [file join $root build ctrl_flow]
set results [file join $work results sky130hd sq_ctrl base]
set logs [file join $work logs sky130hd sq_ctrl base]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $liberty sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# Start from an empty work folder so that no earlier result is read
file delete -force $work
file mkdir $work

# Run the stock flow to the routed block
puts "ctrl_flow: running the flow in $work"
set start [clock milliseconds]
set flow_log [file join $work flow.log]
set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command >& $flow_log} message]} {
    exec tail -n 30 $flow_log >@ stdout
    fail "the flow failed, see $flow_log"
}
puts [format "ctrl_flow: flow finished in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# Time the routed block at each corner alone
set timed {}
dict for {corner library} $corners {
    set sta_log [file join $work sta_$corner.log]
    set ::env(STA_CORNER) $corner
    set ::env(STA_LIBERTY) $library
    set ::env(STA_ODB) [file join $results 6_final.odb]
    set ::env(STA_SPEF) [file join $results 6_final.spef]
    set ::env(STA_SDC) [file join $results 6_final.sdc]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow sta.tcl] >& $sta_log}]} {
        exec tail -n 20 $sta_log >@ stdout
        fail "OpenSTA failed at $corner, see $sta_log"
    }
    if {[catch {lappend timed [ctrl_flow::corner_slacks $sta_log]} message]} {
        fail $message
    }
    lassign [lindex $timed end] name setup hold
    if {$name ne $corner} {
        fail "$sta_log names corner $name, $corner expected"
    }
    puts "ctrl_flow: $corner setup slack $setup ns, hold slack $hold ns"
}

# Read the violations and the worst slacks
if {[catch {
    ctrl_flow::check_derates [file join $results 6_final.sdc]
    set violations [ctrl_flow::violations [file join $logs 5_2_route.log]]
    lassign [ctrl_flow::worst $timed] setup hold
} message]} {
    fail $message
}

puts "violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
