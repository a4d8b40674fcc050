# Block runs and parameter file of the real-number model

namespace eval model_params {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable groups {8 7 6 5 4 3 2 1 0}

    # Sampler levels, volts from vcm on the p side. The n side takes the mirror, so that the
    # two sides cover the range between them.
    variable levels {0.0 0.2 0.4 0.6}

    # Sampler run, ns: track from track_start, sample at sample_time and read the held plates
    # read_delay later, just before the first decision of a conversion, which comes half a
    # 13 MHz clock (38.5 ns) after the sample. The comparator's cancel node rises up to 35 ns
    # after en (ss_hot, drawn comparator) and moves the plates by 0.7 % of the input, so an
    # earlier reading misses that move (doc/notes/model-sampler-read.rst).
    variable track_start 20.0
    variable sample_time 251.0
    variable read_delay 38.0

    # Capacitance ramp, ns and volts from vcm, read over the middle once the 50 ohm source
    # has settled
    variable ramp {20.0 270.0 0.5}
    variable ramp_window {45.0 245.0}

    # Comparator clock fall, ns, and noise sweep, Hz. The noise is integrated from the sweep's
    # start, the lowest bin of a record of 1024 conversions at 1 MS/s.
    variable clock_fall 20.0
    variable noise_sweep {1e3 1e10}

    variable kit_cells {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__conb_1}

    # Threshold search, ns and LSB. The readout is taken at a latch common level of 0.4 avdd,
    # because at 0.3 V it sat 0.06 LSB from the decisions' threshold in a full DAC state at tt.
    # The outputs are read 0.5 ns before the stop. The NOR latch starts from its balanced point
    # in these runs, and at ss, 85 C, 1.7 V a residue of 0.015 LSB left it settled only 4.6 ns
    # after ck fell (doc/notes/model-threshold-window.rst); a stop at 10 ns leaves 7.5 ns.
    variable threshold_clock {0.2 2.2}
    variable threshold_stop 10.0
    variable threshold_read 0.4
    variable threshold_first 0.5
    variable threshold_tolerance 0.015
    variable threshold_tries 16
    variable threshold_bias 1e6

    # DAC states of the threshold search: none moved, every pair with p on vref and n on
    # ground, and the mirror
    variable threshold_states {vcm up down}
}

# Copy the kit's standard cells that the block runs use into a file of their own
proc model_params::copy_kit_cells {path} {
    global env
    variable kit_cells
    if {![info exists env(PDK_ROOT)]} {
        error "model_params: PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $library]} {
        error "model_params: no kit cell library at $library"
    }
    set channel [open $library]
    set lines [split [read $channel] \n]
    close $channel

    set text ""
    foreach name $kit_cells {
        set start [lsearch -regexp $lines "^\\.subckt $name "]
        if {$start < 0} {
            error "model_params: $name is not in $library"
        }
        set end [lsearch -start $start -regexp $lines {^\.ends}]
        append text [join [lrange $lines $start $end] \n] \n\n
    }
    write_file $path $text
}

proc model_params::read_file {path} {
    if {![file readable $path]} {
        error "model_params: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model_params::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy of the netlist's comparator with its drains brought out as ports
# The devices are the netlist's own lines, so a mismatch run draws them as in every other
# comparator of the run. Only the port list changes.
proc model_params::open_comparator {netlist path} {
    set lines [split [read_file $netlist] \n]
    set start [lsearch -regexp $lines {^\.subckt sq_comparator\s}]
    if {$start < 0} {
        error "model_params: no sq_comparator in $netlist"
    }
    set end [lsearch -start $start -regexp $lines {^\.ends}]
    set body [lrange $lines [expr {$start + 1}] $end]
    set header [lindex $lines $start]
    if {![regexp {^\.subckt sq_comparator inp inn ck en outp outn avdd avss\s*$} $header]} {
        error "model_params: unexpected comparator ports in $netlist: $header"
    }
    set text ".subckt sq_comparator_open inp inn ck en outp outn avdd avss drainp drainn\n"
    append text [join $body \n] \n
    write_file $path $text
}

# Top-plate wire load that the core netlist estimates, as written there (e.g. 30f)
proc model_params::top_wire_load {} {
    variable root
    set path [file join $root spice sq_core.spice]
    if {![regexp -line {^cwtp\s+topp\s+avss\s+(\S+)\s*$} [read_file $path] -> value]} {
        error "model_params: no top-plate wire load (cwtp) in $path"
    }
    return $value
}

# Piecewise-linear source text from time (ns) and value pairs
proc model_params::pwl {pairs} {
    set points {}
    foreach {time value} $pairs {
        lappend points "${time}n" $value
    }
    return "pwl([join $points { }])"
}

proc model_params::circuit_head {title header netlist kit_file} {
    set text "$title\n\n.include $header\n.include $netlist\n.include $kit_file\n\n"
    append text "* supplies and ties\n"
    append text "vavdd avdd 0 {vdd}\nvdvdd dvdd 0 {dvdd}\nvvcm vcm 0 {vcm}\n"
    append text "xtie 0 0 dvdd dvdd tie_hi tie_lo sky130_fd_sc_hd__conb_1\n\n"
    return $text
}

# Both arrays with their off samplers, the comparator between decisions and the wiring
proc model_params::capacitance_circuit {header netlist kit_file} {
    variable groups
    variable ramp
    set wire [top_wire_load]
    lassign $ramp start end swing
    set low "{vcm-$swing}"
    set high "{vcm+$swing}"

    set d [circuit_head "squall-merge model parameters: top-plate capacitances" $header $netlist $kit_file]
    append d "* Ramp the two top plates apart; each bottom plate goes to vcm through an ammeter\n"
    append d "vcap_p cap_p_s 0 [pwl [list 0 $low $start $low $end $high]]\n"
    append d "vcap_n cap_n_s 0 [pwl [list 0 $high $start $high $end $low]]\n"
    append d "rcap_p cap_p_s cap_p 50\nrcap_n cap_n_s cap_n 50\n"
    foreach side {p n} {
        set bottoms {}
        foreach group [concat $groups d] {
            append d "vb$side$group b$side$group vcm 0\n"
            lappend bottoms b$side$group
        }
        append d "xarray_$side cap_$side [join $bottoms { }] 0 sq_cdac\n"
        append d "rsource_$side vcm in_$side 100\n"
        append d "xsampler_$side in_$side cap_$side tie_lo avdd 0 sq_bootstrap\n"
        append d "cwire_$side cap_$side 0 $wire\n"
    }
    append d "* en and ck high: the comparator in reset, as while the DAC steps\n"
    append d "xcomparator cap_p cap_n tie_hi tie_hi out_p out_n avdd 0 sq_comparator\n"
    append d ".end\n"
    return $d
}

# A pair of samplers on their own arrays for each level, loaded by a comparator
proc model_params::sampler_circuit {header netlist kit_file} {
    variable levels
    variable track_start
    variable sample_time
    set wire [top_wire_load]
    set edge 0.1

    set d [circuit_head "squall-merge model parameters: sampler transfer" $header $netlist $kit_file]
    append d "* Tighten reltol: the sampler's distortion is tens of uV on a 1.2 V plate\n"
    append d ".options reltol=1e-5\n\n"
    append d "* Track, then sample; en rises with the sample\n"
    set trk [pwl [list 0 0 $track_start 0 [expr {$track_start + $edge}] "{dvdd}" \
                     $sample_time "{dvdd}" [expr {$sample_time + $edge}] 0]]
    set en [pwl [list 0 0 $sample_time 0 [expr {$sample_time + $edge}] "{dvdd}"]]
    append d "vtrk trk_s 0 $trk\nven en_s 0 $en\n"
    set index 0
    foreach level $levels {
        set x [format %.3f $level]
        append d "* level $index, $x V on p and the mirror on n\n"
        append d "vin_p$index src_p$index 0 {vcm+$x}\nvin_n$index src_n$index 0 {vcm-$x}\n"
        append d "rin_p$index src_p$index in_p$index 100\nrin_n$index src_n$index in_n$index 100\n"
        append d "xbtrk$index trk_s 0 0 dvdd dvdd trk$index sky130_fd_sc_hd__buf_4\n"
        append d "xben$index en_s 0 0 dvdd dvdd en$index sky130_fd_sc_hd__buf_2\n"
        foreach side {p n} {
            append d "xsampler_$side$index in_$side$index top_$side$index trk$index avdd 0 sq_bootstrap\n"
            append d "xarray_$side$index top_$side$index [lrepeat 10 vcm] 0 sq_cdac\n"
            append d "cwire_$side$index top_$side$index 0 $wire\n"
        }
        append d "xcomparator$index top_p$index top_n$index tie_hi en$index out_p$index out_n$index avdd 0 sq_comparator\n"
        incr index
    }
    append d ".end\n"
    return $d
}

# One decision near balance, for the integration time of the drains
proc model_params::comparator_circuit {header netlist kit_file} {
    variable clock_fall
    set d [circuit_head "squall-merge model parameters: comparator integration" $header $netlist $kit_file]
    append d "* Integrate with gear, because the trapezoidal rule stalled on the clock buffer's\n"
    append d "* output in 2 of 20 mismatch draws of the drawn comparator\n"
    append d ".options method=gear\n"
    append d "* Clock through the clock buffer, falling once\n"
    set clock [pwl [list 0 "{dvdd}" [expr {$clock_fall - 1.0}] "{dvdd}" [expr {$clock_fall + 1.0}] 0]]
    append d "vclk clk_s 0 $clock\nrclk clk_s clk 50\n"
    append d "xckbuf clk ck avdd 0 sq_clkbuf\ncwck ck 0 20f\n"
    append d "* Half an LSB apart, through 100 ohm onto 10 pF each\n"
    append d "vin_p src_p 0 {vcm+0.5*2.4/1024/2}\nvin_n src_n 0 {vcm-0.5*2.4/1024/2}\n"
    append d "rin_p src_p in_p 100\nrin_n src_n in_n 100\n"
    append d "xhold_p in_p 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70\n"
    append d "xhold_n in_n 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70\n"
    append d "xcomparator in_p in_n ck tie_hi out_p out_n avdd 0 sq_comparator\n"
    append d "xload_p out_p 0 0 dvdd dvdd outl_p sky130_fd_sc_hd__buf_2\n"
    append d "xload_n out_n 0 0 dvdd dvdd outl_n sky130_fd_sc_hd__buf_2\n"
    append d ".end\n"
    return $d
}

# The evaluating comparator with its drains held at mid-integration
# While the drains integrate, the pair is saturated and the cross-coupled devices are off.
# A DC operating point cannot hold that state, so the open copy's drains are biased through
# 1 MH, which leaves them integrating on their own capacitance above a few kHz.
proc model_params::noise_circuit {header open_cell kit_file} {
    set d [circuit_head "squall-merge model parameters: comparator noise" $header $open_cell $kit_file]
    append d "* Select the sparse solver, because KLU refuses .noise\n"
    append d ".options sparse\n"
    append d "vnoise noise_in 0 dc {vcm} ac 1\n"
    append d "vdrain drain_bias 0 {vdd/4}\n"
    append d "lbias_p drain_bias drain_p 1e6\nlbias_n drain_bias drain_n 1e6\n"
    append d "xcomparator noise_in vcm tie_lo tie_hi out_p out_n avdd 0 drain_p drain_n sq_comparator_open\n"
    append d ".end\n"
    return $d
}

# The whole analog core with its DAC held in one state and its top plates biased apart
# The plates hang on 1 Mohm from the bias sources, so they float for the few ns of a decision
# and the pair's kick meets the bottom-plate switches as in a conversion. The source up drives
# every pair's p vref and n ground lines, and down the other two.
proc model_params::threshold_circuit {header netlist kit_file} {
    variable root
    variable groups
    variable threshold_clock
    variable threshold_bias
    set core [file join $root spice sq_core.spice]
    if {![file readable $core]} {
        error "model_params: cannot read $core"
    }

    # Check that the bench lists every driver cell that the core places
    set drivers [lsort -unique [regexp -all -line -inline {sq_dacdrv\w*$} [read_file $core]]]
    if {$drivers eq ""} {
        error "model_params: no sq_dacdrv cell placed in $core"
    }
    set text [read_file $netlist]
    foreach driver $drivers {
        if {![regexp -line "^\\.subckt $driver\\s" $text]} {
            error "model_params: no $driver in $netlist; the bench must list it among its cells"
        }
    }
    lassign $threshold_clock fall_start fall_end

    set d [circuit_head "squall-merge model parameters: comparator threshold" $header $netlist $kit_file]
    append d ".include $core\n\n"
    append d "* Select KLU, which runs this circuit faster than the sparse solver\n.options klu\n\n"
    append d "* Sources of the core as in a conversion\n"
    append d "vvref vref_s 0 {vref}\nrvref vref_s vref 50\n"
    append d "rvcm_core vcm vcm_core 200\n"
    append d "vclk clk_s 0 [pwl [list 0 "{dvdd}" $fall_start "{dvdd}" $fall_end 0]]\nrclk clk_s clk 50\n"
    append d "rin_p vcm_core in_p 100\nrin_n vcm_core in_n 100\n\n"
    append d "* Plate bias\n"
    append d "vbias_p bias_p vcm 0\nvbias_n bias_n vcm 0\n"
    append d "rbias_p bias_p xcore.topp $threshold_bias\nrbias_n bias_n xcore.topn $threshold_bias\n\n"
    append d "* DAC state through kit buffers\n"
    append d "vup up_s 0 0\nvdown down_s 0 0\n"
    set lines {rp {} gp {} rn {} gn {}}
    foreach group $groups {
        foreach line {rp gn} {
            append d "xb$line$group up_s 0 0 dvdd dvdd $line$group sky130_fd_sc_hd__buf_2\n"
            dict lappend lines $line $line$group
        }
        foreach line {gp rn} {
            append d "xb$line$group down_s 0 0 dvdd dvdd $line$group sky130_fd_sc_hd__buf_2\n"
            dict lappend lines $line $line$group
        }
    }
    append d "\n* Core, en high and trk low, its outputs and ck loaded by kit cells\n"
    append d "xcore in_p in_n vref vcm_core clk ck tie_lo tie_hi\n"
    foreach pair {{rp gp} {rn gn}} {
        append d "+ [join [dict get $lines [lindex $pair 0]] { }] [join [dict get $lines [lindex $pair 1]] { }]\n"
    }
    append d "+ outp outn avdd 0 sq_core\n"
    append d "xloutp outp 0 0 dvdd dvdd outp_l sky130_fd_sc_hd__buf_2\n"
    append d "xloutn outn 0 0 dvdd dvdd outn_l sky130_fd_sc_hd__buf_2\n"
    append d "xlck ck 0 0 dvdd dvdd ck_l sky130_fd_sc_hd__buf_2\n"
    append d ".end\n"
    return $d
}

# Control text of the threshold search in the DAC states
# Each try decides on a pair of plate differences, and the state's highest low and lowest high
# decision bound the threshold. Until both sides are found, the latch readout's secant places
# the next pair, and a pair that misses is followed by one a doubling step further on. Once they
# are, each pair straddles the middle of the bracket: in a mismatch draw the kick can bias the
# readout by a fraction of an LSB, and a secant step inside the bracket then stalled the search.
# Decisions that cross over by less than four spans (0.12 LSB) are taken as the threshold at
# their mean: one draw at tt decided high 0.03 LSB below a low decision.
proc model_params::threshold_control {corner} {
    variable threshold_clock
    variable threshold_stop
    variable threshold_read
    variable threshold_first
    variable threshold_tolerance
    variable threshold_tries
    variable threshold_states
    set lsb [expr {2.0 * [dict get $corner vref] / 1024}]
    set dvdd [dict get $corner dvdd]
    set half_supply [expr {0.5 * [dict get $corner vdd]}]
    set read_level [expr {$threshold_read * [dict get $corner vdd]}]
    set plate_time [expr {0.5 * [lindex $threshold_clock 0]}]
    set out_time [expr {$threshold_stop - 0.5}]
    set tolerance $threshold_tolerance
    set span [expr {2.05 * $tolerance}]

    set d "* Comparator threshold in each DAC state, from single decisions on the floating plates\n"
    append d "source threshold.cir\n"
    append d "save v(ck) v(outp) v(outn) v(xcore.topp) v(xcore.topn) v(xcore.xcmp.latchp) v(xcore.xcmp.latchn)\n"
    append d "set threshold_runs = 0\n"
    foreach state $threshold_states {
        set up [expr {$state eq "up" ? $dvdd : 0}]
        set down [expr {$state eq "down" ? $dvdd : 0}]
        append d "\n* State $state\n"
        append d "alter vup dc=$up\nalter vdown dc=$down\n"
        switch $state {
            vcm {
                append d "set centre = 0\nset half = $threshold_first\n"
            }
            up {
                append d "set centre = \"\$threshold_vcm\"\nset half = $threshold_first\n"
            }
            down {
                append d "let mirror = 2 * \$threshold_vcm - \$threshold_up\n"
                append d "set centre = \"\$&mirror\"\nset half = $tolerance\n"
            }
        }
        append d "set low_x = -1e9\nset low_r = 0\nset high_x = 1e9\nset high_r = 0\n"
        append d "set step = [expr {2 * $tolerance}]\nset tries = 0\nset found = 0\n"
        append d "while \$found eq 0\n"

        append d "  * Decide on both sides of the centre\n"
        append d "  foreach side -1 1\n"
        append d "    let vx = (\$centre + \$side * \$half) * $lsb\n"
        append d "    let bias_p = vx / 2\n    let bias_n = -vx / 2\n"
        append d "    alter vbias_p dc=\$&bias_p\n    alter vbias_n dc=\$&bias_n\n"
        append d "    tran 0.05n ${threshold_stop}n 0 0.1n\n"
        append d "    let runs = \$threshold_runs + 1\n    set threshold_runs = \"\$&runs\"\n"
        append d "    let latch_cm = (v(xcore.xcmp.latchp) + v(xcore.xcmp.latchn)) / 2\n"
        append d "    let latch_diff = v(xcore.xcmp.latchp) - v(xcore.xcmp.latchn)\n"
        append d "    meas tran ck_fall when v(ck)=$half_supply fall=1\n"
        append d "    meas tran latch_read find latch_diff when latch_cm=$read_level rise=1 td=ck_fall\n"
        append d "    meas tran plate_p find v(xcore.topp) at=${plate_time}n\n"
        append d "    meas tran plate_n find v(xcore.topn) at=${plate_time}n\n"
        append d "    meas tran out_p find v(outp) at=${out_time}n\n"
        append d "    meas tran out_n find v(outn) at=${out_time}n\n"
        append d "    if abs(out_p - out_n) lt $half_supply\n"
        append d "      echo \"Error: no decision in state $state at \$&vx V\"\n      quit\n    end\n"
        append d "    let residue = (plate_p - plate_n) / $lsb\n    let read_mv = latch_read * 1000\n"
        append d "    let decision = out_p gt out_n\n"
        append d "    echo \"threshold $state: residue \$&residue LSB, readout \$&read_mv mV, decision \$&decision\"\n"
        append d "    if \$side eq -1\n"
        append d "      set pair_low_x = \"\$&residue\"\n      set pair_low_r = \"\$&read_mv\"\n"
        append d "    else\n"
        append d "      set pair_high_x = \"\$&residue\"\n      set pair_high_r = \"\$&read_mv\"\n"
        append d "    end\n"
        append d "    if (decision eq 0) and (residue gt \$low_x)\n"
        append d "      set low_x = \"\$&residue\"\n      set low_r = \"\$&read_mv\"\n    end\n"
        append d "    if (decision eq 1) and (residue lt \$high_x)\n"
        append d "      set high_x = \"\$&residue\"\n      set high_r = \"\$&read_mv\"\n    end\n"
        append d "  end\n"

        append d "  * Stop on a narrow bracket, else place the next pair\n"
        append d "  let count = \$tries + 1\n  set tries = \"\$&count\"\n"
        append d "  let low_x = \$low_x\n  let high_x = \$high_x\n  let low_r = \$low_r\n  let high_r = \$high_r\n"
        append d "  let have_low = low_x gt -1e8\n  let have_high = high_x lt 1e8\n"
        append d "  if have_low and have_high and (low_x - high_x gt [expr {4 * $span}])\n"
        append d "    echo \"Error: decisions out of order in state $state\"\n    quit\n  end\n"
        append d "  if have_low and have_high and (high_x - low_x le $span)\n"
        append d "    let threshold = (low_x + high_x) / 2\n"
        append d "    if (low_r lt 0) and (high_r gt 0) and (high_x gt low_x)\n"
        append d "      let threshold = low_x - low_r * (high_x - low_x) / (high_r - low_r)\n    end\n"
        append d "    set found = 1\n"
        append d "  else\n"
        append d "    if \$tries ge $threshold_tries\n"
        append d "      echo \"Error: no bracket of the threshold in state $state after \$tries tries\"\n"
        append d "      quit\n    end\n"
        append d "    let pair_slope = (\$pair_high_r - \$pair_low_r) / (\$pair_high_x - \$pair_low_x)\n"
        append d "    let secant = \$pair_low_x - \$pair_low_r / pair_slope\n"
        append d "    if have_low and have_high\n"
        append d "      let next = (low_x + high_x) / 2\n"
        append d "      let next = min(max(next, low_x + $tolerance), high_x - $tolerance)\n"
        append d "    else\n"
        append d "      if have_low\n        let next = low_x + \$step\n"
        append d "        if pair_slope gt 0\n          let next = max(next, secant)\n        end\n"
        append d "      else\n        let next = high_x - \$step\n"
        append d "        if pair_slope gt 0\n          let next = min(next, secant)\n        end\n"
        append d "      end\n"
        append d "      let doubled = 2 * \$step\n      set step = \"\$&doubled\"\n"
        append d "    end\n"
        append d "    set centre = \"\$&next\"\n    set half = $tolerance\n"
        append d "  end\nend\n"
        append d "set threshold_$state = \"\$&threshold\"\n"
        append d "let threshold_${state}_v = threshold * $lsb\nprint threshold_${state}_v\n"
    }
    append d "let threshold_runs = \$threshold_runs\nprint threshold_runs\n"
    return $d
}

# Control script that runs the five circuits in one ngspice session
proc model_params::control_deck {corner} {
    variable groups
    variable levels
    variable ramp
    variable ramp_window
    variable sample_time
    variable read_delay
    variable clock_fall
    variable noise_sweep

    lassign $ramp ramp_start ramp_end swing
    set slope [expr {2.0 * $swing / (($ramp_end - $ramp_start) * 1e-9)}]
    lassign $ramp_window from to
    set read_time [expr {$sample_time + $read_delay}]

    set d "squall-merge model parameters: block runs at one corner and draw\n\n.control\n"
    append d "set wr_vecnames\nset wr_singlescale\nset numdgt=10\n\n"

    append d "* Group capacitances, fF, from the average bottom-plate currents of the ramp\n"
    append d "source capacitance.cir\n"
    set saves {i(vcap_p) i(vcap_n)}
    foreach side {p n} {
        foreach group [concat $groups d] {
            lappend saves i(vb$side$group)
        }
    }
    append d "save [join $saves { }]\n"
    append d "tran 1n ${ramp_end}n\n"
    foreach side {p n} sign {1 -1} {
        foreach group [concat $groups d] {
            append d "meas tran i_$side$group avg i(vb$side$group) from=${from}n to=${to}n\n"
            append d "let cap_${side}_${group}_ff = $sign * i_$side$group / $slope * 1e15\n"
            append d "print cap_${side}_${group}_ff\n"
        }
        append d "meas tran i_top_$side avg i(vcap_$side) from=${from}n to=${to}n\n"
        append d "let cap_${side}_total_ff = -1 * $sign * i_top_$side / $slope * 1e15\n"
        append d "print cap_${side}_total_ff\n"
    }
    append d "destroy all\n\n"

    append d "* Held plates before the first decision\n"
    append d "source sampler.cir\n"
    set saves {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend saves v(top_p$index) v(top_n$index)
    }
    append d "save [join $saves { }]\n"
    append d "tran 1n [expr {$read_time + 5.0}]n\n"
    for {set index 0} {$index < [llength $levels]} {incr index} {
        foreach side {p n} {
            append d "meas tran top_$side$index find v(top_$side$index) at=${read_time}n\n"
            append d "let held_${side}_$index = top_$side$index\n"
            append d "print held_${side}_$index\n"
        }
    }
    append d "destroy all\n\n"

    append d "* Integration: the drains' common level from 10 to 50 % of avdd, extended to the whole rise\n"
    append d "source comparator.cir\n"
    append d "save v(avdd) v(ck) v(xcomparator.drainp) v(xcomparator.drainn) v(xcomparator.latchp) v(xcomparator.latchn)\n"
    append d "tran 0.01n [expr {$clock_fall + 10.0}]n\n"
    append d "let drain_cm = (v(xcomparator.drainp) + v(xcomparator.drainn)) / 2\n"
    append d "let level_low = 0.1 * v(avdd)\[0\]\nlet level_high = 0.5 * v(avdd)\[0\]\n"
    append d "meas tran drain_low when drain_cm=level_low rise=1 td=${clock_fall}n\n"
    append d "meas tran drain_high when drain_cm=level_high rise=1 td=${clock_fall}n\n"
    append d "let integration_ns = (drain_high - drain_low) / 0.8 * 1e9\n"
    append d "print integration_ns\n"
    append d "* Decision: the latch nodes half avdd apart, whichever way the draw's offset takes them\n"
    append d "let latch_split = abs(v(xcomparator.latchp) - v(xcomparator.latchn))\n"
    append d "meas tran ck_fall when v(ck)=level_high fall=1 td=[expr {$clock_fall - 5.0}]n\n"
    append d "meas tran latch_time when latch_split=level_high rise=1 td=${clock_fall}n\n"
    append d "let decision_ns = (latch_time - ck_fall) * 1e9\n"
    append d "print decision_ns\n"
    append d "destroy all\n\n"

    append d [threshold_control $corner]
    append d "destroy all\n\n"

    append d "* Input-referred noise density of the integrating pair\n"
    append d "source noise.cir\n"
    append d "noise v(drain_p, drain_n) vnoise dec 20 [lindex $noise_sweep 0] [lindex $noise_sweep 1]\n"
    append d "setplot noise1\n"
    append d "wrdata noise_spectrum.txt inoise_spectrum\n"
    append d "let block_runs_done = 1\n"
    append d "print block_runs_done\n"
    append d "quit\n.endc\n.end\n"
    return $d
}

# Names of the figures that the control script prints
proc model_params::figure_names {} {
    variable groups
    variable levels
    set names {}
    foreach side {p n} {
        foreach group [concat $groups d total] {
            lappend names cap_${side}_${group}_ff
        }
    }
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend names held_p_$index held_n_$index
    }
    lappend names integration_ns decision_ns
    variable threshold_states
    foreach state $threshold_states {
        lappend names threshold_${state}_v
    }
    lappend names threshold_runs block_runs_done
    return $names
}

# Read "name = number" lines of an ngspice log; every expected name must be there once
proc model_params::read_figures {log names} {
    set figures [dict create]
    set number 0
    foreach line [split [read_file $log] \n] {
        incr number
        if {[regexp {^\s*(Error|ERROR)\y} $line] || [string match "*Timestep too small*" $line]} {
            error "model_params: ngspice failed at line $number of $log: $line"
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "model_params: $name is not a number at line $number of $log: $value"
        }
        if {[dict exists $figures $name]} {
            error "model_params: $name printed twice in $log"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "model_params: no $name in $log"
        }
    }
    return $figures
}

# Corner values that the header gives ngspice
proc model_params::header_values {header} {
    set text [read_file $header]
    set values [dict create]
    foreach name {vdd dvdd vref vcm} {
        if {![regexp -line "^\\.param $name=(\\S+)\\s*\$" $text -> value]
                || ![string is double -strict $value]} {
            error "model_params: no .param $name in $header"
        }
        dict set values $name $value
    }
    if {![regexp -line {^\.temp (\S+)\s*$} $text -> temp] || ![string is double -strict $temp]} {
        error "model_params: no .temp in $header"
    }
    dict set values temp $temp
    return $values
}

# Least-squares polynomial y = sum c_k x^k, k = 0..degree
proc model_params::polyfit {xs ys degree} {
    set size [expr {$degree + 1}]
    if {[llength $xs] != [llength $ys] || [llength $xs] < $size} {
        error "model_params: a fit of degree $degree needs $size or more points, as many y as x"
    }
    # Normal equations, then Gaussian elimination with partial pivoting
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column <= $size} {incr column} {
            set sum 0.0
            foreach x $xs y $ys {
                if {$column < $size} {
                    set sum [expr {$sum + $x ** ($row + $column)}]
                } else {
                    set sum [expr {$sum + $y * $x ** $row}]
                }
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) < 1e-300} {
            error "model_params: the fit's points do not fix a polynomial of degree $degree"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column <= $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

# Read a noise spectrum (frequency and V/sqrt(Hz) columns, names on the first line after
# any # comments)
proc model_params::read_spectrum {path} {
    set lines [split [string trim [read_file $path]] \n]
    while {[string index [lindex $lines 0] 0] eq "#"} {
        set lines [lrange $lines 1 end]
    }
    if {[llength [lindex $lines 0]] != 2 || [string is double -strict [lindex $lines 0 0]]} {
        error "model_params: $path has no two-column header"
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 2} {
            error "model_params: line $number of $path has [llength $line] fields, not 2"
        }
        lassign $line frequency density
        foreach value [list $frequency $density] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "model_params: line $number of $path: '$value' is not a number"
            }
        }
        if {[llength $points] > 0 && $frequency <= [lindex $points end-1]} {
            error "model_params: line $number of $path: frequencies must rise"
        }
        lappend points $frequency $density
    }
    if {[llength $points] < 4} {
        error "model_params: $path holds fewer than two points"
    }
    return $points
}

# RMS of a density integrated from low to high Hz, trapezoids in frequency
proc model_params::integrate_noise {points low high} {
    if {$low >= $high} {
        error "model_params: noise band $low to $high Hz is empty"
    }
    if {$low < [lindex $points 0] || $high > [lindex $points end-1]} {
        error "model_params: noise band $low to $high Hz is outside the sweep"
    }
    set sum 0.0
    set previous {}
    foreach {frequency density} $points {
        if {$previous ne ""} {
            lassign $previous f1 s1
            set a [expr {max($f1, $low)}]
            set b [expr {min($frequency, $high)}]
            if {$b > $a} {
                # Power density is linear between points
                set p1 [expr {$s1 * $s1}]
                set p2 [expr {$density * $density}]
                set pa [expr {$p1 + ($p2 - $p1) * ($a - $f1) / ($frequency - $f1)}]
                set pb [expr {$p1 + ($p2 - $p1) * ($b - $f1) / ($frequency - $f1)}]
                set sum [expr {$sum + 0.5 * ($pa + $pb) * ($b - $a)}]
            }
        }
        set previous [list $frequency $density]
    }
    return [expr {sqrt($sum)}]
}

# Top-plate parasitic of one side against its whole array (dummy included), in %
proc model_params::alpha_pct {figures side} {
    variable groups
    set array [dict get $figures cap_${side}_d_ff]
    foreach group $groups {
        set array [expr {$array + [dict get $figures cap_${side}_${group}_ff]}]
    }
    set parasitic [expr {[dict get $figures cap_${side}_total_ff] - $array}]
    if {$array <= 0.0 || $parasitic <= 0.0} {
        error "model_params: side $side has an array of $array fF and a parasitic of $parasitic fF"
    }
    return [expr {100.0 * $parasitic / $array}]
}

# The larger of the two sides' parasitic shares, in %
proc model_params::alpha_worst {figures} {
    return [expr {max([alpha_pct $figures p], [alpha_pct $figures n])}]
}

# Parameters of the model from the figures of the block runs
proc model_params::derive {figures corner noise_points} {
    variable groups
    variable levels
    variable noise_sweep
    set vcm [dict get $corner vcm]
    set parameters [dict create vref [dict get $corner vref] vcm $vcm temp_c [dict get $corner temp]]

    # Capacitances, F
    foreach side {p n} {
        set array 0.0
        foreach group $groups {
            set value [expr {[dict get $figures cap_${side}_${group}_ff] * 1e-15}]
            if {$value <= 0.0} {
                error "model_params: group $group of side $side has no capacitance"
            }
            dict set parameters cap_${side}_$group $value
            set array [expr {$array + $value}]
        }
        set dummy [expr {[dict get $figures cap_${side}_d_ff] * 1e-15}]
        dict set parameters cap_dummy_$side $dummy
        set parasitic [expr {[dict get $figures cap_${side}_total_ff] * 1e-15 - $array - $dummy}]
        if {$parasitic <= 0.0} {
            error "model_params: side $side has no top-plate parasitic ($parasitic F)"
        }
        dict set parameters cap_par_$side $parasitic
    }

    # Sampler: one cubic through both sides' held plates, and their difference at zero
    set xs {}
    set ys {}
    set index 0
    foreach level $levels {
        lappend xs $level [expr {-$level}]
        lappend ys [expr {[dict get $figures held_p_$index] - $vcm}] \
            [expr {[dict get $figures held_n_$index] - $vcm}]
        if {$level == 0.0} {
            set skew [expr {[dict get $figures held_p_$index] - [dict get $figures held_n_$index]}]
        }
        incr index
    }
    set coefficients [polyfit $xs $ys 3]
    foreach k {0 1 2 3} coefficient $coefficients {
        dict set parameters sampler_$k $coefficient
    }
    dict set parameters sampler_offset_v $skew
    set residual 0.0
    foreach x $xs y $ys {
        set fitted 0.0
        foreach coefficient [lreverse $coefficients] {
            set fitted [expr {$fitted * $x + $coefficient}]
        }
        set residual [expr {max($residual, abs($y - $fitted))}]
    }

    # Comparator: noise over the integration's bandwidth, 1 / (2 T)
    set integration [expr {[dict get $figures integration_ns] * 1e-9}]
    if {$integration <= 0.0} {
        error "model_params: integration time $integration s is not positive"
    }
    set bandwidth [expr {0.5 / $integration}]
    set noise [integrate_noise $noise_points [lindex $noise_sweep 0] $bandwidth]
    dict set parameters noise_v $noise
    lassign [threshold_terms $figures $parameters] offset memory threshold_report
    dict set parameters offset_v $offset
    dict set parameters memory_v $memory
    dict set parameters decision_ns [dict get $figures decision_ns]
    dict set parameters ktc_scale 1.0

    set report [dict create sampler_fit_residual_uv [expr {$residual * 1e6}] \
                    noise_bandwidth_hz $bandwidth \
                    alpha_p_pct [alpha_pct $figures p] alpha_n_pct [alpha_pct $figures n]]
    return [list $parameters [dict merge $report $threshold_report]]
}

# Move of each plate's DAC in a state, p less n, from the model's own charge equation
proc model_params::dac_move {parameters state} {
    variable groups
    set vref [dict get $parameters vref]
    set vcm [dict get $parameters vcm]
    set bottoms [dict get {vcm {0 0} up {1 -1} down {-1 1}} $state]
    set move 0.0
    foreach side {p n} bottom $bottoms sign {1 -1} {
        set array 0.0
        foreach group $groups {
            set array [expr {$array + [dict get $parameters cap_${side}_$group]}]
        }
        set total [expr {$array + [dict get $parameters cap_dummy_$side] + [dict get $parameters cap_par_$side]}]
        set level [expr {$bottom > 0 ? $vref : ($bottom < 0 ? 0.0 : $vcm)}]
        set move [expr {$move + $sign * $array * ($level - $vcm) / $total}]
    }
    return $move
}

# Comparator offset and threshold memory from the thresholds of the three DAC states
# The model decides high on vtop_p - vtop_n + offset_v + memory_v * move > 0, so a state's
# threshold is -offset_v - memory_v * move. The offset comes from the sign decision's state,
# and the memory from the slope between the two full states; the report gives each state's
# shift in LSB and what the straight line leaves of their mean.
proc model_params::threshold_terms {figures parameters} {
    variable threshold_states
    foreach state $threshold_states {
        if {![dict exists $figures threshold_${state}_v]} {
            error "model_params: no threshold_${state}_v among the block runs' figures"
        }
    }
    set lsb [expr {2.0 * [dict get $parameters vref] / 1024}]
    set centre [dict get $figures threshold_vcm_v]
    set up [dict get $figures threshold_up_v]
    set down [dict get $figures threshold_down_v]
    set move_up [dac_move $parameters up]
    set move_down [dac_move $parameters down]
    if {$move_up - $move_down <= 0.0} {
        error "model_params: the full DAC states move the plates by $move_up and $move_down V"
    }
    set offset [expr {-$centre}]
    set memory [expr {-($up - $down) / ($move_up - $move_down)}]
    set report [dict create comparator_offset_lsb [expr {$offset / $lsb}] \
                    memory_up_lsb [expr {($up - $centre) / $lsb}] \
                    memory_down_lsb [expr {($down - $centre) / $lsb}] \
                    memory_bend_lsb [expr {(0.5 * ($up + $down) - $centre) / $lsb}] \
                    threshold_runs [dict get $figures threshold_runs]]
    return [list $offset $memory $report]
}

# Write the model's parameter file, one "name value" pair a line
proc model_params::write_parameters {path parameters} {
    set text ""
    dict for {name value} $parameters {
        append text [format "%s %.12g\n" $name $value]
    }
    write_file $path $text
}

# Run the block runs in folder and write its model_params.txt; return the parameter file's
# path, the parameters and a dict of figures for the report
proc model_params::make {header netlist folder} {
    file mkdir $folder
    set folder [file normalize $folder]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set corner [header_values $header]

    # Write the circuits and the session that runs them
    set kit [file join $folder kit_cells.spice]
    copy_kit_cells $kit
    set open_cell [file join $folder comparator_open.spice]
    open_comparator $netlist $open_cell
    write_file [file join $folder capacitance.cir] [capacitance_circuit $header $netlist $kit]
    write_file [file join $folder sampler.cir] [sampler_circuit $header $netlist $kit]
    write_file [file join $folder comparator.cir] [comparator_circuit $header $netlist $kit]
    write_file [file join $folder noise.cir] [noise_circuit $header $open_cell $kit]
    write_file [file join $folder threshold.cir] [threshold_circuit $header $netlist $kit]
    write_file [file join $folder blocks.sp] [control_deck $corner]
    write_file [file join $folder .spiceinit] "set num_threads=1\n"

    # Run one ngspice session on one thread
    set log [file join $folder blocks.log]
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b blocks.sp >& $log} message]
    cd $here
    if {$status} {
        error "model_params: ngspice failed, see $log: $message"
    }
    set figures [read_figures $log [figure_names]]
    set spectrum [read_spectrum [file join $folder noise_spectrum.txt]]
    lassign [derive $figures $corner $spectrum] parameters report

    set path [file join $folder model_params.txt]
    write_parameters $path $parameters
    return [list $path $parameters [dict merge $figures $report]]
}

# Compile the model's testbench with the controller into folder; return the image
proc model_params::compile {folder} {
    variable root
    file mkdir $folder
    set image [file join [file normalize $folder] sq_adc_tb.vvp]
    set sources [list [file join $root model sq_adc_tb.sv] [file join $root model sq_adc_model.sv] \
                     [file join $root rtl sq_ctrl.sv]]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources} message]} {
        error "model_params: iverilog failed: $message"
    }
    return $image
}

# Run the testbench image in one mode; plusargs is a list of name=value without the +
# Every conversion is a line "input code" in the codes file, which must hold count lines.
proc model_params::simulate {image parameters plusargs codes count} {
    set arguments [list +model_params=$parameters +codes=$codes]
    foreach plusarg $plusargs {
        lappend arguments +$plusarg
    }
    file delete $codes
    if {[catch {exec vvp -n $image {*}$arguments} output]} {
        error "model_params: the model run failed: $output"
    }
    if {![regexp -line {^sq_adc_tb: done} $output]} {
        error "model_params: the model run did not finish: $output"
    }
    return [read_codes $codes $count]
}

# Read "input code" lines, skipping # comments; there must be count of them
proc model_params::read_codes {path count} {
    set pairs {}
    set number 0
    foreach line [split [string trim [read_file $path]] \n] {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || ![string is integer -strict [lindex $line 1]]
                || [lindex $line 1] < 0 || [lindex $line 1] > 1023} {
            error "model_params: line $number of $path is not an input and a code: $line"
        }
        lappend pairs [lindex $line 0] [lindex $line 1]
    }
    if {[llength $pairs] != 2 * $count} {
        error "model_params: $path holds [expr {[llength $pairs] / 2}] conversions, not $count"
    }
    return $pairs
}

# Codes of the model on a list of differential DC inputs (V), from a parameter file
# Noise and kT/C are left out unless noisy is set, as the transistor runs have none.
proc model_params::run_model {parameters inputs folder {noisy 0}} {
    file mkdir $folder
    set image [compile $folder]
    set list [file join [file normalize $folder] model_inputs.txt]
    set text ""
    foreach input $inputs {
        if {![string is double -strict $input]} {
            error "model_params: input '$input' is not a number"
        }
        append text "$input\n"
    }
    write_file $list $text
    set plusargs [list mode=list inputs=$list]
    if {!$noisy} {
        lappend plusargs model_quiet
    }
    set codes {}
    foreach {input code} [simulate $image $parameters $plusargs \
                              [file join [file normalize $folder] model_list_codes.txt] [llength $inputs]] {
        lappend codes $code
    }
    return $codes
}
