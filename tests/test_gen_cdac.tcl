# Array generator tests

set scratch [file join [::tcltest::temporaryDirectory] sq_cdac_test.spice]

proc count_units {path} {
    set channel [open $path]
    set counts [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^xu\S* top (b\d|bd) sky130_fd_pr__cap_mim_m3_1 w=3 l=3$} $line -> pin]} {
            dict incr counts $pin
        }
    }
    close $channel
    return $counts
}

test gen_cdac-1 {each group has its binary count of units and the dummy has one} -body {
    exec tclsh [file join $::project tools gen_cdac.tcl] $scratch
    count_units $scratch
} -result {b8 256 b7 128 b6 64 b5 32 b4 16 b3 8 b2 4 b1 2 b0 1 bd 1}

test gen_cdac-2 {the committed netlist equals the generator's output} -body {
    exec tclsh [file join $::project tools gen_cdac.tcl] $scratch
    set channel [open $scratch]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $::project spice sq_cdac.spice]]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

test gen_cdac-3 {the ports end with the substrate tie avss} -body {
    exec tclsh [file join $::project tools gen_cdac.tcl] $scratch
    set channel [open $scratch]
    set text [read $channel]
    close $channel
    regexp -line -inline {^\.subckt sq_cdac .*$} $text
} -result {{.subckt sq_cdac top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd avss}}

file delete $scratch
