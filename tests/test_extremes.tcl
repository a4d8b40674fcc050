# Extremes report tests

source [file join $::project tools extremes_post.tcl]

set script [file join $::project tools extremes_post.tcl]
set cases [file join $::project tests cases]

# Records written by extremes_gen.tcl
set known [file join $cases extremes_known.txt]
set reversed [file join $cases extremes_reversed.txt]
set garbled [file join $cases extremes_garbled.txt]

test extremes-1 {a known record gives the codes, the zero-code spread and no miss} -body {
    exec tclsh $script $known 1.8
} -result {conversion 0: input +1.3200 V, code 1023
conversion 1: input +0.0000 V, code  514
conversion 2: input -1.3200 V, code    0
conversion 3: input +0.0000 V, code  511
conversion 4: input +1.3200 V, code 1023
extremes_code_spread_lsb = 3
extremes_overrange_misses = 0}

test extremes-2 {the negative extreme first, with the lower zero code first and one miss} -body {
    set lines [split [exec tclsh $script $reversed 1.8] \n]
    lrange $lines end-1 end
} -result {{extremes_code_spread_lsb = 2} {extremes_overrange_misses = 1}}

test extremes-3 {the spread is a magnitude, higher zero code first} -body {
    extremes::judge {{1.32 1023} {0 515} {-1.32 0} {0 512}}
} -result {3 0}

test extremes-4 {the spread is a magnitude, lower zero code first} -body {
    extremes::judge {{1.32 1023} {0 512} {-1.32 0} {0 515}}
} -result {3 0}

test extremes-5 {each extreme has its own expected code} -body {
    extremes::judge {{1.32 0} {0 512} {-1.32 1023} {0 512}}
} -result {0 2}

test extremes-6 {an input neither zero nor beyond full scale fails} -body {
    extremes::judge {{1.32 1023} {0.1 555} {-1.32 0} {0 512}}
} -returnCodes error -match glob -result {*neither zero nor beyond full scale*}

test extremes-7 {fewer than two zero inputs fail} -body {
    extremes::judge {{1.32 1023} {0 512} {-1.32 0}}
} -returnCodes error -result {1 zero-input conversions, two or more needed}

test extremes-8 {a garbled number fails} -body {
    exec tclsh $script $garbled 1.8
} -returnCodes error -match glob -result {*is not a number}

test extremes-9 {a missing record fails} -body {
    exec tclsh $script [file join [::tcltest::temporaryDirectory] absent.txt] 1.8
} -returnCodes error -match glob -result {*no record at*}

test extremes-10 {a record with too few conversions fails} -body {
    exec tclsh $script [file join $cases conversion_record.txt] 1.8
} -returnCodes error -match glob -result {*5 conversions expected, 2 found*}
