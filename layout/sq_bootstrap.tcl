# sq_bootstrap layout

set output [file normalize build/layout]
if {[info exists env(SAMPLER_LAYOUT_DIR)]} {
    set output [file normalize $env(SAMPLER_LAYOUT_DIR)]
}

source layout/drawing.tcl
start_drawing $output

# Paint the metal3 landing with every via2
proc via2 {x y} {
    square metal2 $x $y 0.37
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

# Read back a cell's layers from its saved file, in um
proc shapes {file} {
    set section ""
    set result [dict create]
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $section [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set result ring [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
        }
    }
    close $channel
    return $result
}

proc extent {boxes} {
    set left 1e9
    set bottom 1e9
    set right -1e9
    set top -1e9
    foreach shape $boxes {
        lassign $shape x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Terminals of a one-finger device about its origin: contact stripes, gate pad and ring
proc terminals {file} {
    set found [shapes $file]
    set contacts [expr {[dict exists $found pdiffc] ? [dict get $found pdiffc] : [dict get $found ndiffc]}]
    set stripes [lsort -real [lmap shape $contacts {expr {([lindex $shape 0] + [lindex $shape 2]) / 2.0}}]]
    lassign [extent $contacts] -> bottom -> top
    lassign [lindex [dict get $found polycont] 0] -> q1 -> q2
    lassign [dict get $found ring] r1 s1 r2 s2
    return [dict create stripes $stripes bottom $bottom top $top gate [expr {($q1 + $q2) / 2.0}] \
        half_width $r2 ring_bottom $s1 ring_top $s2]
}

# Draw the device cells, one a size, each with its guard ring and the gate contact on top
set kinds {
    p1      pfet_01v8      1    0.15 1
    p2      pfet_01v8      2    0.15 1
    p15     pfet_01v8      1.5  0.15 1
    p4      pfet_01v8      4    0.15 1
    pmin    pfet_01v8      0.42 0.15 1
    pcharge pfet_01v8      0.42 1    1
    plink   pfet_01v8      1    1    1
    pkill   pfet_01v8      0.42 0.5  1
    n4      nfet_01v8      4    0.15 1
    n2      nfet_01v8      2    0.15 1
    n1      nfet_01v8      1    0.15 1
    n05     nfet_01v8      0.5  0.15 1
    nmin    nfet_01v8      0.42 0.15 1
    nlong   nfet_01v8      0.42 1    1
    npull   nfet_01v8      0.42 0.5  1
    nslow   nfet_01v8      0.42 8    1
    ncap4   nfet_01v8      4    1    1
    ncap2   nfet_01v8      2    1    1
    ncap44  nfet_01v8      4    4    1
    cascode nfet_01v8_lvt  4    0.15 1
    switch  nfet_01v8      5    0.15 4
}
set geometry [dict create]
foreach {kind type w l fingers} $kinds {
    set cell sq_bootstrap_$kind
    file delete [file join $output $cell.mag]
    load $cell
    select top cell
    erase *
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${type}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $fingers
    dict set parameters topc 1
    dict set parameters botc 0
    sky130::sky130_fd_pr__${type}_draw $parameters
    save [file join $output $cell]
    if {$kind eq "switch"} {
        dict set geometry $kind [shapes [file join $output $cell.mag]]
        lassign [dict get $geometry $kind ring] -> s1 r2 s2
        dict set geometry $kind half_width $r2
        dict set geometry $kind ring_bottom $s1
        dict set geometry $kind ring_top $s2
    } else {
        dict set geometry $kind [terminals [file join $output $cell.mag]]
    }
}
puts "sq_bootstrap: [dict size $geometry] device cells drawn"

# Draw the MIM capacitors, {kind w l top bottom}
set capacitors {
    boot       22  22  boot_top    boot_bottom
    couple     3   3   gate        sense
    sense      2.4 2.4 sense       avss
    bottom     7   7   boot_bottom avss
}
foreach {kind w l top bottom} $capacitors {
    set cell sq_bootstrap_cap_$kind
    file delete [file join $output $cell.mag]
    load $cell
    select top cell
    erase *
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $w
    dict set parameters l $l
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    save [file join $output $cell]
    set found [shapes [file join $output $cell.mag]]
    dict set geometry cap_$kind plate [extent [dict get $found metal3]]
    dict set geometry cap_$kind top [extent [dict get $found mimcapcontact]]
}

# Rows from the top, devices left to right as {kind gate left right body}; "gap" widens the
# space to the next device and "at" places the next one. The PMOS wells on boot_top stand apart
# from those on avdd. The sense detector stands under the divider's capacitors, NMOS included,
# so that sense stays short: its wiring to fixed nets loads the divider.
set rows {
    pmos {
        {p1 trk avdd hold avdd} {p1 hold avdd track avdd} {p2 track avdd link_gate avdd}
        {pmin hold avdd pull_mid avdd} {p4 track avdd keep_gate avdd} {gap 2.2}
        {pcharge gate avdd boot_top boot_top} {plink link_gate boot_top gate boot_top}
        {pkill gate boot_top link_gate boot_top} {at 26.0}
        {p15 sense avdd late avdd} {pmin keep_gate avdd sense avdd} {gap 1.2}
        {nmin sense late avss avss} {nmin hold sense reset_mid avss}
    }
    switch {
        {gap 0.8} {switch gate vin vout avss} {gap 1.2}
        {n4 gate vin boot_bottom avss} {nlong gate link_gate boot_bottom avss}
        {n1 track link_gate boot_bottom avss}
        {n05 trk hold avss avss} {ncap4 hold avss avss avss}
        {n05 hold track avss avss} {ncap4 track avss avss avss} {n2 late boot_bottom avss avss}
    }
    pull {
        {ncap2 pull_mid avss avss avss} {npull hold pull_mid avss avss}
        {nlong track keep_gate avss avss}
        {ncap44 keep_gate avss avss avss}
        {nslow avdd reset_mid avss avss} {gap 3.0}
        {cascode avdd gate pull_mid pull_mid}
    }
}
set ring_gap 0.44
set track_pitch 0.8
set track_half 0.16
set margin 0.7

# Place the devices of each row from x = 0
set placed [dict create]
foreach {row devices} $rows {
    set x 0.0
    set previous ""
    set list {}
    foreach device $devices {
        if {[lindex $device 0] eq "gap"} {
            set x [expr {$x + [lindex $device 1]}]
            continue
        }
        if {[lindex $device 0] eq "at"} {
            set x [lindex $device 1]
            set previous ""
            continue
        }
        set kind [lindex $device 0]
        set hw [dict get $geometry $kind half_width]
        if {$previous ne ""} {
            set x [expr {$x + $previous + $ring_gap + $hw}]
        }
        lappend list [list $x {*}$device]
        set previous $hw
    }
    dict set placed $row $list
}

# Take the switch's gate round its right side, clear of the next device
set switch_reach 2.15

# Collect the stubs of each channel: {net x side}, side "above" for a row's source and drain,
# "below" for the gates of the row under the channel
set row_names [dict keys $placed]
set stubs [dict create]
for {set index 0} {$index <= [llength $row_names]} {incr index} {
    dict set stubs $index {}
}
set index 0
foreach row $row_names {
    foreach device [dict get $placed $row] {
        lassign $device x kind gate left right body
        if {$kind eq "switch"} {
            dict lappend stubs $index [list $gate [expr {$x + $switch_reach - 0.115}] below]
            continue
        }
        set g [dict get $geometry $kind]
        dict lappend stubs $index [list $gate $x below]
        foreach net [list $left $right] stripe [dict get $g stripes] {
            dict lappend stubs [expr {$index + 1}] [list $net [expr {$x + $stripe}] above]
        }
    }
    incr index
}

# The deep n-well's tap reaches the channel below the cascode
set cascode [lindex [dict get $placed pull] end]
set well_tap_x [expr {[lindex $cascode 0] + [dict get $geometry cascode half_width] + 1.6}]
dict lappend stubs 3 [list avdd $well_tap_x above]

# Order each channel's tracks: nets reached from above only, from both sides, from below only
set tracks [dict create]
dict for {index list} $stubs {
    set above {}
    set below {}
    foreach stub $list {
        lassign $stub net x side
        if {$side eq "above"} { lappend above $net } else { lappend below $net }
    }
    set above [lsort -unique $above]
    set below [lsort -unique $below]
    set order {}
    foreach net $above { if {$net ni $below} { lappend order $net } }
    foreach net $above { if {$net in $below} { lappend order $net } }
    foreach net $below { if {$net ni $above} { lappend order $net } }
    dict set tracks $index $order
}

# Give sense the tracks next to the row between its two channels, to keep its tab short
dict set tracks 0 [concat [lsearch -all -inline -not [dict get $tracks 0] sense] sense]
dict set tracks 1 [concat sense [lsearch -all -inline -not [dict get $tracks 1] sense]]

# Cap tabs land on channel 0 on metal3, so they never meet a stub
foreach {kind w l top bottom} $capacitors {
    foreach net [list $top $bottom] {
        if {$net ni [dict get $tracks 0]} { dict set tracks 0 [linsert [dict get $tracks 0] 0 $net] }
    }
}

# Stop when a stub from above would cross a stub from below
set clashes {}
dict for {index list} $stubs {
    set order [dict get $tracks $index]
    foreach upper $list {
        lassign $upper net x side
        if {$side ne "above"} { continue }
        foreach lower $list {
            lassign $lower other other_x other_side
            if {$other_side ne "below" || $other eq $net} { continue }
            if {abs($x - $other_x) < 0.5 && [lsearch $order $other] <= [lsearch $order $net]} {
                lappend clashes "channel $index: $net at [format %.2f $x] meets $other at [format %.2f $other_x]"
            }
        }
    }
}
if {[llength $clashes]} {
    error [join $clashes \n]
}

# Stack the capacitors left to right, 1.2 um apart, which keeps 1.34 um from each capm to the
# next bottom plate
set cap_gap 1.2
set y 0.0
set cap_places {}
set x 0.0
foreach {kind w l top bottom} $capacitors {
    lassign [dict get $geometry cap_$kind plate] p1 q1 p2 q2
    set cx [expr {$x - $p1}]
    lappend cap_places [list $kind $cx [expr {-$q2}] $top $bottom]
    set x [expr {$cx + $p2 + $cap_gap}]
}
set cap_bottom 1e9
foreach place $cap_places {
    lassign $place kind cx cy
    lassign [dict get $geometry cap_$kind plate] p1 q1 p2 q2
    set cap_bottom [expr {min($cap_bottom, $cy + $q1)}]
}

# Stack the channels and rows below them. The top plates leave through a via3 below their
# bottom plate, which keeps 1.34 um from capm, so channel 0 starts lower.
set via3_drop 1.6
set y [expr {$cap_bottom - $via3_drop - 0.5 - $margin}]
set track_y [dict create]
set row_y [dict create]
set index 0
foreach row [concat $row_names {{}}] {
    set heights {}
    foreach net [dict get $tracks $index] {
        lappend heights $y
        set y [expr {$y - $track_pitch}]
    }
    dict set track_y $index [dict create {*}[concat {*}[lmap net [dict get $tracks $index] h $heights {list $net $h}]]]
    if {$row eq ""} { break }
    set top -1e9
    set bottom 1e9
    foreach device [dict get $placed $row] {
        set kind [lindex $device 1]
        set top [expr {max($top, [dict get $geometry $kind ring_top])}]
        set bottom [expr {min($bottom, [dict get $geometry $kind ring_bottom])}]
    }
    if {$row eq "pull"} {
        set top [expr {$top + 1.6}]
        set bottom [expr {$bottom - 1.6}]
    }
    set here [expr {$y + $track_pitch - $margin - 0.085 - $top}]
    dict set row_y $row $here
    set y [expr {$here + $bottom - 0.085 - $margin}]
    incr index
}
dict for {index heights} $track_y {
    puts "sq_bootstrap: channel $index: [dict keys $heights]"
}

# Place every device and run its stubs to the channels
file delete [file join $output sq_bootstrap.mag]
load sq_bootstrap
select top cell
erase *
set pieces [dict create]
proc reach {index net x} {
    global pieces track_y
    dict lappend pieces [list $index $net] $x
    return [dict get $track_y $index $net]
}
set index 0
set count 0
foreach row $row_names {
    set ry [dict get $row_y $row]
    foreach device [dict get $placed $row] {
        lassign $device x kind gate left right body
        set g [dict get $geometry $kind]
        box values 0 0 0 0
        getcell sq_bootstrap_$kind child 0 0 parent [internal $x] [internal $ry]
        identify device[incr count]
        if {$kind eq "switch"} { continue }

        # Gate up to its track
        set ty [reach $index $gate $x]
        rect metal1 [expr {$x - 0.115}] [expr {$ry + [dict get $g gate]}] [expr {$x + 0.115}] $ty
        via1 $x $ty

        # Source and drain down to theirs, tying the ring where the net is the body's
        set ring [expr {$ry + [dict get $g ring_bottom]}]
        foreach net [list $left $right] stripe [dict get $g stripes] {
            set sx [expr {$x + $stripe}]
            set ty [reach [expr {$index + 1}] $net $sx]
            rect metal1 [expr {$sx - 0.115}] [expr {$ry + [dict get $g bottom] + 0.1}] [expr {$sx + 0.115}] $ty
            via1 $sx $ty
            if {$net eq $body} { mcon $sx $ring }
        }
    }
    incr index
}
puts "sq_bootstrap: $count devices placed"

# Wire the switch: vin on the outer and middle stripes, vout on the two inner ones, both out to
# the left on metal2; the gate pads above and below join round the right side
set switch [lindex [dict get $placed switch] 0]
set sx [lindex $switch 0]
set sy [dict get $row_y switch]
set g [dict get $geometry switch]
set stripes [lsort -real [lmap shape [dict get $g ndiffc] {expr {([lindex $shape 0] + [lindex $shape 2]) / 2.0}}]]
set vin_y [expr {$sy + 1.5}]
set vout_y [expr {$sy - 1.5}]
set port_x [expr {$sx - [dict get $g half_width] - 1.2}]
set vin_x [expr {$port_x - 1.2}]
foreach stripe $stripes position {0 1 2 3 4} {
    if {$position % 2 == 0} {
        via1 [expr {$sx + $stripe}] $vin_y
    } else {
        via1 [expr {$sx + $stripe}] $vout_y
    }
}
rect metal2 $vin_x [expr {$vin_y - 0.2}] [expr {$sx + [lindex $stripes end] + 0.13}] [expr {$vin_y + 0.2}]
rect metal2 $port_x [expr {$vout_y - 0.2}] [expr {$sx + [lindex $stripes end-1] + 0.13}] [expr {$vout_y + 0.2}]
set pads [dict get $g polycont]
set upper [lsort -real -index 1 $pads]
lassign [extent [lrange $upper end-1 end]] -> top_low -> top_high
lassign [extent [lrange $upper 0 1]] -> bottom_low -> bottom_high
set reach_x [expr {$sx + $switch_reach}]
lassign [extent [dict get $g metal1]] m1 -> m2
foreach {low high} [list $top_low $top_high $bottom_low $bottom_high] {
    rect metal1 [expr {$sx + $m1 + 0.35}] [expr {$sy + $low}] $reach_x [expr {$sy + $high}]
}
set ty [reach 1 gate [expr {$reach_x - 0.115}]]
rect metal1 [expr {$reach_x - 0.23}] [expr {$sy + $bottom_low}] $reach_x $ty
via1 [expr {$reach_x - 0.115}] $ty

# Deep n-well round the cascode; the kit's procedure taps its n-well ring on locali, which is
# tied to avdd below the cascode
set cx [lindex $cascode 0]
set cy [dict get $row_y pull]
set g [dict get $geometry cascode]
set hw [dict get $g half_width]
set dnw_left [expr {$cx - $hw - 1.6}]
set dnw_right [expr {$cx + $hw + 2.6}]
set dnw_bottom [expr {$cy + [dict get $g ring_bottom] - 1.6}]
set dnw_top [expr {$cy + [dict get $g ring_top] + 1.6}]
box values [internal $dnw_left] [internal $dnw_bottom] [internal $dnw_right] [internal $dnw_top]
sky130::deep_nwell_draw
rect pwell [expr {$dnw_left + 1.03}] [expr {$dnw_bottom + 1.03}] [expr {$dnw_right - 1.03}] [expr {$dnw_top - 1.03}]
set tap_y [expr {$dnw_bottom - 0.03}]
mcon $well_tap_x $tap_y
set ty [reach 3 avdd $well_tap_x]
rect metal1 [expr {$well_tap_x - 0.115}] [expr {$tap_y + 0.145}] [expr {$well_tap_x + 0.115}] $ty
via1 $well_tap_x $ty

# Place the capacitors and bring each plate to its track on metal3
set tabs {}
foreach place $cap_places {
    lassign $place kind cx cy top bottom
    box values 0 0 0 0
    getcell sq_bootstrap_cap_$kind child 0 0 parent [internal $cx] [internal $cy]
    lassign [dict get $geometry cap_$kind plate] p1 q1 p2 q2
    lassign [dict get $geometry cap_$kind top] t1 u1 t2 u2

    # Bottom plate straight down at its left end, top plate just right of it
    set bx [expr {$cx + $p1 + 0.25}]
    lappend tabs $bx
    set ty [reach 0 $bottom $bx]
    rect metal3 [expr {$bx - 0.25}] [expr {$cy + $q1}] [expr {$bx + 0.25}] $ty
    via2 $bx $ty

    # Top plate down on metal4 past the bottom plate, then through via3
    set tx [expr {$cx + $t1 + 1.0}]
    lappend tabs $tx
    set pad [expr {$cy + $q1 - $via3_drop}]
    rect metal4 [expr {$tx - 0.25}] [expr {$cy + $u1}] [expr {$tx + 0.25}] $pad
    via3 $tx $pad
    set ty [reach 0 $top $tx]
    via2 $tx $ty

    # Carry sense on down to its other channel here, not on a riser
    if {$top eq "sense"} {
        set ty [reach 1 sense $tx]
        via2 $tx $ty
    }
    rect metal3 [expr {$tx - 0.25}] $pad [expr {$tx + 0.25}] $ty
}

# Risers on metal3 right of the rows, one a net. They stop below the capacitors, so only the
# plate tabs must keep clear of them.
set riser_x [expr {$dnw_right + 0.4 + 1.5}]
foreach row $row_names {
    set last [lindex [dict get $placed $row] end]
    set riser_x [expr {max($riser_x, [lindex $last 0] + [dict get $geometry [lindex $last 1] half_width] + 1.5)}]
}
foreach tab $tabs {
    set riser_x [expr {max($riser_x, $tab + 0.8)}]
}
set riser_order {gate boot_top avdd trk hold track link_gate boot_bottom late pull_mid keep_gate reset_mid avss}
set risers [dict create]
foreach net $riser_order {
    set channels {}
    dict for {index heights} $track_y {
        if {[dict exists $heights $net]} { lappend channels $index }
    }
    if {$net eq "sense"} { continue }
    if {[llength $channels] > 1 || $net in {trk avdd avss}} {
        dict set risers $net [list $riser_x $channels]
        set riser_x [expr {$riser_x + $track_pitch}]
    }
}
dict for {net entry} $risers {
    lassign $entry rx channels
    set ys {}
    foreach index $channels {
        set ty [reach $index $net $rx]
        via2 $rx $ty
        lappend ys $ty
    }
    dict set risers $net [list $rx $ys]
}

# Left riser from the switch's vin strap to the vin track
set ty [reach 2 vin $vin_x]
via2 $vin_x $ty
via2 $vin_x $vin_y
rect metal3 [expr {$vin_x - 0.2}] [expr {$ty - 0.2}] [expr {$vin_x + 0.2}] [expr {$vin_y + 0.2}]

# Draw the track pieces
set labelled {}
set inner_labels {}
dict for {key xs} $pieces {
    lassign $key index net
    set ty [dict get $track_y $index $net]
    set xs [lsort -real $xs]
    set left [expr {[lindex $xs 0] - 0.3}]
    set right [expr {[lindex $xs end] + 0.3}]
    if {$right - $left < 0.8} { set right [expr {$left + 0.8}] }
    rect metal2 $left [expr {$ty - $track_half}] $right [expr {$ty + $track_half}]
    if {$net ni $labelled} {
        lappend labelled $net
        lappend inner_labels [list $net [expr {$left + 0.08}] $ty]
    }
}

# Label the inner nets too, so that a testbench can probe them in a patched copy
foreach entry $inner_labels {
    lassign $entry net x ty
    if {$net in {vin trk avdd avss}} { continue }
    box values [internal $x] [internal $ty] [internal $x] [internal $ty]
    label $net center metal2
}

# Guard ring round the whole cell, tied to avss
select top cell
lassign [box values] x1 y1 x2 y2
set left [expr {$x1 / 200.0 - 1.5}]
set bottom [expr {$y1 / 200.0 - 1.5}]
set right [expr {$x2 / 200.0 + 1.5}]
set top [expr {$y2 / 200.0 + 1.5}]
foreach {layer half} {psubdiff 0.3 psubdiffcont 0.085 locali 0.165 mcon 0.085 metal1 0.185} {
    rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]
    rect $layer [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]
    rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]
    rect $layer [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]
}

# Run the avss riser and every riser ends down to where it is needed, avss to the ring
dict for {net entry} $risers {
    lassign $entry rx ys
    set ys [lsort -real $ys]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    if {$net eq "avss"} {
        set low $bottom
        via1 $rx $bottom
        via2 $rx $bottom
    }
    rect metal3 [expr {$rx - 0.2}] [expr {$low - 0.2}] [expr {$rx + 0.2}] [expr {$high + 0.2}]
}

# Label the ports
port_label vin metal3 $vin_x [expr {$vin_y - 1.0}] 1
port_label vout metal2 [expr {$port_x + 0.3}] $vout_y 2
foreach {name index} {trk 3 avdd 4} {
    lassign [dict get $risers $name] rx ys
    port_label $name metal3 $rx [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}] $index
}
port_label avss metal1 [expr {($left + $right) / 2.0}] [expr {$bottom - 0.14}] 5

# Report the size and write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts "sq_bootstrap: [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um"
gds write [file join $output sq_bootstrap.gds]
save [file join $output sq_bootstrap]
puts "sq_bootstrap: written to $output"
quit -noprompt
