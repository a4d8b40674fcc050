#!/usr/bin/env tclsh
# Datasheet rows table
# Usage: datasheet_table.tcl ?VALUES_CSV? ?CONFIG? ?OUTPUT?

namespace eval table {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc table::read_text {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Split one CSV line, with quoted fields and doubled quotes
proc table::csv_fields {line where} {
    set fields {}
    set field {}
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line $index+1] eq "\""} {
                    append field \"
                    incr index
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq ","} {
            lappend fields $field
            set field {}
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "$where: unterminated quote"
    }
    lappend fields $field
    return $fields
}

# Read values.csv into {row where value unit netlist} records
proc table::read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
        error "$path line 1: expected the header row,where,value,unit,netlist"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path line $number"
        set fields [csv_fields [string trimright $line \r] $where]
        if {[llength $fields] != 5} {
            error "$where: [llength $fields] fields where the header has 5"
        }
        lassign $fields row place value unit netlist
        if {![regexp {^[a-z][a-z0-9_]*$} $row]} {
            error "$where: '$row' is not a row name"
        }
        if {[string trim $place] eq ""} {
            error "$where: no corner"
        }
        if {![string is double -strict $value]} {
            error "$where: '$value' is not a number"
        }
        lappend records [list $row $place $value $unit $netlist]
    }
    if {[llength $records] == 0} {
        error "$path: no values"
    }
    return $records
}

# Parse one TOML value of the kinds these files use: string, number, boolean, array or inline table
proc table::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    if {[regexp {^(\[.*\]|\{.*\})\s*(#.*)?$} $text -> compound]} {
        if {[string index $compound 0] eq "\["} {
            set items {}
            foreach item [regexp -all -inline {"[^"]*"|[^\s,\[\]]+} [string range $compound 1 end-1]] {
                lappend items [string trim $item \"]
            }
            return $items
        }
        return $compound
    }
    regsub {\s*#.*$} $text {} text
    if {$text in {true false} || [string is double -strict $text]} {
        return $text
    }
    error "$where: cannot read the value '$text'"
}

# Read a TOML file into a dict: top-level keys, and a list of tables for each [[array]]
proc table::read_toml {path} {
    set result [dict create]
    set current {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "$path line $number"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_]*)\]\]$} $trimmed -> name]} {
            dict lappend result $name [dict create]
            set current [list array $name]
            continue
        }
        if {[regexp {^\[([A-Za-z_][A-Za-z0-9_.]*)\]$} $trimmed -> name]} {
            set current [list table $name]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $trimmed -> key text]} {
            error "$where: not a TOML line: '$trimmed'"
        }
        set value [toml_value $text $where]
        lassign $current kind name
        if {$kind eq "array"} {
            set tables [dict get $result $name]
            set last [lindex $tables end]
            dict set last $key $value
            lset tables end $last
            dict set result $name $tables
        } elseif {$kind eq "table"} {
            dict set result $name.$key $value
        } else {
            dict set result $key $value
        }
    }
    return $result
}

# Read a configuration with the files it includes: corners, rows, benches and cells
proc table::read_config {path} {
    variable root
    set config [read_toml $path]
    set merged [dict create corner {} spec {} bench {} cell {} files [list $path]]
    if {[dict exists $config include]} {
        foreach name [dict get $config include] {
            set included [read_config [file join $root $name]]
            foreach key {corner spec bench cell files} {
                dict set merged $key [concat [dict get $merged $key] [dict get $included $key]]
            }
        }
    }
    foreach key {corner spec bench cell} {
        if {[dict exists $config $key]} {
            dict set merged $key [concat [dict get $merged $key] [dict get $config $key]]
        }
    }
    return $merged
}

# Whether a deck, or a file it includes, places an instance of a subcircuit
proc table::deck_places {path cell {seen {}} {top 1}} {
    set lines {}
    set text [split [read_text $path] \n]

    # Drop a top deck's title line, which is never an instance
    if {$top} {
        set text [lrange $text 1 end]
    }
    foreach line $text {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set included [file normalize [file join [file dirname $path] $name]]
            if {$included ni $seen && [file readable $included]} {
                lappend seen $included
                if {[deck_places $included $cell $seen 0]} {
                    return 1
                }
            }
        } elseif {[regexp -nocase {^x\S*\s.*\s(\S+)$} [regsub -all {\s+\S+\s*=\s*\S+} $line {}] -> subcircuit]
                && $subcircuit eq $cell} {
            return 1
        }
    }
    return 0
}

# Short names of the drawn blocks, in the order that the source text lists them
namespace eval table {
    variable drawn_names {sq_cdac array sq_comparator comparator sq_bootstrap samplers
        sq_dacdrv256 drivers sq_dacdrv128 drivers sq_dacdrv64 drivers sq_dacdrv32 drivers
        sq_dacdrv16 drivers sq_dacdrv8 drivers sq_dacdrv4 drivers sq_dacdrv2 drivers
        sq_clkbuf {clock buffer}}
}

# Drawn blocks that a bench simulates, by their short names
proc table::drawn_simulated {config entry} {
    variable root
    variable drawn_names
    set drawn {}
    foreach cell [dict get $config cell] {
        if {[dict exists $cell name] && [dict exists $cell layout] && [dict get $cell layout] ne ""} {
            lappend drawn [dict get $cell name]
        }
    }
    set names {}
    foreach {cell name} $drawn_names {
        if {$cell ni $drawn} {
            continue
        }
        if {[dict exists $entry cell]} {
            set simulated [expr {$cell in [dict get $entry cell]}]
        } elseif {[dict exists $entry deck]} {
            set simulated [deck_places [file join $root [dict get $entry deck]] $cell]
        } else {
            error "bench [dict get $entry name] has neither a deck nor a cell list, so its source is unknown"
        }
        if {$simulated && $name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Source of a row's figure: its bench's kind, or what the bench simulates, naming the
# drawn blocks that it simulates from their extracted layouts
proc table::source {config bench} {
    if {[string match *_flow $bench]} {
        return flow
    }
    if {[string match ctrl_* $bench]} {
        return RTL
    }
    foreach entry [dict get $config bench] {
        if {[dict get $entry name] ne $bench} {
            continue
        }
        set names [drawn_simulated $config $entry]
        if {[llength $names] > 1} {
            set names "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
        }
        if {$bench eq "model"} {
            return [expr {$names eq "" ? "model" : "model, block runs on the extracted $names"}]
        }
        return [expr {$names eq "" ? "schematic" : "extracted $names"}]
    }
    if {$bench eq "model"} {
        return model
    }
    error "no bench $bench in the configuration"
}

# The limit as text, such as "≤ 3" or "−6 to 6"
proc table::limit_text {spec} {
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne ""} {
        set text "[number $low] to [number $high]"
    } elseif {$high ne ""} {
        set text "≤ [number $high]"
    } elseif {$low ne ""} {
        set text "≥ [number $low]"
    } else {
        error "row [dict get $spec name] has no limit"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc table::number {value} {
    set text [format %.4g $value]
    if {[string index $text 0] eq "-"} {
        set text "−[string range $text 1 end]"
    }
    return $text
}

# Value at one corner: the worst against the limit, or the range for a two-sided limit
proc table::corner_value {spec values} {
    set sorted [lsort -real $values]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        if {[llength $sorted] == 1} {
            return [number [lindex $sorted 0]]
        }
        return "[number [lindex $sorted 0]] to [number [lindex $sorted end]]"
    }
    if {[dict exists $spec max]} {
        return [number [lindex $sorted end]]
    }
    return [number [lindex $sorted 0]]
}

# Corner of a values.csv place: "tt cmin=0.55" and "tt, 3sigma of 30 samples" are at tt
proc table::corner_of {place corners where} {
    regexp {^([A-Za-z0-9_]+)} $place -> corner
    if {![info exists corner] || $corner ni $corners} {
        error "$where: '$place' names no corner of the configuration"
    }
    return $corner
}

# Escape inline markup, and a lone punctuation mark that docutils would take for an adornment
proc table::rst_cell {text} {
    set text [string map {* \\* ` \\` | \\|} $text]
    if {[regexp {^[[:punct:]]$} $text]} {
        set text "\\$text"
    }
    return $text
}

# Build the table's text
proc table::render {values_path config_path} {
    set records [read_values $values_path]
    set config [read_config $config_path]
    set corners {}
    foreach corner [dict get $config corner] {
        lappend corners [dict get $corner name]
    }
    if {[llength $corners] == 0} {
        error "$config_path: no corners"
    }

    # Gather each row's values by corner, checking units against the row
    set specs [dict create]
    foreach spec [dict get $config spec] {
        dict set specs [dict get $spec name] $spec
    }
    set gathered [dict create]
    set number 1
    foreach record $records {
        incr number
        lassign $record row place value unit
        set where "$values_path line $number"
        if {![dict exists $specs $row]} {
            error "$where: no row $row in the configuration"
        }
        set spec [dict get $specs $row]
        set want [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        if {$unit ne $want} {
            error "$where: row $row is in '$want', the value in '$unit'"
        }
        dict lappend gathered $row,[corner_of $place $corners $where] $value
    }

    # Write one line a row, in the configuration's order
    set files [lmap file [dict get $config files] {file tail $file}]
    set lines [list ".. Generated by tools/datasheet_table.tcl from [file tail $values_path] and [join $files {, }]; do not edit." ""]
    lappend lines ".. list-table::" "   :header-rows: 1" ""
    lappend lines "   * - Row" "     - Limit"
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    lappend lines "     - Unit" "     - Source"
    foreach spec [dict get $config spec] {
        set name [dict get $spec name]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
        lassign [split [dict get $spec figure] .] bench
        lappend lines "   * - [rst_cell $about] (``$name``)" "     - [limit_text $spec]"
        set own [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corners}]
        foreach corner $corners {
            if {[dict exists $gathered $name,$corner]} {
                lappend lines "     - [corner_value $spec [dict get $gathered $name,$corner]]"
            } elseif {$corner in $own} {
                lappend lines "     - not run"
            } else {
                lappend lines "     - —"
            }
        }
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        lappend lines "     - [rst_cell $unit]" "     - [source $config $bench]"
    }
    return [join $lines \n]
}

proc table::main {arguments} {
    variable root
    set values [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : [file join $root build signoff squall spec values.csv]}]
    set config [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root signoff squall.toml]}]
    puts stderr "datasheet_table: $values against $config"
    set text [render $values $config]
    if {[llength $arguments] > 2} {
        set channel [open [lindex $arguments 2] w]
        puts $channel $text
        close $channel
        puts stderr "datasheet_table: wrote [lindex $arguments 2]"
    } else {
        puts $text
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {table::main $argv} message]} {
        puts stderr "datasheet_table: $message"
        exit 1
    }
}
