# Routed controller report reader

namespace eval ctrl_flow {
    variable number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
}

proc ctrl_flow::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Take the last count that a line with this label gives; a labelled line that does not parse fails
proc ctrl_flow::last_count {text label pattern what} {
    set count ""
    foreach line [split $text \n] {
        if {[string first $label $line] < 0} {
            continue
        }
        if {![regexp $pattern $line -> value] || ![string is integer -strict $value]} {
            error "unparsed $what line: [string trim $line]"
        }
        set count $value
    }
    if {$count eq ""} {
        error "no $what count in the route log"
    }
    return $count
}

# Return routing DRC violations plus antenna net violations from the detailed route log
proc ctrl_flow::violations {log} {
    set text [read_text $log "route log"]
    set routing [last_count $text "Number of violations" \
        {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} "routing violation"]
    set antenna [last_count $text "net violations" \
        {\[INFO ANT-0002\] Found (\S+) net violations\.$} "antenna violation"]
    return [expr {$routing + $antenna}]
}

# Return {corner setup hold} from one corner's OpenSTA log
proc ctrl_flow::corner_slacks {log} {
    variable number
    set text [read_text $log "timing log"]
    set corner ""
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^corner (\S+)$} $line -> name]} {
            if {$corner ne ""} {
                error "two corners in $log"
            }
            set corner $name
        } elseif {[string match "worst slack*" $line]} {
            if {![regexp "^worst slack (max|min) ($number)\$" $line -> kind value]} {
                error "unparsed slack line in $log: $line"
            }
            if {[dict exists $found $kind]} {
                error "two $kind slacks in $log"
            }
            dict set found $kind $value
        }
    }
    if {$corner eq ""} {
        error "no corner named in $log"
    }
    foreach kind {max min} {
        if {![dict exists $found $kind]} {
            error "no worst $kind slack in $log"
        }
    }
    return [list $corner [dict get $found max] [dict get $found min]]
}

# Return the worst setup and hold slack over every corner's {corner setup hold}
proc ctrl_flow::worst {corners} {
    if {[llength $corners] == 0} {
        error "no corner timed"
    }
    set setup ""
    set hold ""
    foreach entry $corners {
        lassign $entry corner corner_setup corner_hold
        if {$setup eq "" || $corner_setup < $setup} {
            set setup $corner_setup
        }
        if {$hold eq "" || $corner_hold < $hold} {
            set hold $corner_hold
        }
    }
    return [list $setup $hold]
}

# Fail unless the timed constraints carry the 5 % early and late derates
proc ctrl_flow::check_derates {sdc} {
    variable number
    set text [read_text $sdc "constraints file"]
    foreach {kind want} {early 0.95 late 1.05} {
        set pattern "set_timing_derate\\s+-$kind\\s+($number)"
        if {![regexp $pattern $text -> value]} {
            error "no $kind derate in $sdc"
        }
        if {abs($value - $want) > 1e-6} {
            error "$kind derate $value in $sdc, $want expected"
        }
    }
}
