#!/usr/bin/env tclsh
# MSB threshold bench report
# Usage: threshold_post.tcl ?--record RECORD? ?--dvdd DVDD? EXPECTED_CODE...
#    or: threshold_post.tcl ?--record RECORD? ?--dvdd DVDD? --fit COUNT --check COUNT
#    or: threshold_post.tcl ?--record RECORD? ?--dvdd DVDD? --fit COUNT --ends COUNT
# The record and dvdd default to SIGNOFF_DIR and SIGNOFF_DVDD. With --fit, the record's first
# conversions give the line, and each code of the conversions after them must be the one that
# the line gives its input, which must sit 0.5 LSB from a second-decision threshold. With
# --ends, each later input must sit on one of the end codes of the line, and the report gives
# each code's distance from the line.

source [file join [file dirname [info script]] linearity.tcl]

set lsb $linearity::lsb

# Codes on the line at the second decision's thresholds (255/256 and 767/768)
set thresholds {255.5 767.5}
# Largest distance of a checked input from 0.5 LSB off its threshold
set placement_tolerance 0.1
# Codes on the line at which the end inputs are placed
set end_codes {2 3 4 1019 1020 1021}

set record ""
set supply ""
if {[info exists env(SIGNOFF_DIR)]} {
    set record [file join $env(SIGNOFF_DIR) conversion.txt]
}
if {[info exists env(SIGNOFF_DVDD)]} {
    set supply $env(SIGNOFF_DVDD)
}
set expected {}
set fit_count ""
set check_count ""
set ends_count ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        --record { set record [lindex $argv [incr i]] }
        --dvdd { set supply [lindex $argv [incr i]] }
        --fit { set fit_count [lindex $argv [incr i]] }
        --check { set check_count [lindex $argv [incr i]] }
        --ends { set ends_count [lindex $argv [incr i]] }
        default { lappend expected $word }
    }
}
set ends [expr {$ends_count ne ""}]
if {$ends && $check_count ne ""} {
    puts stderr "threshold_post: give --check or --ends, not both"
    exit 2
}
if {$ends} {
    set check_count $ends_count
}
set fitting [expr {$fit_count ne "" || $check_count ne ""}]
if {$record eq "" || $supply eq ""} {
    puts stderr "threshold_post: give the record and dvdd unless run under signoff"
    exit 2
}
if {$fitting} {
    if {[llength $expected] > 0} {
        puts stderr "threshold_post: give either expected codes or --fit and --check, not both"
        exit 2
    }
    foreach count [list $fit_count $check_count] {
        if {![string is integer -strict $count] || $count < 1} {
            puts stderr "threshold_post: --fit and --check or --ends each need a count of conversions"
            exit 2
        }
    }
    if {$fit_count < 2} {
        puts stderr "threshold_post: the fit needs two or more conversions"
        exit 2
    }
} elseif {[llength $expected] == 0} {
    puts stderr "threshold_post: give the expected codes, or --fit and --check or --ends"
    exit 2
}

# Read the conversions
if {[catch {
    if {$fitting} {
        set pairs [linearity::read_conversions $record $supply [expr {$fit_count + $check_count}]]
    } else {
        set pairs [linearity::read_conversions $record $supply [llength $expected]]
    }
} message]} {
    puts stderr "threshold_post: $message"
    exit 1
}

# Fit the line, then derive each checked code from it
if {$fitting} {
    if {[catch {
        lassign [linearity::inputs_and_codes [lrange $pairs 0 [expr {$fit_count - 1}]]] inputs codes
        lassign [linearity::fit $inputs $codes] offset gain
        puts [format "threshold_post: line from %d conversions, code = %.3f + %.5f * input (LSB)" \
            $fit_count $offset $gain]

        set pairs [lrange $pairs $fit_count end]
        if {$ends} {
            set distances {}
            set number $fit_count
            foreach pair $pairs {
                set input [expr {[lindex $pair 0] / $lsb}]
                set value [expr {$offset + $gain * $input}]
                set target [expr {round($value)}]
                if {$target ni $end_codes || abs($value - $target) > $placement_tolerance} {
                    error [format "conversion %d: input %.2f LSB lies at %.3f on the line, not on an end code" \
                        $number $input $value]
                }
                lappend distances [expr {[lindex $pair 1] - $value}]
                incr number
            }
        } else {
            set expected {}
            set number $fit_count
            foreach pair $pairs {
                set input [expr {[lindex $pair 0] / $lsb}]
                lassign [linearity::nearest_threshold $offset $gain $input $thresholds] threshold distance
                if {abs(abs($distance) - 0.5) > $placement_tolerance} {
                    error [format "conversion %d: input %.2f LSB lies %+.3f LSB from the threshold at code %s, not 0.5 LSB" \
                        $number $input $distance $threshold]
                }
                lappend expected [linearity::line_code $offset $gain $input]
                incr number
            }
        }
    } message]} {
        puts stderr "threshold_post: $message"
        exit 1
    }
}

# Report each end code's distance from the line
if {$ends} {
    set worst 0.0
    set number $fit_count
    foreach pair $pairs distance $distances {
        lassign $pair input code
        puts [format "conversion %d: input %8.2f LSB, code %4d, distance from the line %+.3f LSB" \
            $number [expr {$input / $lsb}] $code $distance]
        set worst [expr {max($worst, abs($distance))}]
        incr number
    }
    puts [format "fit_offset_lsb = %.3f" [expr {$offset - 512}]]
    puts [format "fit_gain = %.5f" $gain]
    puts [format "end_line_distance_lsb = %.3f" $worst]
    exit 0
}

# Compare the codes
if {[catch {
    set codes {}
    foreach pair $pairs {
        lappend codes [lindex $pair 1]
    }
    lassign [linearity::code_misses $codes $expected] misses worst
} message]} {
    puts stderr "threshold_post: $message"
    exit 1
}

set number [expr {$fitting ? $fit_count : 0}]
foreach pair $pairs want $expected {
    lassign $pair input code
    puts [format "conversion %d: input %8.2f LSB, code %4d, expected %4d" $number [expr {$input / $lsb}] $code $want]
    incr number
}
if {$fitting} {
    puts [format "fit_offset_lsb = %.3f" [expr {$offset - 512}]]
    puts [format "fit_gain = %.5f" $gain]
}
puts "msb_code_misses = $misses"
puts "msb_worst_miss_lsb = $worst"
