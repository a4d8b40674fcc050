# Driver generator tests

set scratch [file join [::tcltest::temporaryDirectory] gen_dacdrv_test]
file delete -force $scratch
exec tclsh [file join $::project tools gen_dacdrv.tcl] $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Width of one device in a generated cell
proc device_width {folder cell device} {
    regexp -line "^$device .* w=(\\S+) " [read_text [file join $folder $cell.spice]] -> width
    return $width
}

test gen_dacdrv-1 {one file a distinct size, with groups 2 and 1 sharing one} -body {
    lsort -dictionary [lmap path [glob -directory $scratch *.spice] {file rootname [file tail $path]}]
} -result {sq_dacdrv2 sq_dacdrv4 sq_dacdrv8 sq_dacdrv16 sq_dacdrv32 sq_dacdrv64 sq_dacdrv128 sq_dacdrv256}

test gen_dacdrv-2 {the committed netlists equal the generator's output} -body {
    lmap path [lsort [glob -directory $scratch *.spice]] {
        expr {[read_text $path] eq [read_text [file join $::project spice [file tail $path]]]}
    }
} -result {1 1 1 1 1 1 1 1}

test gen_dacdrv-3 {the MSB switches are 40, 5 and 6 um and halve with the group} -body {
    lmap cell {sq_dacdrv256 sq_dacdrv128 sq_dacdrv64} {
        lmap device {xmref xmgnd xmtgn} {device_width $scratch $cell $device}
    }
} -result {{40 5 6} {20 2.5 3} {10 1.25 1.5}}

test gen_dacdrv-4 {no width falls below the kit's 0.42 um} -body {
    set widths {}
    foreach cell {sq_dacdrv4 sq_dacdrv2} {
        foreach {- width} [regexp -all -inline { w=(\S+) } [read_text [file join $scratch $cell.spice]]] {
            lappend widths $width
        }
    }
    lsort -unique -real $widths
} -result {0.42 0.625 0.84}

test gen_dacdrv-5 {the core places the cell of each group's size on both sides} -body {
    set text [read_text [file join $::project spice sq_core.spice]]
    lmap bit {8 7 6 5 4 3 2 1 0} {
        regexp -line "^xdp$bit .* (\\S+)$" $text -> p
        regexp -line "^xdn$bit .* (\\S+)$" $text -> n
        expr {$p eq $n ? $p : "$p/$n"}
    }
} -result {sq_dacdrv256 sq_dacdrv128 sq_dacdrv64 sq_dacdrv32 sq_dacdrv16 sq_dacdrv8 sq_dacdrv4 sq_dacdrv2 sq_dacdrv2}

test gen_dacdrv-6 {every cell keeps the seven ports in order} -body {
    lsort -unique [lmap path [glob -directory $scratch *.spice] {
        lrange [lindex [regexp -line -inline {^\.subckt \S+ .*$} [read_text $path]] 0] 2 end
    }]
} -result {{bp r g vref vcm avdd avss}}

file delete -force $scratch
