#!/usr/bin/env tclsh
# Model bench: block runs at this corner and draw, then the real-number model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_params.tcl]
source [file join $root tools transitions.tcl]
source [file join $root tools spectrum.tcl]

# Record lengths: a coherent sine of 1024 conversions in bin 511, and a ramp of 32 samples an
# LSB from -1.25 to 1.25 V, past both ends of the range
set sine_count 1024
set sine_bin 511
set sine_level_dbfs -0.5
set ramp_start -1.25
set ramp_stop 1.25
set ramp_count [expr {int(round(($ramp_stop - $ramp_start) / (2.4 / 1024) * 32)) + 1}]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run under signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed $env(SIGNOFF_SEED)
}

# Run the block runs and write the parameter file
puts "model: block runs in [file join $folder blocks]"
if {[catch {model_params::make $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $folder blocks]} result]} {
    fail $result
}
lassign $result parameter_file values figures
puts "model: parameters in $parameter_file"

# Compile the controller and the model
if {[catch {model_params::compile $folder} image]} {
    fail $image
}

# Run the ramp without noise for DNL and INL
puts "model: ramp of $ramp_count conversions, noise off"
set ramp_record [file join $folder model_ramp.txt]
set plusargs [list mode=ramp count=$ramp_count start=$ramp_start stop=$ramp_stop model_quiet]
if {[catch {model_params::simulate $image $parameter_file $plusargs $ramp_record $ramp_count} message]} {
    fail $message
}
if {[catch {transitions::analyse [transitions::read_record $ramp_record]} linearity]} {
    fail $linearity
}
transitions::write_table [file join $folder model_dnl_inl.txt] $linearity

# Run the sine with kT/C and comparator noise
puts "model: sine of $sine_count conversions in bin $sine_bin at $sine_level_dbfs dBFS, seed $seed"
set sine_record [file join $folder model_sine.txt]
set plusargs [list mode=sine count=$sine_count bin=$sine_bin level_dbfs=$sine_level_dbfs model_seed=$seed]
if {[catch {model_params::simulate $image $parameter_file $plusargs $sine_record $sine_count} pairs]} {
    fail $pairs
}
set codes {}
foreach {input code} $pairs {
    lappend codes $code
}
if {[catch {spectrum::analyse $codes $sine_bin} spectrum]} {
    fail $spectrum
}

# Write the spectrum in dBFS, a full-scale sine being 512 codes in amplitude
set channel [open [file join $folder model_spectrum.txt] w]
puts $channel "bin dbfs"
set bin 0
foreach power [spectrum::bin_powers $codes] {
    if {$bin > 0} {
        puts $channel [format "%d %.3f" $bin [expr {10.0 * log10(max($power, 1e-30) / (512.0 ** 2 / 2.0))}]]
    }
    incr bin
}
close $channel

# Print the figures
puts "model: comparator noise is an estimate from .noise on the integrating input pair"
puts [format "sndr_db = %.3f" [dict get $spectrum sndr_db]]
puts [format "sfdr_db = %.3f" [dict get $spectrum sfdr_db]]
puts [format "enob = %.3f" [dict get $spectrum enob]]
puts [format "dnl_lsb = %.5f" [dict get $linearity dnl_lsb]]
puts "dnl_peak_code = [dict get $linearity dnl_peak_code]"
puts [format "inl_lsb = %.5f" [dict get $linearity inl_lsb]]
puts "inl_peak_code = [dict get $linearity inl_peak_code]"
puts "missing_codes = [dict get $linearity missing]"
puts [format "alpha_pct = %.3f" [model_params::alpha_worst $figures]]
puts [format "sampler_gain = %.5f" [dict get $values sampler_1]]
puts [format "comparator_noise_uv = %.1f" [expr {[dict get $values noise_v] * 1e6}]]
puts [format "comparator_offset_lsb = %.5f" [dict get $figures comparator_offset_lsb]]
puts [format "memory_up_lsb = %.4f" [dict get $figures memory_up_lsb]]
puts [format "memory_down_lsb = %.4f" [dict get $figures memory_down_lsb]]
puts [format "memory_bend_lsb = %.4f" [dict get $figures memory_bend_lsb]]
