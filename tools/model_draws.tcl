#!/usr/bin/env tclsh
# Capacitor-mismatch draws of the model for the DNL and INL distribution
# Usage: tclsh tools/model_draws.tcl RUN_FOLDER DRAWS OUT_FOLDER ?JOBS? ?SEED?
# RUN_FOLDER is a model bench run at tt: its blocks/model_params.txt gives the nominal
# extracted capacitances, its cells.spice the drawn units and its header.spice the kit.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_params.tcl]
source [file join $root tools transitions.tcl]

# The bench's ramp: 32 samples an LSB from -1.25 to 1.25 V, noise off
set ramp_start -1.25
set ramp_stop 1.25
set ramp_count [expr {int(round(($ramp_stop - $ramp_start) / (2.4 / 1024) * 32)) + 1}]

# Read "name value" lines in their order
proc read_parameters {path} {
    set parameters [dict create]
    foreach line [split [string trim [model_params::read_file $path]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "model_draws: unreadable line in $path: $line"
        }
        dict set parameters [lindex $line 0] [lindex $line 1]
    }
    return $parameters
}

# Units of the drawn array on each bottom-plate net, and their one size
proc drawn_units {netlist} {
    set lines [split [model_params::read_file $netlist] \n]
    set start [lsearch -regexp $lines {^\.subckt sq_cdac\s}]
    if {$start < 0} {
        error "model_draws: no sq_cdac in $netlist"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    set units [dict create]
    set sizes {}
    foreach line [lrange $lines $start $end] {
        if {[regexp {^\S+\s+top\s+(b[0-8d])\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> net rest]} {
            dict incr units $net
            set w [regexp -inline {w=\S+} $rest]
            set l [regexp -inline {l=\S+} $rest]
            lappend sizes "$w $l"
        }
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} {
        error "model_draws: the array's units are not of one size: $sizes"
    }
    regexp {w=(\S+) l=(\S+)} [lindex $sizes 0] -> w l
    return [list $units $w $l]
}

# The kit's value of a parameter, the number at the start of its definition
proc kit_parameter {header name} {
    foreach line [split [model_params::read_file $header] \n] {
        if {![regexp {^\.include\s+(\S+)$} $line -> path] || ![file readable $path]} {
            continue
        }
        foreach definition [split [model_params::read_file $path] \n] {
            if {![regexp "^\[.+\].*\\m$name\\s*=(.*)\$" $definition -> rest]} {
                continue
            }
            if {[scan [string trimleft $rest " \t\x7b"] %g value] == 1} {
                return $value
            }
        }
    }
    error "model_draws: no $name in the files that $header includes"
}

# Gaussian from Tcl's seeded generator, Box-Muller
proc gaussian {} {
    set u1 [expr {max(rand(), 1e-300)}]
    set u2 [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}

if {[llength $argv] < 3 || [llength $argv] > 5} {
    puts stderr "usage: tclsh tools/model_draws.tcl RUN_FOLDER DRAWS OUT_FOLDER ?JOBS? ?SEED?"
    exit 2
}
lassign $argv run draws out jobs seed
if {$jobs eq ""} { set jobs 1 }
if {$seed eq ""} { set seed 1 }
foreach value [list $draws $jobs $seed] {
    if {![string is integer -strict $value] || $value < 1} {
        puts stderr "model_draws: '$value' is not a positive count"
        exit 2
    }
}

if {[catch {
    set nominal [read_parameters [file join $run blocks model_params.txt]]
    lassign [drawn_units [file join $run cells.spice]] units w l
    set header [file join $run header.spice]

    # Unit sigma from the kit's formula: C = ca wc lc (1 + sw_mm_cmim g / sqrt(wc lc))
    set ca [kit_parameter $header sw_cap_mim_ca]
    set dw [kit_parameter $header sw_cap_mim_dw]
    set mm [kit_parameter $header sw_mm_cmim]
    set wc [expr {$w + $dw * 1e6}]
    set lc [expr {$l + $dw * 1e6}]
    set unit [expr {$ca * $wc * $lc}]
    set sigma [expr {$unit * $mm / sqrt($wc * $lc)}]
} message]} {
    puts stderr $message
    exit 1
}
puts [format "model_draws: unit %.3f fF, sigma %.4f fF (%.3f %%), units per group: %s" \
          [expr {$unit * 1e15}] [expr {$sigma * 1e15}] [expr {100.0 * $sigma / $unit}] $units]

file mkdir $out
set out [file normalize $out]
if {[catch {model_params::compile $out} image]} {
    puts stderr $image
    exit 1
}

# Write every draw's parameter file: each group moves by the sum of its units' draws
expr {srand($seed)}
set nets {8 b8 7 b7 6 b6 5 b5 4 b4 3 b3 2 b2 1 b1 0 b0}
for {set draw 1} {$draw <= $draws} {incr draw} {
    set parameters $nominal
    foreach side {p n} {
        foreach {group net} $nets {
            set count [dict get $units $net]
            set name cap_${side}_$group
            dict set parameters $name [expr {[dict get $parameters $name] + $sigma * sqrt($count) * [gaussian]}]
        }
        set name cap_dummy_$side
        set count [dict get $units bd]
        dict set parameters $name [expr {[dict get $parameters $name] + $sigma * sqrt($count) * [gaussian]}]
    }
    model_params::write_parameters [file join $out draw_$draw.txt] $parameters
}

# Run the ramps, jobs at a time
set results {}
set failed 0
for {set first 1} {$first <= $draws} {incr first $jobs} {
    set running {}
    for {set draw $first} {$draw < $first + $jobs && $draw <= $draws} {incr draw} {
        set codes [file join $out ramp_$draw.txt]
        set command [list vvp -n $image +model_params=[file join $out draw_$draw.txt] +codes=$codes \
                         +mode=ramp +count=$ramp_count +start=$ramp_start +stop=$ramp_stop +model_quiet]
        lappend running $draw [open "|$command 2>@1" r]
    }
    foreach {draw channel} $running {
        set output [read $channel]
        if {[catch {close $channel} message] || ![regexp -line {^sq_adc_tb: done} $output]} {
            puts stderr "model_draws: draw $draw failed: $output"
            incr failed
            continue
        }
        set record [file join $out ramp_$draw.txt]
        if {[catch {transitions::analyse [transitions::read_record $record]} result]} {
            puts stderr "model_draws: draw $draw: $result"
            incr failed
            continue
        }
        lappend results $draw [dict get $result dnl_lsb] [dict get $result inl_lsb]
        file delete $record
    }
    if {$first % 100 == 1} {
        puts "model_draws: [expr {[llength $results] / 3}] of $draws draws done"
    }
}
if {$failed > 0} {
    puts stderr "model_draws: $failed of $draws draws failed"
    exit 1
}

# Write each draw's peaks and print the distribution
set channel [open [file join $out draws.txt] w]
puts $channel "# draw dnl_lsb inl_lsb"
set dnl {}
set inl {}
foreach {draw d i} $results {
    puts $channel [format "%d %.5f %.5f" $draw $d $i]
    lappend dnl $d
    lappend inl $i
}
close $channel

proc percentile {values share} {
    set sorted [lsort -real $values]
    set index [expr {min([llength $sorted] - 1, int(ceil($share * [llength $sorted])) - 1)}]
    return [lindex $sorted [expr {max($index, 0)}]]
}
foreach name {dnl inl} limit {0.6 1.0} {
    set values [set $name]
    set over 0
    foreach value $values {
        if {$value > $limit} { incr over }
    }
    puts [format "%s_p50_lsb = %.4f" $name [percentile $values 0.5]]
    puts [format "%s_p99_lsb = %.4f" $name [percentile $values 0.99]]
    puts [format "%s_max_lsb = %.4f" $name [percentile $values 1.0]]
    puts "${name}_over_limit = $over"
}
puts "model_draws: $draws draws in [file join $out draws.txt]"
