# sq_clkbuf layout

set output [file normalize build/layout]

source layout/drawing.tcl
start_drawing $output

# Draw one cell a device size, with its guard ring and the gate contact on top only. The wide
# devices of the schematic are split into equal parallel devices of at most 4.5 um.
set kinds {
    p45  pfet_01v8 4.5
    p375 pfet_01v8 3.75
    p3   pfet_01v8 3
    p12  pfet_01v8 1.2
    n375 nfet_01v8 3.75
    n3   nfet_01v8 3
    n12  nfet_01v8 1.2
    n05  nfet_01v8 0.5
}
set geometry [dict create]
foreach {kind type w} $kinds {
    set cell sq_clkbuf_$kind
    file delete [file join $output $cell.mag]
    load $cell
    select top cell
    erase *
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${type}_defaults]
    dict set parameters w $w
    dict set parameters l 0.15
    dict set parameters topc 1
    dict set parameters botc 0
    sky130::sky130_fd_pr__${type}_draw $parameters
    save [file join $output $cell]
    dict set geometry $kind [stripe_terminals [file join $output $cell.mag]]
}
puts "sq_clkbuf: [dict size $geometry] device cells drawn"

# Stages from input to output: PMOS kind and count, NMOS kind and count, input and output net
set stages {
    p12  1 n05  1 ckin ck1
    p3   1 n12  1 ck1  ck2
    p375 2 n3   1 ck2  ck3
    p45  4 n375 2 ck3  ck
}

# Channels and their tracks from the top. The PMOS row is drawn upside down, so that both rows
# turn their gates to the middle channel and each stage's gate net takes one track there.
set channels {
    drains_p {ck1 ck2 ck3 ck avdd}
    gates    {ckin ck1 ck2 ck3}
    drains_n {avss ck ck3 ck2 ck1}
}
set track_pitch 0.8
set track_half 0.16
set margin 0.7

# Rings of neighbouring devices keep the tap spacing, so their contacts never touch
set ring_gap 0.44

# Place the stages left to right, each row centred in its stage's slots
set pitch [expr {2 * [dict get $geometry p45 half_width] + $ring_gap}]
set devices {p {} n {}}
set verticals {}
set x 0.0
foreach {pkind pcount nkind ncount input net} $stages {
    set slots [expr {max($pcount, $ncount)}]
    foreach row {p n} kind [list $pkind $nkind] count [list $pcount $ncount] {
        set first [expr {$x + ($slots - $count + 1) * $pitch / 2.0}]
        for {set index 0} {$index < $count} {incr index} {
            dict lappend devices $row [list [expr {$first + $index * $pitch}] $kind $input $net]
        }
    }
    set x [expr {$x + $slots * $pitch}]

    # Run each inner output's vertical at the stage edge, and ck's in the middle of its stage
    if {$net eq "ck"} {
        lappend verticals $net [expr {$x - $slots * $pitch / 2.0}]
    } else {
        lappend verticals $net $x
    }
}

# Stack channels and rows from the top down
set track_y [dict create]
set row_y [dict create]
set y 0.0
foreach channel [dict keys $channels] row {p n ""} sign {-1 1 0} {
    foreach track [dict get $channels $channel] {
        dict set track_y $channel $track $y
        set y [expr {$y - $track_pitch}]
    }
    if {$row eq ""} { break }
    set top -1e9
    set bottom 1e9
    foreach device [dict get $devices $row] {
        set g [dict get $geometry [lindex $device 1]]
        foreach edge {ring_top ring_bottom} {
            set top [expr {max($top, $sign * [dict get $g $edge])}]
            set bottom [expr {min($bottom, $sign * [dict get $g $edge])}]
        }
    }
    set centre [expr {$y + $track_pitch - $margin - 0.085 - $top}]
    dict set row_y $row $centre
    set y [expr {$centre + $bottom - 0.085 - $margin}]
}

# Collect the points of every track
set reaches [dict create]
proc reach {channel net x} {
    global reaches track_y
    dict lappend reaches [list $channel $net] $x
    return [dict get $track_y $channel $net]
}

# Place every device and run its stubs to the channels. Source and drain leave away from the
# gates; the source stub ties the guard ring where it crosses it.
file delete [file join $output sq_clkbuf.mag]
load sq_clkbuf
select top cell
erase *
set count 0
foreach row {p n} sign {-1 1} orientation {v 0} gate_channel {gates gates} stripe_channel {drains_p drains_n} supply {avdd avss} {
    set centre [dict get $row_y $row]
    foreach device [dict get $devices $row] {
        lassign $device x kind input net
        set g [dict get $geometry $kind]
        box values 0 0 0 0
        getcell sq_clkbuf_$kind $orientation child 0 0 parent [internal $x] [internal $centre]
        identify device[incr count]

        # Gate to its track
        set pad [expr {$centre + $sign * [dict get $g gate]}]
        set ty [reach $gate_channel $input $x]
        rect metal1 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] $ty
        via1 $x $ty

        # Source on the left, drain on the right
        set stripe [dict get $g stripe]
        set start [expr {$centre + $sign * ([dict get $g bottom] + 0.1)}]
        set ring [expr {$centre + $sign * [dict get $g ring_bottom]}]
        foreach terminal [list $supply $net] sx [list [expr {$x - $stripe}] [expr {$x + $stripe}]] {
            set ty [reach $stripe_channel $terminal $sx]
            rect metal1 [expr {$sx - 0.115}] $start [expr {$sx + 0.115}] $ty
            via1 $sx $ty
            if {$terminal eq $supply} { mcon $sx $ring }
        }
    }
}
puts "sq_clkbuf: $count devices placed"

# Join each output's tracks with a met3 vertical
foreach {net x} $verticals {
    set ys {}
    dict for {channel tracks} $channels {
        if {$net in $tracks} {
            set ty [reach $channel $net $x]
            via2 $x $ty
            lappend ys $ty
        }
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Guard ring round the whole block, tied to avss
select top cell
lassign [box values] x1 y1 x2 y2
lassign [list [expr {$x1 / 200.0 - 1.5}] [expr {$y1 / 200.0 - 1.5}] [expr {$x2 / 200.0 + 1.5}] [expr {$y2 / 200.0 + 1.5}]] left bottom right top
foreach {layer half} {psubdiff 0.3 psubdiffcont 0.085 locali 0.165 mcon 0.085 metal1 0.185} {
    rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]
    rect $layer [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]
    rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]
    rect $layer [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]
}

# Draw the tracks, running avss out to the ring
set spans [dict create]
dict for {key xs} $reaches {
    lassign $key channel net
    set ty [dict get $track_y $channel $net]
    set xs [lsort -real $xs]
    set from [expr {[lindex $xs 0] - 0.3}]
    set to [expr {[lindex $xs end] + 0.3}]
    if {$net eq "avss"} {
        set from [expr {$left - 0.3}]
        set to [expr {$right + 0.3}]
        square via1 $left $ty 0.26
        square via1 $right $ty 0.26
    }
    rect metal2 $from [expr {$ty - $track_half}] $to [expr {$ty + $track_half}]
    dict set spans $channel $net [list $from $to]
}

# Label the ports
set index 1
foreach {name channel} {ckin gates ck drains_n avdd drains_p} {
    lassign [dict get $spans $channel $name] from to
    port_label $name metal2 [expr {$from + 0.1}] [dict get $track_y $channel $name] $index
    incr index
}
port_label avss metal1 [expr {($left + $right) / 2.0}] [expr {$bottom - 0.14}] $index

# Report the size and write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts "sq_clkbuf: [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um"
gds write [file join $output sq_clkbuf.gds]
save [file join $output sq_clkbuf]
puts "sq_clkbuf: written to $output"
quit -noprompt
