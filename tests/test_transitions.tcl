# DNL and INL tests: ramp records in tests/cases/ (written by gen_transitions_cases.tcl)

source [file join $::project tools transitions.tcl]

proc ramp_case {name} {
    transitions::analyse [transitions::read_record [file join $::project tests cases transitions_$name.txt]]
}

proc rounded {value} {
    format %.6f $value
}

test transitions-1 {an ideal ramp gives zero DNL and INL at every code} -body {
    set result [ramp_case ideal]
    set worst 0.0
    foreach value [concat [dict get $result dnl] [dict get $result inl]] {
        set worst [expr {max($worst, abs($value))}]
    }
    list [llength [dict get $result dnl]] [llength [dict get $result inl]] [rounded $worst] \
        [dict get $result missing]
} -result {1022 1023 0.000000 0}

test transitions-2 {a code twice as wide gives DNL +1 and a missing code -1, exactly} -body {
    set result [ramp_case wide_missing]
    set dnl [dict get $result dnl]
    list [rounded [lindex $dnl 299]] [rounded [lindex $dnl 699]] [rounded [lindex $dnl 300]] \
        [dict get $result missing]
} -result {1.000000 -1.000000 0.000000 1}

test transitions-3 {after a wide code the transitions come late, so INL is positive} -body {
    set inl [dict get [ramp_case wide_missing] inl]
    # inl holds codes 1 to 1023
    list [rounded [lindex $inl 299]] [rounded [lindex $inl 300]] [rounded [lindex $inl 699]] \
        [rounded [lindex $inl 700]]
} -result {0.000000 1.000000 1.000000 0.000000}

test transitions-4 {the larger DNL and INL, by magnitude, are kept when they come last} -body {
    set result [ramp_case late_peak]
    list [rounded [dict get $result dnl_lsb]] [dict get $result dnl_peak_code] \
        [rounded [dict get $result inl_lsb]] [dict get $result inl_peak_code]
} -result {0.750000 600 0.750000 601}

test transitions-5 {the larger DNL and INL, by magnitude, are kept when they come first} -body {
    set result [ramp_case early_peak]
    list [rounded [dict get $result dnl_lsb]] [dict get $result dnl_peak_code] \
        [rounded [dict get $result inl_lsb]] [dict get $result inl_peak_code]
} -result {0.750000 200 0.750000 201}

test transitions-6 {the signs of the smaller steps are kept in the lists} -body {
    set result [ramp_case late_peak]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    list [rounded [lindex $dnl 199]] [rounded [lindex $dnl 299]] [rounded [lindex $dnl 709]] \
        [rounded [lindex $inl 250]] [rounded [lindex $inl 705]]
} -result {0.250000 -0.250000 0.250000 0.250000 -0.250000}

test transitions-7 {a garbled code fails} -body {
    ramp_case garbled
} -returnCodes error -match glob -result {*line 101 *has no 10-bit code*}

test transitions-8 {a missing record fails} -body {
    ramp_case absent
} -returnCodes error -match glob -result {*no readable record*}

test transitions-9 {a ramp that misses code 0 fails} -body {
    ramp_case short
} -returnCodes error -match glob -result {*must reach codes 0 and 1023*}

test transitions-10 {a ramp with an uneven step fails} -body {
    ramp_case uneven
} -returnCodes error -match glob -result {*sample 2000 *not on the even ramp*}

test transitions-11 {the table has a row for each of codes 1 to 1022} -body {
    set path [file join [::tcltest::temporaryDirectory] transitions_table.txt]
    transitions::write_table $path [ramp_case wide_missing]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $path
    list [llength $lines] [lindex $lines 300] [lindex $lines end]
} -result {1023 {300 1.00000 0.00000} {1022 0.00000 0.00000}}
