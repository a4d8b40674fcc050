#!/usr/bin/env tclsh
# Datasheet plots
# Usage:
#   plots.tcl linearity FILE OUT.png RUN SOURCE
#   plots.tcl spectrum FILE OUT.png RUN SOURCE
#   plots.tcl conversion OUT.png RUN SOURCE CORNER=POST_LOG ...

namespace eval plots {
    variable terminal {pngcairo size 560,380 font "Sans,9"}
    # Scripts and data for gnuplot go here, never beside the PNG in doc/
    variable work [file join [file dirname [file dirname [file normalize [info script]]]] build plots]
}

proc plots::read_lines {path} {
    if {![file readable $path]} {
        error "no input at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Columns code dnl inl, with '#' comments and an optional header naming them
proc plots::read_linearity {path} {
    set rows {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $rows] == 0 && $line eq "code dnl inl"} {
            continue
        }
        if {[llength $line] != 3} {
            error "$path line $number: expected code dnl inl, got '$line'"
        }
        lassign $line code dnl inl
        if {![string is integer -strict $code] || ![string is double -strict $dnl]
                || ![string is double -strict $inl]} {
            error "$path line $number: '$line' is not an integer code and two numbers"
        }
        if {[llength $rows] > 0 && $code <= [lindex $rows end 0]} {
            error "$path line $number: code $code does not follow code [lindex $rows end 0]"
        }
        lappend rows [list $code $dnl $inl]
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two codes"
    }
    return $rows
}

# Columns bin dbfs or frequency dbfs; without a header, integer first columns are bins
proc plots::read_spectrum {path} {
    set axis {}
    set rows {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$axis eq "" && [llength $rows] == 0 && $line in {"bin dbfs" "frequency dbfs"}} {
            set axis [lindex $line 0]
            continue
        }
        if {[llength $line] != 2} {
            error "$path line $number: expected two columns, got '$line'"
        }
        lassign $line x level
        if {![string is double -strict $x] || ![string is double -strict $level]} {
            error "$path line $number: '$line' is not two numbers"
        }
        lappend rows [list $x $level]
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two points"
    }
    if {$axis eq ""} {
        set axis bin
        foreach row $rows {
            if {![string is integer -strict [lindex $row 0]]} {
                set axis frequency
                break
            }
        }
    }
    return [list $axis $rows]
}

# The conversion bench's report: conversion lines and 'name = value' figures, nothing else
proc plots::read_conversion_log {path} {
    set rows {}
    set number 0
    set pattern {^conversion +([0-9]+): input +(\S+) LSB, code +([0-9]+), residual +(\S+) LSB$}
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [regexp {^[a-z_0-9]+ = \S+$} $line]} {
            continue
        }
        if {![regexp $pattern $line -> index input code residual]
                || ![string is double -strict $input] || ![string is double -strict $residual]} {
            error "$path line $number: not a conversion line: '$line'"
        }
        lappend rows [list $index $input $code $residual]
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two conversion lines"
    }
    return $rows
}

# Quote a string for gnuplot
proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# Path of a work file for an output, such as build/plots/sq_linearity.dat
proc plots::work_file {output suffix} {
    variable work
    file mkdir $work
    return [file join $work [file rootname [file tail $output]]$suffix]
}

proc plots::write_data {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Run a gnuplot script; the PNG must come out
proc plots::gnuplot {script output} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install -y gnuplot-nox)"
    }
    file delete $output
    set path [work_file $output .gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed on $path: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    return $output
}

# Every plot names its source and its run under its title
proc plots::header {output title run source} {
    variable terminal
    set title "$title\nsource: $source, run: $run"
    return [join [list "set terminal $terminal" "set output [quote $output]" \
        "set title [quote $title] noenhanced" "set grid" "set key noenhanced"] \n]
}

# DNL and INL against code, one panel each
proc plots::linearity {input output run source} {
    set rows [read_linearity $input]
    set data [work_file $output .dat]
    write_data $data $rows
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set script [header $output "DNL and INL" $run $source]
    append script \n [join [list \
        "set multiplot layout 2,1 title [quote "DNL and INL\nsource: $source, run: $run"] noenhanced" \
        "unset title" "set xrange \[$first:$last\]" "set ylabel \"DNL (LSB)\"" "set format x \"\"" \
        "plot [quote $data] using 1:2 with impulses linecolor rgb \"#1f5fa8\" notitle" \
        "set ylabel \"INL (LSB)\"" "set xlabel \"code\"" "set format x \"%g\"" \
        "plot [quote $data] using 1:3 with lines linecolor rgb \"#a8321f\" notitle" \
        "unset multiplot"] \n]
    return [gnuplot $script $output]
}

# Spectrum in dBFS against bin or frequency
proc plots::spectrum {input output run source} {
    lassign [read_spectrum $input] axis rows
    set data [work_file $output .dat]
    write_data $data $rows
    set floor 0.0
    foreach row $rows {
        set floor [expr {min($floor, [lindex $row 1])}]
    }
    set floor [expr {10.0 * floor($floor / 10.0 - 1)}]
    if {$axis eq "bin"} {
        set label bin
        set x {$1}
    } else {
        set label "frequency (kHz)"
        set x {$1 / 1e3}
    }

    # Draw each line up from the floor, since impulses start at zero
    set script [header $output "Spectrum" $run $source]
    append script \n [join [list \
        "set xlabel [quote $label]" "set ylabel \"dBFS\"" "set yrange \[$floor:5\]" \
        "plot [quote $data] using ($x):($floor):(0):(\$2 - ($floor)) with vectors nohead linewidth 2 linecolor rgb \"#1f5fa8\" notitle"] \n]
    return [gnuplot $script $output]
}

# Code error after the straight-line fit against input, one line per corner
proc plots::conversion {output run source logs} {
    if {[llength $logs] == 0} {
        error "no corner given"
    }
    set plotted {}
    set corners {}
    foreach {corner path} $logs {
        if {$corner in $corners} {
            error "corner $corner is given twice"
        }
        lappend corners $corner
        set rows {}
        foreach row [lsort -real -index 1 [read_conversion_log $path]] {
            lassign $row index input code residual
            lappend rows [list $input $residual]
        }
        set data [work_file $output -$corner.dat]
        write_data $data $rows
        lappend plotted "[quote $data] using 1:2 with linespoints pointtype 7 pointsize 0.8 title [quote $corner]"
    }
    set script [header $output "Code error after a straight-line fit" $run $source]
    append script \n [join [list \
        "set xlabel \"input (LSB)\"" "set ylabel \"code error (LSB)\"" "set key top left" \
        "plot [join $plotted {, }]"] \n]
    return [gnuplot $script $output]
}

# Take the command line
proc plots::main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        linearity - spectrum {
            if {[llength $arguments] != 5} {
                error "usage: plots.tcl $command FILE OUT.png RUN SOURCE"
            }
            lassign $arguments command input output run source
            puts "plots: $command of $input"
            $command $input $output $run $source
        }
        conversion {
            if {[llength $arguments] < 5} {
                error "usage: plots.tcl conversion OUT.png RUN SOURCE CORNER=POST_LOG ..."
            }
            lassign $arguments command output run source
            set logs {}
            foreach pair [lrange $arguments 4 end] {
                if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $pair -> corner path]} {
                    error "'$pair' is not CORNER=POST_LOG"
                }
                puts "plots: conversion at $corner from $path"
                lappend logs $corner $path
            }
            conversion $output $run $source $logs
        }
        default {
            error "usage: plots.tcl linearity|spectrum|conversion ..."
        }
    }
    puts "plots: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
