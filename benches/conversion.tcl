#!/usr/bin/env tclsh
# Conversion bench

set root [pwd]
source [file join $root tools deck.tcl]
source [file join $root tools linearity.tcl]
source [file join $root tools model_params.tcl]
source [file join $root tools mcs_energy.tcl]

# The deck's power window: nine whole conversions from the second sampling instant
set window_start 1549.5e-9
set window_end 10549.5e-9
set clock_period [expr {1 / 13e6}]

proc fail {message} {
    puts stderr "conversion: $message"
    exit 1
}

if {[catch {deck::signoff_env} settings]} {
    fail $settings
}
set folder [dict get $settings SIGNOFF_DIR]
set supply [dict get $settings SIGNOFF_DVDD]

# Run the whole circuit: eleven conversions from reset
puts "conversion: transistor run"
if {[catch {
    set output [deck::run_bench $root $settings conversion \
                    "squall-merge conversion: eleven conversions from reset"]
} message]} {
    fail $message
}
set measured [deck::measures $output]
foreach name {power_uw vref_uw ivref} {
    if {![dict exists $measured $name]} {
        fail "the run printed no $name"
    }
    puts "$name = [dict get $measured $name]"
}

# Report each code against the fitted line
set record [file join $folder conversion.txt]
if {[catch {exec tclsh [file join $root tools conversion_post.tcl] $record $supply} report]} {
    fail $report
}
puts $report
set handle [open [file join $folder conversion_report.txt] w]
puts $handle $report
close $handle
if {[catch {
    set table [linearity::read_table $record]
    set pairs [linearity::table_conversions $table $supply 11 $record]
} message]} {
    fail $message
}
lassign [linearity::inputs_and_codes $pairs] inputs codes

# Model codes on the same inputs, from this run's own block runs
puts "conversion: block runs for the model"
if {[catch {
    lassign [model_params::make [dict get $settings SIGNOFF_HEADER] [dict get $settings SIGNOFF_NETLIST] [file join $folder model]] parameters values
    set volts {}
    foreach pair $pairs {
        lappend volts [lindex $pair 0]
    }
    set model_codes [model_params::run_model $parameters $volts [file join $folder model]]
} message]} {
    fail $message
}
set worst 0
set number 0
foreach code $codes model_code $model_codes {
    puts [format "conversion %2d: transistors %4d, model %4d" $number $code $model_code]
    set worst [expr {max($worst, abs($code - $model_code))}]
    incr number
}
puts "model_diff_lsb = $worst"

# Vref charge over the measured window against the MCS calculation for the codes converted in it
if {[catch {
    set groups {}
    for {set group 8} {$group >= 0} {incr group -1} {
        lappend groups [dict get $values cap_p_$group]
    }
    set array [mcs::array [dict get $values vref] $groups [dict get $values cap_dummy_p] [dict get $values cap_par_p]]
    set samples [linearity::crossings $table trk [expr {0.5 * $supply}] fall]
    set conversions [lmap sample $samples code $codes {list $sample $code}]
    lassign [mcs::window_charge $array $conversions $window_start $window_end $clock_period] counted calculated
} message]} {
    fail $message
}
set charge [expr {-[dict get $measured ivref] * ($window_end - $window_start)}]
puts [format "vref_charge_pc = %.3f" [expr {$charge * 1e12}]]
puts [format "mcs_charge_pc = %.3f" [expr {$calculated * 1e12}]]
puts "mcs_conversions = $counted"
puts [format "vref_charge_err_pct = %.2f" [expr {abs($charge / $calculated - 1) * 100}]]
