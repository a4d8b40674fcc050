# sq_dacdrv layout

set output [file normalize build/layout]
if {[info exists env(DACDRV_LAYOUT_DIR)]} {
    set output [file normalize $env(DACDRV_LAYOUT_DIR)]
}

source layout/drawing.tcl
start_drawing $output

# Cells and the groups they serve; units 2 and 1 have equal widths, so one cell serves both
set cells {sq_dacdrv256 256 sq_dacdrv128 128 sq_dacdrv64 64 sq_dacdrv32 32 sq_dacdrv16 16
    sq_dacdrv8 8 sq_dacdrv4 4 sq_dacdrv2 2}

# Devices of one group as {name type drain gate source body width}, each row from the left
proc devices {units} {
    set share [expr {$units / 256.0}]
    set wref [expr {max(0.42, 40 * $share)}]
    set wgnd [expr {max(0.42, 5 * $share)}]
    set wtg [expr {max(0.42, 6 * $share)}]
    set wrefn [expr {max(0.42, $wref / 10)}]
    set wtgn [expr {max(0.42, $wtg / 6)}]
    set wtgp [expr {max(0.42, $wtg / 3)}]
    set wgndn [expr {max(0.42, $wgnd / 8)}]
    set wgndp [expr {max(0.42, $wgnd / 4)}]
    return [list \
        p [list \
            [list xmref p bp pgate vref vref $wref] \
            [list xmtgp p bp tp vcm avdd $wtg] \
            [list xmrefp1 p pgate r avdd avdd $wrefn] \
            [list xmrefp2 p pgate tp avdd avdd $wrefn] \
            [list xmnorp1 p norm r avdd avdd $wtgp] \
            [list xmnorp2 p tn g norm avdd $wtgp] \
            [list xmtpp p tp tn avdd avdd $wtgp] \
            [list xmgap1 p gb g avdd avdd 0.84] \
            [list xmgap2 p gb tp avdd avdd 0.84] \
            [list xmngp p ngate gb avdd avdd $wgndp]] \
        n [list \
            [list xmgnd n bp ngate avss avss $wgnd] \
            [list xmtgn n bp tn vcm avss $wtg] \
            [list xmrefn1 n pgate r refm avss [expr {2 * $wrefn}]] \
            [list xmrefn2 n refm tp avss avss [expr {2 * $wrefn}]] \
            [list xmnorn1 n tn r avss avss $wtgn] \
            [list xmnorn2 n tn g avss avss $wtgn] \
            [list xmtpn n tp tn avss avss $wtgn] \
            [list xmgan1 n gb g gam avss 0.84] \
            [list xmgan2 n gam tp avss avss 0.84] \
            [list xmngn n ngate gb avss avss $wgndn]]]
}

# Split a device into equal single fingers, each in its own guard ring, since the generator
# alternates the gate contacts of a multi-finger device at this length. The NMOS switches on the
# bottom plate take fingers of at most 1.25 um, because their on-resistance is low enough that
# one stub and via pair a finger would add more than 2 % to it.
proc fingers {name kind width} {
    set most [expr {$kind eq "n" && $name in {xmgnd xmtgn} ? 1.25 : 5.0}]
    set count [expr {int(ceil($width / $most - 1e-9))}]
    while {abs($width / $count * 200 - round($width / $count * 200)) > 1e-6} {
        incr count
    }
    return [list $count [expr {$width / $count}]]
}

# Read back a device cell's terminals from its saved file, in um about its origin
proc terminals {file} {
    set shapes [read_shapes $file]
    set contacts [expr {[dict exists $shapes pdiffc] ? [dict get $shapes pdiffc] : [dict get $shapes ndiffc]}]
    set stripes {}
    foreach shape [lsort -real -index 0 $contacts] {
        lassign $shape x1 y1 x2 y2
        lappend stripes [expr {($x1 + $x2) / 400.0}]
    }
    lassign [lindex $contacts 0] x1 y1 x2 y2
    lassign [lindex [dict get $shapes polycont] 0] p1 q1 p2 q2
    lassign [dict get $shapes ring] r1 s1 r2 s2
    return [dict create stripes $stripes bottom [expr {$y1 / 200.0}] \
        gate [expr {($q1 + $q2) / 400.0}] half_width [expr {$r2 / 200.0}] \
        ring_bottom [expr {$s1 / 200.0}] ring_top [expr {$s2 / 200.0}]]
}

# Draw one device cell a type and finger width, gate contact on top, so that the gate leaves
# upwards and source and drain leave downwards on metal1
set geometry [dict create]
proc device_cell {type width} {
    global output geometry
    set cell sq_dacdrv_$type[expr {round($width * 1000)}]
    if {[dict exists $geometry $cell]} { return $cell }
    file delete [file join $output $cell.mag]
    load $cell
    select top cell
    erase *
    box values 0 0 0 0
    set model [expr {$type eq "p" ? "pfet_01v8" : "nfet_01v8"}]
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w $width
    dict set parameters l 0.15
    dict set parameters topc 1
    dict set parameters botc 0
    sky130::sky130_fd_pr__${model}_draw $parameters
    save [file join $output $cell]
    dict set geometry $cell [terminals [file join $output $cell.mag]]
    return $cell
}

# Channels from the top, each a list of {net half-height}. Gate channels sit above their row
# and source-drain channels below it.
proc channels {units} {
    set heavy [expr {$units >= 64 ? 0.45 : 0.16}]
    return [list \
        pgate [list {pgate 0.16} {tp 0.16} {r 0.16} {g 0.16} {tn 0.16} {gb 0.16}] \
        psd [list [list bp $heavy] [list vref $heavy] [list avdd $heavy] [list vcm $heavy] \
            {tp 0.16} {tn 0.16} {pgate 0.16} {gb 0.16} {ngate 0.16} {norm 0.16}] \
        ngate [list {ngate 0.16} {tn 0.16} {r 0.16} {g 0.16} {tp 0.16} {gb 0.16}] \
        nsd [list [list bp $heavy] [list avss $heavy] [list vcm $heavy] \
            {tn 0.16} {tp 0.16} {pgate 0.16} {refm 0.16} {gb 0.16} {gam 0.16} {ngate 0.16}]]
}

set track_gap 0.28
set margin 0.7

# Rings keep the tap spacing; the vref well keeps the n-well spacing from the avdd wells
set ring_gap 0.44
set well_gap 2.0

proc draw_driver {name units} {
    global output geometry track_gap margin ring_gap well_gap

    # Place the fingers of each row from the left
    set rows [dict create]
    dict for {type list} [devices $units] {
        set placed {}
        set x 0.0
        set previous ""
        foreach device $list {
            lassign $device device_name kind drain gate source body width
            lassign [fingers $device_name $kind $width] count finger
            set cell [device_cell $kind $finger]
            set hw [dict get $geometry $cell half_width]
            for {set k 0} {$k < $count} {incr k} {
                if {$previous ne ""} {
                    set gap [expr {$previous eq "vref" && $body ne "vref" ? $well_gap : $ring_gap}]
                    set x [expr {$x + $hw + $gap}]
                }
                lappend placed [list $x $cell $drain $gate $source $body]
                set x [expr {$x + $hw}]
                set previous $body
            }
        }
        dict set rows $type $placed
    }

    # Stack the channels and rows from the top down
    set extent [dict create]
    dict for {type placed} $rows {
        set top -1e9
        set bottom 1e9
        foreach device $placed {
            set cell [lindex $device 1]
            set top [expr {max($top, [dict get $geometry $cell ring_top])}]
            set bottom [expr {min($bottom, [dict get $geometry $cell ring_bottom])}]
        }
        dict set extent $type [list $top $bottom]
    }
    set track_y [dict create]
    set row_y [dict create]
    set y 0.0
    foreach {channel tracks} [channels $units] {
        foreach track $tracks {
            lassign $track net half
            dict set track_y $channel $net [list [expr {$y - $half}] $half]
            set y [expr {$y - 2 * $half - $track_gap}]
        }
        set y [expr {$y + $track_gap - $margin}]
        if {$channel in {pgate ngate}} {
            set type [string index $channel 0]
            lassign [dict get $extent $type] top bottom
            dict set row_y $type [expr {$y - $top}]
            set y [expr {$y - $top + $bottom - $margin}]
        }
    }

    # Place every finger and run its stubs to its tracks
    file delete [file join $output $name.mag]
    load $name
    select top cell
    erase *
    set points [dict create]
    set index 0
    dict for {type placed} $rows {
        set ry [dict get $row_y $type]
        set gate_channel [expr {$type eq "p" ? "pgate" : "ngate"}]
        set stripe_channel [expr {$type eq "p" ? "psd" : "nsd"}]
        foreach device $placed {
            lassign $device x cell drain gate source body
            set g [dict get $geometry $cell]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [internal $x] [internal $ry]
            identify finger[incr index]

            # Gate up to its track
            lassign [dict get $track_y $gate_channel $gate] ty
            rect metal1 [expr {$x - 0.115}] [expr {$ry + [dict get $g gate]}] [expr {$x + 0.115}] $ty
            via1 $x $ty
            dict lappend points [list $gate_channel $gate] $x

            # Drain, source and the ring's tie down to their tracks
            set ring_y [expr {$ry + [dict get $g ring_bottom]}]
            lassign [dict get $g stripes] left right
            set stubs [list $drain [expr {$x + $left}] [dict get $g bottom] \
                $source [expr {$x + $right}] [dict get $g bottom] \
                $body [expr {$x - [dict get $g half_width]}] [expr {[dict get $g ring_bottom] + 0.2}]]
            foreach {net sx top} $stubs {
                lassign [dict get $track_y $stripe_channel $net] ty half
                rect metal1 [expr {$sx - 0.115}] [expr {$ry + $top}] [expr {$sx + 0.115}] $ty
                if {$half > 0.3} {
                    via1 $sx [expr {$ty - 0.2}]
                    via1 $sx [expr {$ty + 0.2}]
                    rect metal1 [expr {$sx - 0.13}] [expr {$ty - 0.36}] [expr {$sx + 0.13}] [expr {$ty + 0.36}]
                } else {
                    via1 $sx $ty
                }
                dict lappend points [list $stripe_channel $net] $sx
            }
            square mcon [expr {$x - [dict get $g half_width]}] $ring_y 0.17
        }
    }

    # Verticals on metal3 for every net that reaches more than one channel: the bottom plate
    # and vcm left of the rows beside their switches, the control nets right of them
    set left 1e9
    set right -1e9
    dict for {type placed} $rows {
        set first [lindex $placed 0]
        set last [lindex $placed end]
        set left [expr {min($left, [lindex $first 0] - [dict get $geometry [lindex $first 1] half_width])}]
        set right [expr {max($right, [lindex $last 0] + [dict get $geometry [lindex $last 1] half_width])}]
    }
    set verticals [dict create]
    foreach side {-1 1} nets {{vcm bp} {r g tn tp pgate ngate gb}} {
        set x [expr {$side < 0 ? $left - 1.0 : $right + 1.0}]
        foreach net $nets {
            set half [expr {$net in {bp vcm} && $units >= 64 ? 0.6 : 0.2}]
            set x [expr {$x + $side * $half}]
            set ys {}
            dict for {channel tracks} $track_y {
                if {![dict exists $tracks $net]} { continue }
                lassign [dict get $tracks $net] ty track_half
                set rows [expr {$track_half > 0.3 ? {-0.2 0.2} : 0}]
                for {set dx [expr {-$half + 0.2}]} {$dx <= $half - 0.2 + 1e-9} {set dx [expr {$dx + 0.4}]} {
                    foreach dy $rows {
                        via2 [expr {$x + $dx}] [expr {$ty + $dy}]
                    }
                }
                lappend ys $ty
                dict lappend points [list $channel $net] [expr {$x + $side * $half}]
            }
            set ys [lsort -real $ys]
            rect metal3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.4}]
            dict set verticals $net [list $x [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]]
            set x [expr {$x + $side * ($half + 0.4)}]
        }
    }

    # Draw the tracks
    dict for {key xs} $points {
        lassign $key channel net
        lassign [dict get $track_y $channel $net] ty half
        set xs [lsort -real $xs]
        set left [expr {[lindex $xs 0] - 0.3}]
        set right [expr {max([lindex $xs end] + 0.3, $left + 0.8)}]
        rect metal2 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
    }

    # Label the ports: supplies on their tracks, the rest on their verticals
    set port_index 0
    foreach port {bp r g vref vcm avdd avss} {
        if {[dict exists $verticals $port]} {
            lassign [dict get $verticals $port] px py
            set layer metal3
        } else {
            set channel [expr {$port eq "avss" ? "nsd" : "psd"}]
            set xs [lsort -real [dict get $points [list $channel $port]]]
            set px [expr {[lindex $xs 0] - 0.15}]
            lassign [dict get $track_y $channel $port] py
            set layer metal2
        }
        box values [internal $px] [internal $py] [internal $px] [internal $py]
        label $port center $layer
        port make
        port $port index [incr port_index]
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "sq_dacdrv: $name, [format %.2f [expr {($x2 - $x1) * 0.005}]] x [format %.2f [expr {($y2 - $y1) * 0.005}]] um"
    gds write [file join $output $name.gds]
    save [file join $output $name]
}

foreach {name units} $cells {
    draw_driver $name $units
}
puts "sq_dacdrv: [expr {[llength $cells] / 2}] cells written to $output"
quit -noprompt
