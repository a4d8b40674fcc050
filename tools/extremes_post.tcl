#!/usr/bin/env tclsh
# Extremes bench report
# Usage: extremes_post.tcl ?RECORD? ?DVDD?; defaults from SIGNOFF_DIR and SIGNOFF_DVDD

source [file join [file dirname [info script]] linearity.tcl]

namespace eval extremes {
    # Conversions in the bench: +110 %, zero, -110 %, zero, +110 %
    variable count 5
    # Beyond this differential input a conversion must give 0 or 1023
    variable full_scale 1.2
}

# Sort the conversions into overrange and zero inputs; return the spread of the zero codes and
# the number of overrange conversions that missed 0 or 1023
proc extremes::judge {pairs} {
    variable full_scale
    set lsb $linearity::lsb
    set zero_codes {}
    set misses 0
    foreach pair $pairs {
        lassign $pair input code
        if {abs($input) > $full_scale} {
            set want [expr {$input > 0 ? 1023 : 0}]
            if {$code != $want} {
                incr misses
            }
        } elseif {abs($input) <= 0.5 * $lsb} {
            lappend zero_codes $code
        } else {
            error [format "input %.4f V is neither zero nor beyond full scale" $input]
        }
    }
    if {[llength $zero_codes] < 2} {
        error "[llength $zero_codes] zero-input conversions, two or more needed"
    }
    set low [tcl::mathfunc::min {*}$zero_codes]
    set high [tcl::mathfunc::max {*}$zero_codes]
    return [list [expr {$high - $low}] $misses]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lassign [linearity::bench_arguments extremes.txt $argv] record supply} message]} {
        puts stderr "extremes_post: $message"
        exit 2
    }

    # Read the conversions and judge them
    if {[catch {
        set pairs [linearity::read_conversions $record $supply $extremes::count]
        lassign [extremes::judge $pairs] spread misses
    } message]} {
        puts stderr "extremes_post: $message"
        exit 1
    }

    # Report each code, then the figures
    set number 0
    foreach pair $pairs {
        lassign $pair input code
        puts [format "conversion %d: input %+.4f V, code %4d" $number $input $code]
        incr number
    }
    puts "extremes_code_spread_lsb = $spread"
    puts "extremes_overrange_misses = $misses"
}
