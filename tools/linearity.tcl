# Straight-line fit and code error

namespace eval linearity {
    # One LSB of the differential full scale, 2 x 1.2 V over 1024 codes
    variable lsb [expr {2.4 / 1024}]
    # Half a period of the 13 MHz clock: a code is read this long after dvalid rises
    variable half_clock [expr {0.5 / 13e6}]
}

# Fit y = offset + gain * x by least squares
proc linearity::fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "fit needs two or more points and as many y as x, got [llength $xs] and [llength $ys]"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $n}]
    set mean_y [expr {$sum_y / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "fit needs at least two different x values"
    }
    set gain [expr {$sxy / $sxx}]
    return [list [expr {$mean_y - $gain * $mean_x}] $gain]
}

# Return each code's distance from the fitted line, in LSB
proc linearity::residuals {inputs codes} {
    lassign [fit $inputs $codes] offset gain
    set result {}
    foreach x $inputs code $codes {
        lappend result [expr {$code - ($offset + $gain * $x)}]
    }
    return $result
}

# Return the largest residual magnitude, in LSB
proc linearity::code_error {inputs codes} {
    set worst 0.0
    foreach residual [residuals $inputs $codes] {
        set worst [expr {max($worst, abs($residual))}]
    }
    return $worst
}

# Read a table written by ngspice's wrdata with wr_vecnames and wr_singlescale
proc linearity::read_table {path} {
    if {![file readable $path]} {
        error "no record at $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    # Leading '#' lines are comments (test records say there that they were generated)
    set skipped 0
    while {[llength $lines] > 0 && [string index [lindex $lines 0] 0] eq "#"} {
        set lines [lrange $lines 1 end]
        incr skipped
    }
    set names [regsub -all {v\(([^)]*)\)} [lindex $lines 0] {\1}]
    if {[llength $names] < 2} {
        error "$path: no column names in its first line"
    }
    set rows {}
    set number [expr {$skipped + 1}]
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path line $number: [llength $line] fields where the header has [llength $names]"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return [list $names $rows]
}

# Times at which a column crosses a threshold in the given direction (rise or fall)
proc linearity::crossings {table column threshold direction} {
    lassign $table names rows
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        error "no column $column among: $names"
    }
    set times {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $index]
        if {$previous ne ""} {
            lassign $previous last_time last_value
            set up [expr {$last_value < $threshold && $value >= $threshold}]
            set down [expr {$last_value > $threshold && $value <= $threshold}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set share [expr {($threshold - $last_value) / double($value - $last_value)}]
                lappend times [expr {$last_time + $share * ($time - $last_time)}]
            }
        }
        set previous [list $time $value]
    }
    return $times
}

# Value of a column at a time, by linear interpolation
proc linearity::value_at {table column time} {
    lassign $table names rows
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        error "no column $column among: $names"
    }

    # Find the first row at or after the time by bisection; the rows are in time order
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {[lindex $rows $high 0] < $time} {
        error "time $time is after the record's end"
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] >= $time} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    if {$low == 0} {
        return [lindex $rows 0 $index]
    }
    lassign [lindex $rows [expr {$low - 1}]] last_time
    set last_value [lindex $rows [expr {$low - 1}] $index]
    set now [lindex $rows $low 0]
    set share [expr {($time - $last_time) / double($now - $last_time)}]
    return [expr {$last_value + $share * ([lindex $rows $low $index] - $last_value)}]
}

# Differential input (vsp - vsn) of a record at each time
proc linearity::inputs_at {table times} {
    lmap time $times {expr {[value_at $table vsp $time] - [value_at $table vsn $time]}}
}

# Delay after the sampling edges at which the record's input best explains the codes: of the
# delays given, the one whose inputs leave the least squared residual about a fitted line.
# Returns the delay and that residual's rms in LSB.
proc linearity::sample_delay {table samples codes delays} {
    variable lsb
    if {[llength $samples] < 3 || [llength $samples] != [llength $codes]} {
        error "a delay fit needs three or more samples and as many codes, got [llength $samples] and [llength $codes]"
    }
    if {[llength $delays] == 0} {
        error "no delays given"
    }
    set best {}
    foreach delay $delays {
        set inputs [lmap input [inputs_at $table [lmap sample $samples {expr {$sample + $delay}}]] {
            expr {$input / $lsb}
        }]
        set sum 0.0
        foreach residual [residuals $inputs $codes] {
            set sum [expr {$sum + $residual ** 2}]
        }
        set rms [expr {sqrt($sum / [llength $codes])}]
        if {$best eq "" || $rms < [lindex $best 1]} {
            set best [list $delay $rms]
        }
    }
    return $best
}

# Pair each sampled input with its code: sample k falls on trk's k-th falling edge,
# and its code is read half a clock after dvalid's k-th rising edge
proc linearity::conversions {table supply half_clock} {
    set threshold [expr {0.5 * $supply}]
    set samples [crossings $table trk $threshold fall]
    set valids [crossings $table dvalid $threshold rise]
    set bits {d9 d8 d7 d6 d5 d4 d3 d2 d1 d0}
    set result {}
    foreach sample $samples valid $valids {
        if {$sample eq "" || $valid eq ""} {
            break
        }
        if {$valid < $sample} {
            error "dvalid rose at $valid s, before its sample at $sample s"
        }
        set input [expr {[value_at $table vsp $sample] - [value_at $table vsn $sample]}]
        set code 0
        foreach bit $bits {
            set level [value_at $table $bit [expr {$valid + $half_clock}]]
            set code [expr {2 * $code + ($level > $threshold)}]
        }
        lappend result [list $input $code]
    }
    return $result
}

# Compare codes with the codes expected of them; return the number that differ and the
# largest difference in LSB
proc linearity::code_misses {codes expected} {
    if {[llength $codes] != [llength $expected]} {
        error "[llength $codes] codes against [llength $expected] expected"
    }
    set misses 0
    set worst 0
    foreach code $codes want $expected {
        foreach value [list $code $want] {
            if {![string is integer -strict $value] || $value < 0 || $value > 1023} {
                error "'$value' is not a 10-bit code"
            }
        }
        if {$code != $want} {
            incr misses
        }
        set worst [expr {max($worst, abs($code - $want))}]
    }
    return [list $misses $worst]
}

# Return a record table's conversions as {input code} pairs; there must be count
proc linearity::table_conversions {table supply count {source "the record"}} {
    variable half_clock
    set pairs [conversions $table $supply $half_clock]
    if {[llength $pairs] != $count} {
        error "$count conversions expected, [llength $pairs] found in $source"
    }
    return $pairs
}

# Read a bench record and return its conversions as {input code} pairs; there must be count
proc linearity::read_conversions {record supply count} {
    return [table_conversions [read_table $record] $supply $count $record]
}

# Split {input code} pairs into inputs in LSB and codes
proc linearity::inputs_and_codes {pairs} {
    variable lsb
    set inputs {}
    set codes {}
    foreach pair $pairs {
        lassign $pair input code
        lappend inputs [expr {$input / $lsb}]
        lappend codes $code
    }
    return [list $inputs $codes]
}

# Code that the fitted line gives an input (LSB): the line's value rounded to the nearest code
proc linearity::line_code {offset gain input} {
    set code [expr {int(floor($offset + $gain * $input + 0.5))}]
    if {$code < 0 || $code > 1023} {
        error "the line gives $code at input $input LSB, outside the 10-bit range"
    }
    return $code
}

# Code of an ideal 10-bit quantiser for a differential input in volts, 512 at zero
proc linearity::ideal_code {input} {
    variable lsb
    if {![string is double -strict $input]} {
        error "input '$input' is not a number"
    }
    return [expr {min(1023, max(0, int(floor($input / $lsb)) + 512))}]
}

# Nearest of the given code thresholds (values of the line, such as 767.5) to an input, and the
# input's signed distance from it in input LSB
proc linearity::nearest_threshold {offset gain input thresholds} {
    if {[llength $thresholds] == 0} {
        error "no thresholds given"
    }
    if {$gain == 0} {
        error "a line of zero gain has no thresholds"
    }
    set value [expr {$offset + $gain * $input}]
    set best {}
    foreach threshold $thresholds {
        set distance [expr {($value - $threshold) / $gain}]
        if {$best eq "" || abs($distance) < abs([lindex $best 1])} {
            set best [list $threshold $distance]
        }
    }
    return $best
}

# Take a bench report's record and dvdd from its arguments, or from signoff's environment
proc linearity::bench_arguments {file arguments} {
    global env
    if {[llength $arguments] > 0} {
        set record [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set record [file join $env(SIGNOFF_DIR) $file]
    } else {
        error "give the record, or run under signoff"
    }
    if {[llength $arguments] > 1} {
        set supply [lindex $arguments 1]
    } elseif {[info exists env(SIGNOFF_DVDD)]} {
        set supply $env(SIGNOFF_DVDD)
    } else {
        error "give dvdd, or run under signoff"
    }
    return [list $record $supply]
}
