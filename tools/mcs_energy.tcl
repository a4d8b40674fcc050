# MCS switching energy and Vref charge

namespace eval mcs {
    # SI prefixes of a capacitance in farads
    variable prefixes {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 "" 1.0}
}

# Read one capacitance: a bare number counts units, a number ending in F (20.3fF, 1.2e-12F) farads
proc mcs::capacitance {text where} {
    variable prefixes
    if {[string is double -strict $text]} {
        return [list $text units]
    }
    if {[regexp {^([-+0-9.eE]+)([afpnu]?)F$} $text -> number prefix]
            && [string is double -strict $number]} {
        return [list [expr {$number * [dict get $prefixes $prefix]}] F]
    }
    error "$where: '$text' is neither a unit count nor a capacitance such as 20.3fF"
}

# Check an array and bring it to one scale: farads if any value or the unit is in farads, else units
proc mcs::check {vref groups dummies parasitic unit where} {
    if {![string is double -strict $vref] || $vref <= 0} {
        error "$where: vref must be a positive number of volts, got '$vref'"
    }
    if {[llength $groups] == 0} {
        error "$where: no switched group"
    }

    # A zero parasitic fits either scale
    set kinds {}
    foreach entry [concat $groups $dummies] {
        lappend kinds [lindex $entry 2]
    }
    if {[lindex $parasitic 0] != 0} {
        lappend kinds [lindex $parasitic 1]
    }
    if {$unit ne ""} {
        lassign $unit unit_value unit_kind
        if {$unit_kind ne "F" || $unit_value <= 0} {
            error "$where: the unit must be a positive capacitance in farads, such as 20.3fF"
        }
    }
    set scale units
    if {"F" in $kinds} {
        set scale F
        if {"units" in $kinds && $unit eq ""} {
            error "$where: unit counts and farads are mixed, and no unit capacitance is given"
        }
    } elseif {$unit ne ""} {
        set scale F
    }

    # Convert every value to the chosen scale
    set names {}
    set caps {}
    foreach entry $groups {
        lassign $entry name value kind
        if {$name in $names} {
            error "$where: group $name is given twice"
        }
        if {$value <= 0} {
            error "$where: group $name must have a positive capacitance"
        }
        if {$scale eq "F" && $kind eq "units"} {
            set value [expr {$value * $unit_value}]
        }
        lappend names $name
        lappend caps [expr {double($value)}]
    }
    set dummy 0.0
    set dummy_names {}
    foreach entry $dummies {
        lassign $entry name value kind
        if {$name in $names || $name in $dummy_names} {
            error "$where: $name is given twice"
        }
        if {$value <= 0} {
            error "$where: dummy $name must have a positive capacitance"
        }
        if {$scale eq "F" && $kind eq "units"} {
            set value [expr {$value * $unit_value}]
        }
        lappend dummy_names $name
        set dummy [expr {$dummy + $value}]
    }
    lassign $parasitic value kind
    if {$value < 0} {
        error "$where: the top-plate parasitic must not be negative"
    }
    if {$scale eq "F" && $kind eq "units"} {
        set value [expr {$value * $unit_value}]
    }
    return [dict create vref [expr {double($vref)}] names $names caps $caps dummy $dummy \
        parasitic [expr {double($value)}] scale $scale]
}

# Parse an array description: vref, optional unit, groups in decision order, dummies, parasitic
proc mcs::parse_array {text {source description}} {
    set vref {}
    set unit {}
    set groups {}
    set dummies {}
    set parasitic {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$source line $number"
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[catch {set fields [list {*}$line]}]} {
            error "$where: cannot split '$line' into fields"
        }
        set keyword [lindex $fields 0]
        switch -- $keyword {
            vref {
                if {[llength $fields] != 2 || $vref ne ""} {
                    error "$where: give vref once, as 'vref VOLTS'"
                }
                set vref [lindex $fields 1]
                if {![string is double -strict $vref]} {
                    error "$where: '$vref' is not a number of volts"
                }
            }
            unit {
                if {[llength $fields] != 2 || $unit ne ""} {
                    error "$where: give the unit once, as 'unit CAPACITANCE'"
                }
                set unit [capacitance [lindex $fields 1] $where]
            }
            group - dummy {
                if {[llength $fields] != 3} {
                    error "$where: expected '$keyword NAME VALUE', got '$line'"
                }
                set entry [list [lindex $fields 1] {*}[capacitance [lindex $fields 2] $where]]
                if {$keyword eq "group"} {
                    lappend groups $entry
                } else {
                    lappend dummies $entry
                }
            }
            parasitic {
                if {[llength $fields] != 2 || $parasitic ne ""} {
                    error "$where: give the parasitic once, as 'parasitic VALUE'"
                }
                set parasitic [capacitance [lindex $fields 1] $where]
            }
            default {
                error "$where: unknown keyword '$keyword'"
            }
        }
    }
    if {$vref eq ""} {
        error "$source: no vref line"
    }
    if {$parasitic eq ""} {
        set parasitic {0 units}
    }
    return [check $vref $groups $dummies $parasitic $unit $source]
}

# Read an array description from a file
proc mcs::read_array {path} {
    if {![file readable $path]} {
        error "no array description at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse_array $text $path]
}

# Build an array from measured group capacitances in farads, largest group first
proc mcs::array {vref capacitances {dummy 0} {parasitic 0}} {
    set groups {}
    set index [llength $capacitances]
    foreach value $capacitances {
        incr index -1
        if {![string is double -strict $value]} {
            error "capacitance '$value' is not a number"
        }
        lappend groups [list b$index $value F]
    }
    set dummies {}
    if {$dummy != 0} {
        lappend dummies [list bd $dummy F]
    }
    return [check $vref $groups $dummies [list $parasitic F] {} "measured array"]
}

# Number of bits: one decision per switched group, and one more that moves nothing
proc mcs::bits {array} {
    return [expr {[llength [dict get $array caps]] + 1}]
}

proc mcs::check_code {array code} {
    set top [expr {(1 << [bits $array]) - 1}]
    if {![string is integer -strict $code] || $code < 0 || $code > $top} {
        error "'$code' is not a code of this [bits $array]-bit array (0 to $top)"
    }
}

# Charge taken from vref before each comparison of a code, both sides, first comparison first
proc mcs::step_charges {array code} {
    check_code $array $code
    set vref [dict get $array vref]
    set caps [dict get $array caps]
    set vcm [expr {$vref / 2.0}]
    set total [expr {[::tcl::mathop::+ 0.0 {*}$caps] + [dict get $array dummy] + [dict get $array parasitic]}]
    set bits [bits $array]

    # Bottom plates of both sides start at vcm, with the top plates floating from the sample on
    set bottom(p) [lrepeat [llength $caps] $vcm]
    set bottom(n) $bottom(p)

    # The sign decision is taken before anything moves
    set charges [list 0.0]
    for {set step 0} {$step < [llength $caps]} {incr step} {
        set decision [expr {($code >> ($bits - 1 - $step)) & 1}]
        set target(p) [expr {$decision ? 0.0 : $vref}]
        set target(n) [expr {$decision ? $vref : 0.0}]
        set charge 0.0
        foreach side {p n} {
            set move [expr {$target($side) - [lindex $bottom($side) $step]}]
            set top_move [expr {[lindex $caps $step] * $move / $total}]
            lset bottom($side) $step $target($side)

            # Every plate on vref after the move draws its own plate's change of charge
            for {set group 0} {$group <= $step} {incr group} {
                if {[lindex $bottom($side) $group] == $vref} {
                    set own [expr {$group == $step ? $move : 0.0}]
                    set charge [expr {$charge + [lindex $caps $group] * ($own - $top_move)}]
                }
            }
        }
        lappend charges $charge
    }
    return $charges
}

# Vref charge and energy of one code
proc mcs::charge {array code} {
    return [::tcl::mathop::+ 0.0 {*}[step_charges $array $code]]
}

proc mcs::energy {array code} {
    return [expr {[dict get $array vref] * [charge $array $code]}]
}

# Means over every code of the array
proc mcs::mean_charge {array} {
    set count [expr {1 << [bits $array]}]
    set sum 0.0
    for {set code 0} {$code < $count} {incr code} {
        set sum [expr {$sum + [charge $array $code]}]
    }
    return [expr {$sum / $count}]
}

proc mcs::mean_energy {array} {
    return [expr {[dict get $array vref] * [mean_charge $array]}]
}

# Vref charge of the conversions whose switching lies inside a measured window. Each conversion
# is {sample_time code}; its moves fall on the clock edges 1 to bits-1 periods after its sample.
# Returns the number of conversions counted and their total charge. A conversion with moves on
# both sides of an edge of the window fails, since only part of its charge was measured.
proc mcs::window_charge {array conversions start end clock_period} {
    if {$end <= $start || $clock_period <= 0} {
        error "the window must end after it starts, and the clock period must be positive"
    }
    set moves [expr {[bits $array] - 1}]
    set count 0
    set total 0.0
    foreach conversion $conversions {
        if {[llength $conversion] != 2} {
            error "a conversion is {sample_time code}, got '$conversion'"
        }
        lassign $conversion sample code
        if {![string is double -strict $sample]} {
            error "sample time '$sample' is not a number"
        }
        set first [expr {$sample + $clock_period}]
        set last [expr {$sample + $moves * $clock_period}]
        set inside [expr {$first >= $start && $last <= $end}]
        set outside [expr {$last < $start || $first > $end}]
        if {!$inside && !$outside} {
            error [format "conversion sampled at %.4g s switches across the window %.4g to %.4g s" \
                $sample $start $end]
        }
        if {$inside} {
            incr count
            set total [expr {$total + [charge $array $code]}]
        }
    }
    return [list $count $total]
}
