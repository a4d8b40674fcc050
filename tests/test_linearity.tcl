# Straight-line fit and conversion record tests

source [file join $::project tools linearity.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Records in tests/cases/ (written by gen_cases.tcl): +0.2 V gives 515, -0.2 V gives 300
set record [file join $::project tests cases conversion_record.txt]
set garbled [file join $::project tests cases conversion_garbled.txt]

test linearity-1 {fit recovers offset and gain of a known line} -body {
    lassign [linearity::fit {0 1 2 3 4} {3 5 7 9 11}] offset gain
    list [near $offset 3 1e-12] [near $gain 2 1e-12]
} -result {1 1}

test linearity-2 {a bow of 0.2 x^2 over -5..5 leaves 3 LSB at the ends} -body {
    set inputs {}
    set codes {}
    for {set x -5} {$x <= 5} {incr x} {
        lappend inputs $x
        lappend codes [expr {512 + $x + 0.2 * $x * $x}]
    }
    near [linearity::code_error $inputs $codes] 3.0 1e-9
} -result 1

test linearity-3 {the worst residual is taken by magnitude, low then high} -body {
    near [linearity::code_error {-2 -1 0 1 2} {-4 -1 -2 3 4}] 2.0 1e-9
} -result 1

test linearity-4 {the worst residual is taken by magnitude, high then low} -body {
    near [linearity::code_error {-2 -1 0 1 2} {-4 -3 2 1 4}] 2.0 1e-9
} -result 1

test linearity-5 {a record decodes into inputs and codes, MSB first} -body {
    set pairs [linearity::conversions [linearity::read_table $record] 1.8 38.46e-9]
    set result {}
    foreach pair $pairs {
        lassign $pair input code
        lappend result [format %.3f $input] $code
    }
    set result
} -result {0.200 515 -0.200 300}

test linearity-6 {a garbled number fails} -body {
    linearity::read_table $garbled
} -returnCodes error -match glob -result {*is not a number}

test linearity-7 {a missing record fails} -body {
    linearity::read_table [file join [::tcltest::temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no record at *}

test linearity-8 {the report refuses a record with too few conversions} -body {
    exec tclsh [file join $::project tools conversion_post.tcl] $record 1.8
} -returnCodes error -match glob -result {*11 conversions expected, 2 found*}

test linearity-9 {the report fails on a missing record} -body {
    exec tclsh [file join $::project tools conversion_post.tcl] [file join [::tcltest::temporaryDirectory] absent.txt] 1.8
} -returnCodes error -match glob -result {*no record at*}


test linearity-10 {codes are compared with their expected codes, count and worst} -body {
    linearity::code_misses {255 767 259 768} {255 767 256 767}
} -result {2 3}

test linearity-11 {the worst miss is taken by magnitude, low then high} -body {
    linearity::code_misses {764 768} {767 767}
} -result {2 3}

test linearity-12 {the worst miss is taken by magnitude, high then low} -body {
    linearity::code_misses {768 764} {767 767}
} -result {2 3}

test linearity-13 {a code that is not a 10-bit integer fails} -body {
    linearity::code_misses {767 76.5} {767 767}
} -returnCodes error -result {'76.5' is not a 10-bit code}

test linearity-14 {as many expected codes as codes are needed} -body {
    linearity::code_misses {767 768} {767}
} -returnCodes error -result {2 codes against 1 expected}

test linearity-15 {the threshold report counts the misses of a record} -body {
    set output [exec tclsh [file join $::project tools threshold_post.tcl] --record $record --dvdd 1.8 515 301]
    regexp -line {^msb_code_misses = (\d+)$} $output -> misses
    regexp -line {^msb_worst_miss_lsb = (\d+)$} $output -> worst
    list $misses $worst
} -result {1 1}

test linearity-16 {the threshold report fails on a missing record} -body {
    exec tclsh [file join $::project tools threshold_post.tcl] --record [file join [::tcltest::temporaryDirectory] absent.txt] --dvdd 1.8 515 300
} -returnCodes error -match glob -result {*no record at*}

test linearity-17 {the threshold report fails on a garbled record} -body {
    exec tclsh [file join $::project tools threshold_post.tcl] --record $garbled --dvdd 1.8 515 300
} -returnCodes error -match glob -result {*is not a number}

test linearity-18 {a record is read into as many conversions as asked for} -body {
    set result {}
    foreach pair [linearity::read_conversions $record 1.8 2] {
        lassign $pair input code
        lappend result [format %.3f $input] $code
    }
    set result
} -result {0.200 515 -0.200 300}

test linearity-19 {a record with other than the asked-for count fails} -body {
    linearity::read_conversions $record 1.8 3
} -returnCodes error -match glob -result {3 conversions expected, 2 found in *}


test linearity-args-1 {a report takes its record and dvdd from its arguments first} -body {
    linearity::bench_arguments conversion.txt {run/conversion.txt 1.7}
} -result {run/conversion.txt 1.7}

test linearity-args-2 {a report without dvdd outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set result [catch {linearity::bench_arguments conversion.txt {run/conversion.txt}} message]
    array set ::env $saved
    list $result $message
} -result {1 {give dvdd, or run under signoff}}

test linearity-inputs-1 {pairs split into inputs in LSB and codes, in their order} -body {
    lassign [linearity::inputs_and_codes [list [list [expr {2.4 / 1024 * 10}] 522] [list [expr {-2.4 / 1024 * 3}] 509]]] inputs codes
    list [format %.6f [lindex $inputs 0]] [format %.6f [lindex $inputs 1]] $codes
} -result {10.000000 -3.000000 {522 509}}

test linearity-ideal-1 {an ideal quantiser puts zero at 512 and half scale a quarter of the range away, by sign} -body {
    lmap volts {0.0 0.6 -0.6 -0.001} {linearity::ideal_code $volts}
} -result {512 768 256 511}

test linearity-ideal-2 {an ideal quantiser clips past both ends of the range} -body {
    lmap volts {1.3 1.2 -1.2 -1.3} {linearity::ideal_code $volts}
} -result {1023 1023 0 0}

test linearity-ideal-3 {a garbled input fails} -body {
    linearity::ideal_code 0.6V
} -returnCodes error -result {input '0.6V' is not a number}

# Record of a 31/64 MHz sine of 1.1 V differential amplitude, in short windows about 64
# sampling edges 1 us apart, and the codes of a quantiser of gain 1.02 that samples it late
proc delayed_sine_case {late} {
    set lsb [expr {2.4 / 1024}]
    set omega [expr {2 * acos(-1) * 31.0 / 64 * 1e6}]
    set rows {}
    set samples {}
    set codes {}
    for {set k 0} {$k < 64} {incr k} {
        set edge [expr {100e-9 + $k * 1e-6}]
        lappend samples $edge
        for {set step -4} {$step <= 20} {incr step} {
            set time [expr {$edge + $step * 0.5e-9}]
            set half [expr {0.55 * sin($omega * $time)}]
            lappend rows [list $time [expr {0.6 + $half}] [expr {0.6 - $half}]]
        }
        set input [expr {1.1 * sin($omega * ($edge + $late))}]
        lappend codes [expr {int(floor(1.02 * $input / $lsb)) + 512}]
    }
    return [list [list {time vsp vsn} $rows] $samples $codes]
}

test linearity-delay-1 {the delay fit finds a 3 ns late sampling instant, whichever order the delays come in} -body {
    lassign [delayed_sine_case 3e-9] table samples codes
    set delays [lmap step {0 1 2 3 4 5 6 7 8 9 10 11 12} {expr {$step * 0.5e-9}}]
    lassign [linearity::sample_delay $table $samples $codes $delays] forward rms
    lassign [linearity::sample_delay $table $samples $codes [lreverse $delays]] backward
    list [format %.1f [expr {$forward * 1e9}]] [format %.1f [expr {$backward * 1e9}]] [expr {$rms < 0.35}]
} -result {3.0 3.0 1}

test linearity-delay-2 {codes sampled on the edge give no delay} -body {
    lassign [delayed_sine_case 0] table samples codes
    format %.1f [expr {[lindex [linearity::sample_delay $table $samples $codes {0 1e-9 2e-9 4e-9}] 0] * 1e9}]
} -result 0.0

test linearity-delay-3 {a delay fit with fewer codes than samples fails} -body {
    lassign [delayed_sine_case 0] table samples codes
    linearity::sample_delay $table $samples [lrange $codes 1 end] {0 1e-9}
} -returnCodes error -result {a delay fit needs three or more samples and as many codes, got 64 and 63}

test linearity-delay-4 {a delay past the record's end fails} -body {
    lassign [delayed_sine_case 0] table samples codes
    linearity::sample_delay $table $samples $codes {0 20e-9}
} -returnCodes error -match glob -result {time * is after the record's end}
