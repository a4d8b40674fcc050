# Command-bench decks: compose, run and read ngspice

namespace eval deck {}

# The settings that signoff gives a command bench, as a dict; fail when one is missing
proc deck::signoff_env {} {
    set values [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DVDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; run this bench through signoff"
        }
        dict set values $name $::env($name)
    }
    return $values
}

# Compose and run the whole-circuit deck benches/NAME.sp at signoff's corner; return its log
proc deck::run_bench {root settings name title} {
    set body [flatten [file join $root benches $name.sp] $root]
    set folder [dict get $settings SIGNOFF_DIR]
    set text [compose $title $body [dict get $settings SIGNOFF_HEADER] \
                  [dict get $settings SIGNOFF_NETLIST] $folder]
    return [run $folder $name $text]
}

# Read a project deck with its project includes typed in and $ROOT replaced. The top file
# loses its title line and .end; an included file keeps its first line.
proc deck::flatten {path root {top 1}} {
    if {![file readable $path]} {
        error "no deck at $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {$top && ![string match .* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set result {}
    foreach line $lines {
        set line [string map [list {$ROOT} $root] $line]
        if {[string trim $line] eq ""} {
            continue
        }
        if {$top && [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set included [file join [file dirname $path] $name]
            if {[file readable $included]} {
                lappend result "* from [file tail $included]"
                lappend result {*}[flatten $included $root 0]
                continue
            }
        }
        lappend result $line
    }
    return $result
}

# Write a deck that loads the corner's header and the bench's cells ahead of the body.
# ngspice lowers the case of a d_cosim path, so each co-simulated file is linked into the folder.
proc deck::compose {title body header netlist folder} {
    set lines [list $title ".include \"$header\"" ".include \"$netlist\""]
    foreach line $body {
        if {[regexp {sim_args\s*=\s*\[\s*"([^"]+)"} $line -> target]} {
            set link [file join $folder cosim[llength $lines].vvp]
            file delete $link
            file link -symbolic $link $target
            set line [string map [list $target ./[file tail $link]] $line]
        }
        lappend lines $line
    }
    lappend lines .end
    return [join $lines \n]\n
}

# Run ngspice in batch mode in the folder; fail on any error or failed measure
proc deck::run {folder name text} {
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path >$log 2>@1} message]
    cd $here
    if {![file readable $log]} {
        error "ngspice wrote no log for $name"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!|no such vector|unable to open} $line]} {
            error "ngspice run $name: [string trim $line] (see $log)"
        }
    }
    if {$status && [lindex $::errorCode 0] ne "NONE"} {
        error "ngspice run $name ended with $message (see $log)"
    }
    if {![regexp {Doing analysis at TEMP} $output]} {
        error "ngspice run $name ran no analysis (see $log)"
    }
    return $output
}

# Measured values of a run's log, as a dict name -> number
proc deck::measures {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set values [string tolower $name] $value
            }
        }
    }
    return $values
}
