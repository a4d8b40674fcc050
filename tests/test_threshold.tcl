# MSB threshold report tests: the line fitted in the same run sets the expected codes

source [file join $::project tools linearity.tcl]

set report [file join $::project tools threshold_post.tcl]

# Records in tests/cases/ (written by gen_threshold_cases.tcl): eight fit conversions on
# code = 513 + 1.25 * input, then five 0.5 LSB either side of its thresholds
set fitted [file join $::project tests cases threshold_fit_record.txt]
set missed [file join $::project tests cases threshold_fit_misses.txt]
set misplaced [file join $::project tests cases threshold_fit_misplaced.txt]
set garbled [file join $::project tests cases conversion_garbled.txt]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

test threshold-1 {the line's code is its value rounded, on both sides of mid-scale} -body {
    list [linearity::line_code 512.3 1.01 100] [linearity::line_code 512.3 1.01 -100] \
        [linearity::line_code 513 1.25 203.1] [linearity::line_code 513 1.25 204.1]
} -result {613 411 767 768}

test threshold-2 {a line value outside the 10-bit range fails} -body {
    linearity::line_code 512 1.0 600
} -returnCodes error -match glob -result {*outside the 10-bit range}

test threshold-3 {the nearest threshold and the signed distance in input LSB} -body {
    set result {}
    foreach input {203.1 204.1 -206.5 -205.5} {
        lassign [linearity::nearest_threshold 513 1.25 $input {255.5 767.5}] threshold distance
        lappend result $threshold [format %.3f $distance]
    }
    set result
} -result {767.5 -0.500 767.5 0.500 255.5 -0.500 255.5 0.500}

test threshold-4 {the nearest threshold does not depend on the order given} -body {
    lassign [linearity::nearest_threshold 513 1.25 -205.5 {767.5 255.5}] first
    lassign [linearity::nearest_threshold 513 1.25 203.1 {255.5 767.5}] second
    list $first $second
} -result {255.5 767.5}

test threshold-5 {the report fits the first eight conversions and finds no miss} -body {
    set output [exec tclsh $report --record $fitted --dvdd 1.8 --fit 8 --check 5]
    list [figure $output fit_gain] [figure $output fit_offset_lsb] \
        [figure $output msb_code_misses] [figure $output msb_worst_miss_lsb]
} -result {1.25000 1.000 0 0}

test threshold-6 {the expected codes come from the fitted line} -body {
    set output [exec tclsh $report --record $fitted --dvdd 1.8 --fit 8 --check 5]
    regexp -all -inline -line {expected +(\d+)$} $output
} -result {{expected  255} 255 {expected  767} 767 {expected  256} 256 {expected  768} 768 {expected  255} 255}

test threshold-7 {the report counts two misses and takes the larger} -body {
    set output [exec tclsh $report --record $missed --dvdd 1.8 --fit 8 --check 5]
    list [figure $output msb_code_misses] [figure $output msb_worst_miss_lsb]
} -result {2 3}

test threshold-8 {an input that is not 0.5 LSB from a threshold fails the run} -body {
    exec tclsh $report --record $misplaced --dvdd 1.8 --fit 8 --check 5
} -returnCodes error -match glob -result {*conversion 9: input * lies -2.000 LSB from the threshold at code 767.5*}

test threshold-9 {a record with other than fit plus checked conversions fails} -body {
    exec tclsh $report --record $fitted --dvdd 1.8 --fit 8 --check 4
} -returnCodes error -match glob -result {*12 conversions expected, 13 found*}

test threshold-10 {a missing record fails} -body {
    exec tclsh $report --record [file join [::tcltest::temporaryDirectory] absent.txt] --dvdd 1.8 --fit 8 --check 5
} -returnCodes error -match glob -result {*no record at*}

test threshold-11 {a garbled record fails} -body {
    exec tclsh $report --record $garbled --dvdd 1.8 --fit 8 --check 5
} -returnCodes error -match glob -result {*is not a number}

test threshold-12 {expected codes and a fit cannot both be given} -body {
    exec tclsh $report --record $fitted --dvdd 1.8 --fit 8 --check 5 255
} -returnCodes error -match glob -result {*not both*}

test threshold-13 {a fit needs a count of its conversions} -body {
    exec tclsh $report --record $fitted --dvdd 1.8 --fit eight --check 5
} -returnCodes error -match glob -result {*need a count*}

# End-of-scale records (same generator): six fit conversions on the same line, then six inputs
# placed on codes 2, 1021, 3, 1020, 4 and 1019 of it
set end_fitted [file join $::project tests cases end_fit_record.txt]
set end_far_first [file join $::project tests cases end_far_first.txt]
set end_far_last [file join $::project tests cases end_far_last.txt]
set end_misplaced [file join $::project tests cases end_misplaced.txt]

test threshold-14 {each end code's signed distance from the line, and the largest} -body {
    set output [exec tclsh $report --record $end_fitted --dvdd 1.8 --fit 6 --ends 6]
    list [regexp -all -inline -line {line ([-+]\d\.\d+) LSB$} $output] \
        [figure $output fit_gain] [figure $output end_line_distance_lsb]
} -result {{{line -0.040 LSB} -0.040 {line +0.000 LSB} +0.000 {line +0.040 LSB} +0.040 {line +0.000 LSB} +0.000 {line -0.000 LSB} -0.000 {line -0.080 LSB} -0.080} 1.25000 0.080}

test threshold-15 {the farther code sets the figure whether it comes first or last} -body {
    list [figure [exec tclsh $report --record $end_far_first --dvdd 1.8 --fit 6 --ends 6] end_line_distance_lsb] \
        [figure [exec tclsh $report --record $end_far_last --dvdd 1.8 --fit 6 --ends 6] end_line_distance_lsb]
} -result {1.960 2.080}

test threshold-16 {an input that is not on an end code of the line fails the run} -body {
    exec tclsh $report --record $end_misplaced --dvdd 1.8 --fit 6 --ends 6
} -returnCodes error -match glob -result {*conversion 8: input * lies at 6.000 on the line, not on an end code*}

test threshold-17 {a record with other than fit plus end conversions fails} -body {
    exec tclsh $report --record $end_fitted --dvdd 1.8 --fit 6 --ends 5
} -returnCodes error -match glob -result {*11 conversions expected, 12 found*}

test threshold-18 {a missing end record fails} -body {
    exec tclsh $report --record [file join [::tcltest::temporaryDirectory] absent.txt] --dvdd 1.8 --fit 6 --ends 6
} -returnCodes error -match glob -result {*no record at*}

test threshold-19 {a garbled end record fails} -body {
    exec tclsh $report --record $garbled --dvdd 1.8 --fit 6 --ends 6
} -returnCodes error -match glob -result {*is not a number}

test threshold-20 {checked and end conversions cannot both be given} -body {
    exec tclsh $report --record $end_fitted --dvdd 1.8 --fit 6 --check 6 --ends 6
} -returnCodes error -match glob -result {*not both*}
