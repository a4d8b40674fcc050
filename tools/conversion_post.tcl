#!/usr/bin/env tclsh
# Conversion bench report
# Usage: conversion_post.tcl ?RECORD? ?DVDD?; defaults from SIGNOFF_DIR and SIGNOFF_DVDD

source [file join [file dirname [info script]] linearity.tcl]

set expected 11

if {[catch {lassign [linearity::bench_arguments conversion.txt $argv] record supply} message]} {
    puts stderr "conversion_post: $message"
    exit 2
}

# Read the conversions
if {[catch {
    set pairs [linearity::read_conversions $record $supply $expected]
} message]} {
    puts stderr "conversion_post: $message"
    exit 1
}

# Report each code against the fitted line
lassign [linearity::inputs_and_codes $pairs] inputs codes
lassign [linearity::fit $inputs $codes] offset gain
set number 0
foreach input $inputs code $codes residual [linearity::residuals $inputs $codes] {
    puts [format "conversion %2d: input %8.2f LSB, code %4d, residual %+.2f LSB" $number $input $code $residual]
    incr number
}
puts [format "fit_offset_lsb = %.3f" [expr {$offset - 512}]]
puts [format "fit_gain = %.5f" $gain]
puts [format "code_err_lsb = %.3f" [linearity::code_error $inputs $codes]]
