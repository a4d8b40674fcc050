#!/usr/bin/env tclsh
# DNL and INL from a ramp record

namespace eval transitions {
    variable codes 1024
}

# Read "input code" lines of a ramp record, in the order written
proc transitions::read_record {path} {
    variable codes
    if {![file readable $path]} {
        error "transitions: no readable record at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set pairs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "transitions: line $number of $path is not an input and a code: $line"
        }
        lassign $line input code
        if {![string is double -strict $input] || [string match -nocase *nan* $input]
                || [string match -nocase *inf* $input]} {
            error "transitions: line $number of $path has no input: $line"
        }
        if {![string is integer -strict $code] || $code < 0 || $code >= $codes} {
            error "transitions: line $number of $path has no 10-bit code: $line"
        }
        lappend pairs [expr {double($input)}] $code
    }
    return $pairs
}

# Code widths, DNL and INL of an even, rising ramp that reaches both end codes
# The width of a code is its count of ramp samples. DNL(k) is the width of code k against the
# mean width of codes 1 to 1022, less 1, so a missing code gives -1. INL(k) is the sum of DNL
# below code k: transition k's distance from the line through the first and last transitions,
# positive when it comes at a higher input than that line.
proc transitions::analyse {pairs} {
    variable codes
    set count [expr {[llength $pairs] / 2}]
    if {$count < 3} {
        error "transitions: a ramp needs three or more samples, not $count"
    }

    # Check that the inputs rise in equal steps
    set first [lindex $pairs 0]
    set step [expr {([lindex $pairs end-1] - $first) / ($count - 1)}]
    if {$step <= 0.0} {
        error "transitions: the ramp's inputs do not rise"
    }
    set index 0
    foreach {input code} $pairs {
        set expected [expr {$first + $index * $step}]
        if {abs($input - $expected) > 1e-3 * $step} {
            error "transitions: sample $index is at $input, not on the even ramp ($expected)"
        }
        incr index
    }

    # Count each code
    set widths [lrepeat $codes 0]
    foreach {input code} $pairs {
        lset widths $code [expr {[lindex $widths $code] + 1}]
    }
    if {[lindex $widths 0] == 0 || [lindex $widths end] == 0} {
        error "transitions: the ramp must reach codes 0 and [expr {$codes - 1}] to cross every transition"
    }

    # DNL of codes 1 to 1022 against their mean width
    set inner [lrange $widths 1 end-1]
    set sum 0
    foreach width $inner {
        incr sum $width
    }
    set mean [expr {double($sum) / [llength $inner]}]
    set dnl {}
    set inl {0.0}
    set missing 0
    foreach width $inner {
        set value [expr {$width / $mean - 1.0}]
        lappend dnl $value
        lappend inl [expr {[lindex $inl end] + $value}]
        if {$width == 0} {
            incr missing
        }
    }

    # Peaks by magnitude; the first of equal peaks is kept
    lassign [peak $dnl 1] dnl_peak dnl_code
    lassign [peak $inl 1] inl_peak inl_code
    return [dict create dnl $dnl inl $inl mean_width $mean step $step missing $missing \
                dnl_lsb $dnl_peak dnl_peak_code $dnl_code inl_lsb $inl_peak inl_peak_code $inl_code]
}

# Largest magnitude of a list and the code of its first element; returns the magnitude and code
proc transitions::peak {values first_code} {
    set best 0.0
    set best_code $first_code
    set code $first_code
    foreach value $values {
        if {abs($value) > $best} {
            set best [expr {abs($value)}]
            set best_code $code
        }
        incr code
    }
    return [list $best $best_code]
}

# Write the DNL and INL of codes 1 to 1022, columns code dnl inl
proc transitions::write_table {path result} {
    set channel [open $path w]
    puts $channel "code dnl inl"
    set code 1
    foreach dnl [dict get $result dnl] inl [lrange [dict get $result inl] 0 end-1] {
        puts $channel [format "%d %.5f %.5f" $code $dnl $inl]
        incr code
    }
    close $channel
}

# Print the figures of a record when run as a command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/transitions.tcl RECORD"
        exit 2
    }
    if {[catch {transitions::analyse [transitions::read_record [lindex $argv 0]]} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "dnl_lsb = %.4f" [dict get $result dnl_lsb]]
    puts "dnl_peak_code = [dict get $result dnl_peak_code]"
    puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
    puts "inl_peak_code = [dict get $result inl_peak_code]"
    puts "missing_codes = [dict get $result missing]"
}
