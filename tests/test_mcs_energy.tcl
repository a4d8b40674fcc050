# MCS switching energy tests

source [file join $::project tools mcs_energy.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case {name} {
    file join $::project tests cases $name
}

set three [mcs::read_array [case mcs_3bit.txt]]
set ten [mcs::read_array [case mcs_10bit.txt]]

# The 3-bit case by hand, in C_u and Vref = 1 (vcm 1/2). Each side has groups 2 and 1 and one
# unit at vcm, so C_total = 4. A move of group C_k by dV shifts its top plate by C_k dV / 4,
# and vref delivers C_k (dV_k - dV_top) to every plate that is on vref after the move.
#
# First comparison (sign): nothing has moved, so 0.
# Code 1x: p group 2 to ground, n group 2 to vref. n top +2 (1/2) / 4 = +1/4, and vref gives
#   2 (1/2 - 1/4) = 1/2.
# Code 11: p group 1 to ground, n group 1 to vref. n top +1/8, so group 1 takes 1 (1/2 - 1/8)
#   = 3/8 and group 2, already on vref, gives back 2 (1/8) = 1/4. Step 1/8, total 5/8.
# Code 10: p group 1 to vref. p top +1/8 and group 1 takes 3/8. n group 1 to ground, n top -1/8,
#   and n group 2 on vref takes 2 (1/8) = 1/4. Step 5/8, total 9/8.
# Codes 0x mirror the sides: 01 costs 9/8 and 00 5/8. The mean is (5 + 9 + 9 + 5)/32 = 7/8.
#
# With 4 units of top-plate parasitic (C_total = 8) the same steps give: 1x, 2 (1/2 - 1/8) = 3/4;
# 11, 1 (1/2 - 1/16) - 2 (1/16) = 5/16, total 17/16; 10, 7/16 + 2 (1/16) = 9/16, total 21/16.

test mcs-1 {3-bit codes 11, 10, 01 and 00 cost 5/8, 9/8, 9/8 and 5/8} -body {
    set result {}
    foreach code {7 6 5 4 3 2 1 0} {
        lappend result [mcs::energy $three $code]
    }
    set result
} -result {0.625 0.625 1.125 1.125 1.125 1.125 0.625 0.625}

test mcs-2 {3-bit charge taken before each comparison of code 10} -body {
    mcs::step_charges $three 4
} -result {0.0 0.5 0.625}

test mcs-3 {3-bit mean energy is 7/8} -body {
    mcs::mean_energy $three
} -result 0.875

test mcs-4 {the first comparison costs nothing, for every 10-bit code} -body {
    set costly {}
    for {set code 0} {$code < 1024} {incr code} {
        if {[lindex [mcs::step_charges $ten $code] 0] != 0} {
            lappend costly $code
        }
    }
    set costly
} -result {}

test mcs-5 {the first move of a 10-bit array takes 256 (1/2 - 1/4) = 64 C_u Vref, either sign} -body {
    list [lindex [mcs::step_charges $ten 1023] 1] [lindex [mcs::step_charges $ten 0] 1]
} -result {64.0 64.0}

test mcs-6 {energy scales with C: units of 20 fF give 20e-15 times the unit-count energy} -body {
    set farads [mcs::parse_array "vref 1\nunit 20fF\ngroup b1 2\ngroup b0 1\ndummy bd 1"]
    set result {}
    foreach code {6 4} {
        lappend result [near [expr {[mcs::energy $farads $code] / 20e-15}] [mcs::energy $three $code] 1e-12]
    }
    set result
} -result {1 1}

test mcs-7 {energy scales with Vref squared and charge with Vref} -body {
    set doubled [mcs::parse_array "vref 2\ngroup b1 2\ngroup b0 1\ndummy bd 1"]
    list [mcs::energy $doubled 4] [mcs::charge $doubled 4] [mcs::energy $doubled 6]
} -result {4.5 2.25 2.5}

test mcs-8 {complementary codes cost the same, also on an unequal array} -body {
    set uneven [mcs::parse_array "vref 1.2\ngroup a 9\ngroup b 5\ngroup c 2.5\ngroup d 1\ndummy e 1.5\nparasitic 0.7"]
    set unequal {}
    foreach array [list $ten $uneven] {
        set top [expr {(1 << [mcs::bits $array]) - 1}]
        for {set code 0} {$code <= $top} {incr code} {
            set here [mcs::energy $array $code]
            set there [mcs::energy $array [expr {$top - $code}]]
            if {abs($here - $there) > 1e-12 * $here} {
                lappend unequal $code
            }
        }
    }
    set unequal
} -result {}

# Code 1023 moves every n group to vref in turn. Group w then takes w (1/2 - w/1024) and the
# larger groups on vref, 512 - 2w units, give back (512 - 2w) w/1024, so the step costs w^2/1024
# and the code (4^8 + 4^7 + ... + 1)/1024 = 87381/1024.
test mcs-9 {10-bit code 1023 costs 87381/1024, less than mid-scale} -body {
    set top [mcs::energy $ten 1023]
    list [near $top [expr {87381 / 1024.0}] 1e-9] [expr {[mcs::energy $ten 512] > $top + 100}]
} -result {1 1}

test mcs-10 {10-bit mean energy is 170.2 C_u Vref^2, the closed form's sum} -body {
    set sum 0.0
    for {set i 1} {$i <= 9} {incr i} {
        set sum [expr {$sum + 2.0 ** (8 - 2 * $i) * (2 ** $i - 1)}]
    }
    set mean [mcs::mean_energy $ten]
    list [format %.1f $mean] [near $mean $sum 1e-9]
} -result {170.2 1}

test mcs-11 {a top-plate parasitic of 4 units gives 17/16 and 21/16 for codes 11 and 10} -body {
    set loaded [mcs::parse_array "vref 1\ngroup b1 2\ngroup b0 1\ndummy bd 1\nparasitic 4"]
    list [mcs::energy $loaded 6] [mcs::energy $loaded 4]
} -result {1.0625 1.3125}

test mcs-12 {farads with a unit and a parasitic read from a file} -body {
    set array [mcs::read_array [case mcs_3bit_farads.txt]]
    lassign [dict get $array caps] large small
    list [dict get $array scale] [near $large 40e-15 1e-27] [near $small 20e-15 1e-27] \
        [near [dict get $array parasitic] 10e-15 1e-27]
} -result {F 1 1 1}

test mcs-13 {measured capacitances build the same array as unit counts} -body {
    set measured [mcs::array 1 {2.0 1.0} 1.0]
    list [mcs::energy $measured 4] [mcs::mean_energy $measured]
} -result {1.125 0.875}

test mcs-14 {a code outside the array's range fails} -body {
    mcs::energy $three 8
} -returnCodes error -result {'8' is not a code of this 3-bit array (0 to 7)}

test mcs-15 {a code that is not an integer fails} -body {
    mcs::energy $three 2.5
} -returnCodes error -match glob -result {'2.5' is not a code*}

# Malformed descriptions, each in tests/cases/
foreach {number file message} {
    16 mcs_bad_value.txt    {*line 2: '2x' is neither a unit count nor a capacitance*}
    17 mcs_bad_keyword.txt  {*line 3: unknown keyword 'grup'}
    18 mcs_bad_fields.txt   {*line 3: expected 'group NAME VALUE'*}
    19 mcs_bad_no_vref.txt  {*: no vref line}
    20 mcs_bad_mixed.txt    {*unit counts and farads are mixed*}
    21 mcs_bad_negative.txt {*group b0 must have a positive capacitance}
    22 mcs_bad_twice.txt    {*group b1 is given twice}
} {
    test mcs-$number "a malformed description fails: $file" -body {
        mcs::read_array [case $file]
    } -returnCodes error -match glob -result $message
}

test mcs-23 {a missing description fails} -body {
    mcs::read_array [file join [::tcltest::temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no array description at *}

test mcs-24 {an array with no switched group fails} -body {
    mcs::parse_array "vref 1\ndummy bd 1"
} -returnCodes error -match glob -result {*no switched group}

# Windows: a 3-bit array moves 1 and 2 clock periods after each sample
test mcs-25 {only conversions whose moves lie in the window count} -body {
    mcs::window_charge $three {{0 6} {10 4} {20 7} {30 4}} 5 25 1
} -result {2 1.75}

test mcs-26 {the window picks by time, not by order of the list} -body {
    mcs::window_charge $three {{30 4} {20 7} {10 4} {0 6}} 5 25 1
} -result {2 1.75}

test mcs-27 {a conversion that switches across an edge of the window fails} -body {
    mcs::window_charge $three {{10 4} {20 7}} 5 21.5 1
} -returnCodes error -match glob -result {conversion sampled at 20 s switches across*}

test mcs-28 {the conversion bench's window holds conversions 1 to 9 of 11} -body {
    set period [expr {1e-6 / 13}]
    set conversions {}
    for {set k 0} {$k < 11} {incr k} {
        # Sample 2 ns after the edge that starts cycle 2; conversions 0 and 10 get code 0
        set code [expr {$k == 0 || $k == 10 ? 0 : 512}]
        lappend conversions [list [expr {549.46e-9 + 2e-9 + $k * 1e-6}] $code]
    }
    lassign [mcs::window_charge $ten $conversions 1549.5e-9 10549.5e-9 $period] count total
    list $count [near $total [expr {9 * [mcs::charge $ten 512]}] 1e-9]
} -result {9 1}

test mcs-29 {a garbled conversion fails} -body {
    mcs::window_charge $three {{10 4} {20}} 5 25 1
} -returnCodes error -match glob -result {a conversion is *}
