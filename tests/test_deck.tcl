# Command-bench deck tests

source [file join $::project tools deck.tcl]

set cases [file join $::project tests cases]

test deck-1 {a deck loses its title, blank lines and .end, and takes in its project includes} -body {
    set lines [deck::flatten [file join $cases deck_top.sp] /project]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end] [llength $lines]
} -result {{* from deck_part.spice} {* included part} {v1 a 0 1} {.param root_path="/project/build/rtl/x.vvp"} 6}

test deck-2 {an include that is no project file stays as a card} -body {
    lindex [deck::flatten [file join $cases deck_top.sp] /project] 3
} -result {.include "/nonexistent/kit/models.spice"}

test deck-3 {a missing deck fails} -body {
    deck::flatten [file join $cases no_such_deck.sp] /project
} -returnCodes error -match glob -result {no deck at *}

test deck-4 {measures are read with their sign and exponent, and a garbled value is left out} -body {
    set handle [open [file join $cases deck_log.txt]]
    set values [deck::measures [read $handle]]
    close $handle
    list [dict get $values power_uw] [dict get $values ivref] [dict get $values cu_f] [dict exists $values garbled]
} -result {3.04673e+01 -6.901154e-06 1.98450e-14 0}

test deck-5 {the composed deck loads header and cells first, and links a co-simulated file} -setup {
    set folder [file join /tmp deck-compose-[pid]]
    file delete -force $folder
    file mkdir $folder
} -body {
    set card ".model c d_cosim simulation=\"ivlng\" sim_args=\[\"$cases/deck_part.spice\"\]"
    set text [deck::compose title [list $card] \
                  /h.spice /n.spice $folder]
    set lines [split $text \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [file readlink [file join $folder cosim3.vvp]]
} -cleanup {
    file delete -force $folder
} -result [list {.include "/h.spice"} {.include "/n.spice"} {.model c d_cosim simulation="ivlng" sim_args=["./cosim3.vvp"]} $cases/deck_part.spice]

test deck-6 {signoff's settings are read, and a missing or empty one fails by name} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DVDD} {
        set ::env($name) v-$name
    }
} -body {
    set first [dict get [deck::signoff_env] SIGNOFF_DVDD]
    set ::env(SIGNOFF_NETLIST) ""
    set second [catch {deck::signoff_env} message]
    unset ::env(SIGNOFF_HEADER)
    set third [catch {deck::signoff_env} message3]
    list $first $second $message $third $message3
} -cleanup {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DVDD} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
} -result {v-SIGNOFF_DVDD 1 {SIGNOFF_NETLIST is not set; run this bench through signoff} 1 {SIGNOFF_HEADER is not set; run this bench through signoff}}

test deck-7 {a whole-circuit bench with no deck fails before ngspice runs} -body {
    deck::run_bench $cases [dict create SIGNOFF_DIR /tmp SIGNOFF_HEADER /h SIGNOFF_NETLIST /n] no_such_bench title
} -returnCodes error -match glob -result {no deck at */benches/no_such_bench.sp}
