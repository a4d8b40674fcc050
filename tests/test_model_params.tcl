# Model parameter tests: block-run outputs in tests/cases/ (written by gen_transitions_cases.tcl)

source [file join $::project tools model_params.tcl]

proc params_case {name} {
    file join $::project tests cases model_params_$name
}

# Figures of an ideal array: units of 20 fF, a parasitic of 2 % on p and 3 % on n
proc ideal_figures {} {
    set figures [dict create]
    foreach side {p n} parasitic {204.8 307.2} {
        set array 0.0
        foreach group {8 7 6 5 4 3 2 1 0} {
            set value [expr {20.0 * (1 << $group)}]
            dict set figures cap_${side}_${group}_ff $value
            set array [expr {$array + $value}]
        }
        dict set figures cap_${side}_d_ff 20.0
        dict set figures cap_${side}_total_ff [expr {$array + 20.0 + $parasitic}]
    }
    return $figures
}

# Figures of the threshold search, volts of plate difference at each state's threshold
proc threshold_figures {figures vcm up down} {
    dict set figures threshold_vcm_v $vcm
    dict set figures threshold_up_v $up
    dict set figures threshold_down_v $down
    dict set figures threshold_runs 12
    return $figures
}

# Held plates of a sampler with held - vcm = 0.002 + 0.99 x + 0.001 x^2 + 0.0012 x^3
proc sampler_figures {figures} {
    set index 0
    foreach level $model_params::levels {
        foreach side {p n} x [list $level [expr {-$level}]] {
            dict set figures held_${side}_$index \
                [expr {0.6 + 0.002 + 0.99 * $x + 0.001 * $x ** 2 + 0.0012 * $x ** 3}]
        }
        incr index
    }
    dict set figures integration_ns 0.5
    dict set figures decision_ns 1.2
    return [threshold_figures $figures 0 0 0]
}

test model_params-1 {a cubic through exact points is recovered} -body {
    set xs {-0.6 -0.3 0.0 0.2 0.5 0.6}
    set ys {}
    foreach x $xs {
        lappend ys [expr {0.5 - 2.0 * $x + 0.25 * $x ** 2 + 3.0 * $x ** 3}]
    }
    set result {}
    foreach value [model_params::polyfit $xs $ys 3] {
        lappend result [format %.6f $value]
    }
    set result
} -result {0.500000 -2.000000 0.250000 3.000000}

test model_params-2 {a flat 10 nV/sqrt(Hz) over 1 kHz to 1 GHz gives 316.2 uV rms} -body {
    set points [model_params::read_spectrum [params_case noise_flat.txt]]
    format %.1f [expr {[model_params::integrate_noise $points 1e3 1e9] * 1e6}]
} -result 316.2

test model_params-3 {the noise band ends between the sweep's points} -body {
    set points [model_params::read_spectrum [params_case noise_flat.txt]]
    format %.1f [expr {[model_params::integrate_noise $points 1e3 4e8] * 1e6}]
} -result 200.0

test model_params-4 {a noise band beyond the sweep fails} -body {
    model_params::integrate_noise [model_params::read_spectrum [params_case noise_flat.txt]] 1e3 2e10
} -returnCodes error -match glob -result {*outside the sweep*}

test model_params-5 {a garbled noise spectrum fails} -body {
    model_params::read_spectrum [params_case noise_garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test model_params-6 {figures are read from the log} -body {
    set figures [model_params::read_figures [params_case log.txt] {cap_p_8_ff integration_ns held_p_0}]
    list [dict get $figures cap_p_8_ff] [dict get $figures held_p_0]
} -result {5.5369450000e+03 6.0236740000e-01}

test model_params-7 {a figure missing from the log fails} -body {
    model_params::read_figures [params_case log.txt] {cap_p_8_ff decision_ns}
} -returnCodes error -match glob -result {*no decision_ns in*}

test model_params-8 {a figure that is not a number fails} -body {
    model_params::read_figures [params_case log_nan.txt] {cap_p_8_ff held_p_0}
} -returnCodes error -match glob -result {*held_p_0 is not a number*}

test model_params-9 {an ngspice error in the log fails} -body {
    model_params::read_figures [params_case log_error.txt] {cap_p_8_ff}
} -returnCodes error -match glob -result {*ngspice failed at line 3*}

test model_params-10 {a missing log fails} -body {
    model_params::read_figures [params_case absent.txt] {cap_p_8_ff}
} -returnCodes error -match glob -result {*cannot read*}

test model_params-11 {the parasitic share is taken against the whole array, each side} -body {
    set figures [ideal_figures]
    list [format %.3f [model_params::alpha_pct $figures p]] [format %.3f [model_params::alpha_pct $figures n]]
} -result {2.000 3.000}

test model_params-12 {the larger share is kept with n larger, then with p larger} -body {
    set figures [ideal_figures]
    set first [model_params::alpha_worst $figures]
    dict set figures cap_p_total_ff [expr {[dict get $figures cap_p_total_ff] + 204.8}]
    list [format %.3f $first] [format %.3f [model_params::alpha_worst $figures]]
} -result {3.000 4.000}

test model_params-13 {the sampler fit takes the n side at minus the level} -body {
    set points [model_params::read_spectrum [params_case noise_flat.txt]]
    lassign [model_params::derive [sampler_figures [ideal_figures]] {vref 1.2 vcm 0.6 temp 27} $points] \
        parameters report
    list [format %.5f [dict get $parameters sampler_0]] [format %.5f [dict get $parameters sampler_1]] \
        [format %.5f [dict get $parameters sampler_2]] [format %.5f [dict get $parameters sampler_3]] \
        [format %.6f [dict get $parameters sampler_offset_v]]
} -result {0.00200 0.99000 0.00100 0.00120 0.000000}

test model_params-14 {capacitances go to the file in farads, the parasitic less array and dummy} -body {
    set points [model_params::read_spectrum [params_case noise_flat.txt]]
    lassign [model_params::derive [sampler_figures [ideal_figures]] {vref 1.2 vcm 0.6 temp 27} $points] \
        parameters report
    list [format %.4g [dict get $parameters cap_p_8]] [format %.4g [dict get $parameters cap_dummy_n]] \
        [format %.4g [dict get $parameters cap_par_n]]
} -result {5.12e-12 2e-14 3.072e-13}

test model_params-15 {the noise band is 1 / (2 T) of the integration time} -body {
    set points [model_params::read_spectrum [params_case noise_flat.txt]]
    lassign [model_params::derive [sampler_figures [ideal_figures]] {vref 1.2 vcm 0.6 temp 27} $points] \
        parameters report
    # 10 nV/sqrt(Hz) over 1 kHz to 1 GHz
    list [format %.4g [dict get $report noise_bandwidth_hz]] [format %.1f [expr {[dict get $parameters noise_v] * 1e6}]]
} -result {1e+09 316.2}

test model_params-16 {the model bench fails when it is not run under signoff} -body {
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    set status [catch {exec tclsh [file join $::project benches model.tcl]} message]
    dict for {name value} $saved {
        set ::env($name) $value
    }
    list $status [string match "*is not set*" $message]
} -result {1 1}

test model_params-17 {a record with too few conversions fails} -body {
    model_params::read_codes [file join $::project tests cases transitions_ideal.txt] 5000
} -returnCodes error -match glob -result {*holds 4096 conversions, not 5000}

proc ideal_parameters {} {
    set points [model_params::read_spectrum [params_case noise_flat.txt]]
    lassign [model_params::derive [sampler_figures [ideal_figures]] {vref 1.2 vcm 0.6 temp 27} $points] \
        parameters
    return $parameters
}

test model_params-18 {a full DAC state moves the plates apart by the array's share of vref} -body {
    # p: 10220 fF of 10444.8 fF to vref, n: 10220 fF of 10547.2 fF to ground
    set parameters [ideal_parameters]
    list [format %.5f [model_params::dac_move $parameters up]] \
        [format %.5f [model_params::dac_move $parameters down]] \
        [format %.5f [model_params::dac_move $parameters vcm]]
} -result {1.16847 -1.16847 0.00000}

test model_params-19 {a threshold raised with p on vref gives a negative memory, and the mirror} -body {
    set parameters [ideal_parameters]
    set figures [threshold_figures {} 0.5e-3 1.5e-3 -0.5e-3]
    lassign [model_params::threshold_terms $figures $parameters] offset memory report
    set first [list [format %.4f [expr {$offset * 1e3}]] [format %.4e $memory] \
                   [format %.4f [dict get $report memory_up_lsb]] [format %.4f [dict get $report memory_bend_lsb]]]
    set figures [threshold_figures {} 0.5e-3 -0.5e-3 1.5e-3]
    lassign [model_params::threshold_terms $figures $parameters] offset memory report
    list $first [format %.4e $memory] [format %.4f [dict get $report memory_up_lsb]]
} -result {{-0.5000 -8.5582e-04 0.4267 0.0000} 8.5582e-04 -0.4267}

test model_params-20 {what the straight line leaves of the full states is reported} -body {
    set parameters [ideal_parameters]
    set figures [threshold_figures {} 0.25e-3 1.5e-3 -0.5e-3]
    lassign [model_params::threshold_terms $figures $parameters] offset memory report
    list [format %.4f [dict get $report memory_bend_lsb]] [format %.4f [dict get $report comparator_offset_lsb]]
} -result {0.1067 -0.1067}

test model_params-21 {a missing threshold fails} -body {
    set parameters [ideal_parameters]
    model_params::threshold_terms [dict remove [threshold_figures {} 0 1e-3 -1e-3] threshold_down_v] $parameters
} -returnCodes error -match glob -result {*no threshold_down_v*}

test model_params-22 {a threshold search that found no bracket fails the block runs} -body {
    model_params::read_figures [params_case log_no_bracket.txt] {threshold_vcm_v threshold_up_v}
} -returnCodes error -match glob -result {*no bracket of the threshold in state up*}

test model_params-23 {up drives p's vref and n's ground lines, down the other two} -body {
    set text [model_params::threshold_circuit /header.spice [params_case netlist.spice] /kit.spice]
    set lines {}
    foreach line {rp8 gn8 gp8 rn8 rp0 gn0 gp0 rn0} {
        regexp -line "^xb$line (\\S+) " $text -> source
        lappend lines $source
    }
    set lines
} -result {up_s up_s down_s down_s up_s up_s down_s down_s}

test model_params-24 {the threshold circuit needs the DAC drivers in the netlist} -body {
    model_params::threshold_circuit /header.spice [params_case netlist_no_dacdrv.spice] /kit.spice
} -returnCodes error -match glob -result {*no sq_dacdrv128 in*}

test model_params-24b {the threshold circuit needs every driver size that the core places} -body {
    model_params::threshold_circuit /header.spice [params_case netlist_no_dacdrv2.spice] /kit.spice
} -returnCodes error -match glob -result {*no sq_dacdrv2 in*}

test model_params-25 {the search steps in this corner's LSB and starts down from the mirror} -body {
    set text [model_params::threshold_control {vdd 1.8 dvdd 1.8 vref 1.25 vcm 0.625 temp 27}]
    list [expr {[string first "* 0.00244140625\n" $text] >= 0}] [regexp -line {^alter vup dc=1.8$} $text] \
        [regexp -line {^let mirror = 2 \* \$threshold_vcm - \$threshold_up$} $text] \
        [llength [regexp -all -inline -line {^\* State \S+$} $text]]
} -result {1 1 1 3}

# Model runs on a parameter file of ideal 21.6 fF units, written under build/
set model_folder [file join $::project build tests model_params]

proc memory_codes {memory} {
    file mkdir $::model_folder
    set path [file join $::model_folder memory.txt]
    set channel [open $path w]
    puts $channel "offset_v 0\nmemory_v $memory\nnoise_v 0\nktc_scale 0"
    close $channel
    model_params::run_model $path {0.4693359375 -0.4693359375} $::model_folder
}

test model_params-26 {a memory of -0.01 lifts a code 200 LSB above zero by 2, and the mirror} -body {
    list [memory_codes 0.0] [memory_codes -0.01] [memory_codes 0.01]
} -result {{711 312} {713 310} {709 314}}

test model_params-27 {the threshold runs read the outputs at least 7 ns after the clock has fallen} -body {
    set text [model_params::threshold_control {vdd 1.8 dvdd 1.8 vref 1.25 vcm 0.625 temp 27}]
    regexp -line {^\s*meas tran out_p find v\(outp\) at=([0-9.]+)n$} $text -> read_at
    regexp -line {^\s*tran 0.05n ([0-9.]+)n } $text -> stop
    list [expr {$read_at - [lindex $model_params::threshold_clock 1] >= 7.0}] [expr {$read_at < $stop}]
} -result {1 1}

test model_params-28 {the held plates are read within 1 ns before the first decision, half a 13 MHz clock after the sample} -body {
    set half_clock [expr {0.5e9 / 13e6}]
    set delay $model_params::read_delay
    list [expr {$delay < $half_clock}] [expr {$delay > $half_clock - 1.0}]
} -result {1 1}

test model_params-29 {the comparator integration run integrates with gear} -body {
    set text [model_params::comparator_circuit /header.spice /cells.spice /kit.spice]
    regexp -line {^\.options method=gear$} $text
} -result 1
