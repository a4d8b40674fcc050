#!/usr/bin/env tclsh
# Whole-circuit sine bench

set root [pwd]
source [file join $root tools deck.tcl]
source [file join $root tools linearity.tcl]
source [file join $root tools model_params.tcl]
source [file join $root tools spectrum.tcl]

set count 64
set signal_bin 31

proc fail {message} {
    puts stderr "sine: $message"
    exit 1
}

if {[catch {deck::signoff_env} settings]} {
    fail $settings
}
set folder [dict get $settings SIGNOFF_DIR]
set supply [dict get $settings SIGNOFF_DVDD]

# Run the whole circuit on the sine
puts "sine: transistor run, $count conversions"
if {[catch {
    deck::run_bench $root $settings sine "squall-merge whole-circuit sine"
    set record [file join $folder sine.txt]
    set table [linearity::read_table $record]
    set codes [lmap pair [linearity::table_conversions $table $supply $count $record] {
        lindex $pair 1
    }]
    set samples [lrange [linearity::crossings $table trk [expr {0.5 * $supply}] fall] 0 [expr {$count - 1}]]
} message]} {
    fail $message
}

# Find the instant whose input the transistors held, so that the model and the ideal quantiser
# see the same inputs. The top plates track through the source and switch resistance, so the
# held value is the input of a few ns before trk falls; the sine moves up to 1.5 LSB a ns.
if {[catch {
    set delays [lmap step [lsearch -all [lrepeat 201 x] x] {expr {($step - 100) * 0.1e-9}}]
    lassign [linearity::sample_delay $table $samples $codes $delays] delay rms
    set volts [linearity::inputs_at $table [lmap sample $samples {expr {$sample + $delay}}]]
} message]} {
    fail $message
}
puts [format "sample_delay_ns = %.2f" [expr {$delay * 1e9}]]
puts [format "line_rms_lsb = %.3f" $rms]

# Model codes on the same sampled inputs, noise off, from this run's own block runs
puts "sine: block runs for the model"
if {[catch {
    lassign [model_params::make [dict get $settings SIGNOFF_HEADER] [dict get $settings SIGNOFF_NETLIST] [file join $folder model]] parameters
    set model_codes [model_params::run_model $parameters $volts [file join $folder model]]
    set ideal_codes [lmap input $volts {linearity::ideal_code $input}]
} message]} {
    fail $message
}

# Keep each conversion for a look at what costs the SNDR
set channel [open [file join $folder sine_codes.txt] w]
puts $channel "input_v transistors model ideal"
set worst 0
foreach input $volts code $codes model_code $model_codes ideal_code $ideal_codes {
    puts $channel [format "%.6f %d %d %d" $input $code $model_code $ideal_code]
    set worst [expr {max($worst, abs($code - $model_code))}]
}
close $channel

# Compare the three spectra
if {[catch {
    set transistors [spectrum::analyse $codes $signal_bin]
    set model [spectrum::analyse $model_codes $signal_bin]
    set ideal [spectrum::analyse $ideal_codes $signal_bin]
} message]} {
    fail $message
}
puts [format "sndr_db = %.3f" [dict get $transistors sndr_db]]
puts [format "sfdr_db = %.3f" [dict get $transistors sfdr_db]]
puts [format "model_sndr_db = %.3f" [dict get $model sndr_db]]
puts [format "ideal_sndr_db = %.3f" [dict get $ideal sndr_db]]
puts [format "model_sndr_diff_db = %.3f" [expr {abs([dict get $transistors sndr_db] - [dict get $model sndr_db])}]]
puts "model_code_diff_max = $worst"
puts "codes_min = [tcl::mathfunc::min {*}$codes]"
puts "codes_max = [tcl::mathfunc::max {*}$codes]"
