# Routed controller timing at one corner
foreach name {STA_LIBERTY STA_ODB STA_SPEF STA_SDC STA_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}
foreach name {STA_LIBERTY STA_ODB STA_SPEF STA_SDC} {
    if {![file readable $::env($name)]} {
        puts stderr "sta: cannot read $::env($name)"
        exit 1
    }
}

# Load the routed block with its extracted wires
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Report the worst paths, then the two figures
puts "corner $::env(STA_CORNER)"
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
