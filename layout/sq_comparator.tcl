# sq_comparator layout

set output [file normalize build/layout]
if {[info exists env(COMPARATOR_LAYOUT_DIR)]} {
    set output [file normalize $env(COMPARATOR_LAYOUT_DIR)]
}

drc off
units internal
snap internal
file mkdir $output
addpath $output

proc internal {um} {
    return [expr {round($um * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] left right
    lassign [lsort -real [list $y1 $y2]] bottom top
    box values [internal $left] [internal $bottom] [internal $right] [internal $top]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Device cells, one a size, drawn by the kit's generator with a guard ring and the gate
# contact on top only, so that source and drain can leave downwards on metal1
set kinds {
    pair   pfet_01v8_lvt 7   1
    kick   pfet_01v8_lvt 7.5 1
    platch pfet_01v8     8   0.15
    p4     pfet_01v8     4   0.15
    p2     pfet_01v8     2   0.15
    p1     pfet_01v8     1   0.15
    n3     nfet_01v8     3   0.15
    n2     nfet_01v8     2   0.15
    n1     nfet_01v8     1   0.15
    n05    nfet_01v8     0.5 0.15
    nbuf   nfet_01v8     0.42 0.5
    ndelay nfet_01v8     0.42 8
    ncap   nfet_01v8     4   3
}

# Read back a cell's terminals from its saved file, in um about its origin
proc terminals {file} {
    set section ""
    set shapes [dict create]
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $section [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set shapes ring [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    set contacts [expr {[dict exists $shapes pdiffc] ? [dict get $shapes pdiffc] : [dict get $shapes ndiffc]}]
    foreach shape $contacts {
        lassign $shape x1 y1 x2 y2
        if {$x1 < 0} { set stripe $shape }
    }
    lassign $stripe x1 y1 x2 y2
    lassign [lindex [dict get $shapes polycont] 0] p1 q1 p2 q2
    lassign [dict get $shapes ring] r1 s1 r2 s2
    return [dict create \
        stripe [expr {-($x1 + $x2) / 400.0}] \
        bottom [expr {$y1 / 200.0}] top [expr {$y2 / 200.0}] \
        gate [expr {($q1 + $q2) / 400.0}] \
        half_width [expr {$r2 / 200.0}] ring_bottom [expr {$s1 / 200.0}] ring_top [expr {$s2 / 200.0}]]
}

set geometry [dict create]
foreach {kind type w l} $kinds {
    set cell sq_comparator_$kind
    file delete [file join $output $cell.mag]
    load $cell
    select top cell
    erase *
    box values 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${type}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters topc 1
    dict set parameters botc 0
    sky130::sky130_fd_pr__${type}_draw $parameters
    save [file join $output $cell]
    dict set geometry $kind [terminals [file join $output $cell.mag]]
    dict set geometry $kind type [string index $type 0]
}
puts "sq_comparator: [dict size $geometry] device cells drawn"

# Rows from the top, each a centre group listed left to right as {kind gate left right} and a
# half listed from the axis outwards as {kind gate outer inner}; the right half is the mirror
# of the left with every differential net swapped
set rows {
    pair_top {} {
        {pair inn tail drainn} {pair inp tail drainp} {kick inp cancel cancel} {pair dummy dummy dummy}
    }
    pair_bottom {} {
        {pair inp tail drainp} {pair inn tail drainn} {kick inn cancel cancel} {pair dummy dummy dummy}
    }
    latch_p {} {
        {p4 rst avdd tail} {platch latchp drainp latchn} {platch latchp drainp latchn} {platch latchp drainp latchn}
    }
    logic_p {
        {p4 ckb avdd cancelm} {p4 enl cancelm cancel} {p1 en enl avdd} {p1 ck avdd ckb} {p2 ckb avdd rst} {p2 en rst avdd}
    } {
        {p2 latchn avdd setnb} {p1 setnb avdd setn} {p2 setn avdd norp} {p2 outn outp norp}
    }
    logic_n {
        {n1 enl avss cancel} {n3 ckb cancel avss} {n05 ck ckb avss} {n2 ckb rst nandmid} {n2 en nandmid avss}
    } {
        {n1 rst avss drainp} {n05 rst avss latchn} {n2 latchp avss latchn} {nbuf latchn avss setnb}
        {n05 setnb avss setn} {n1 setn avss outp} {n1 outn avss outp}
    }
    delay {
        {ndelay en avss enl} {ncap enl avss avss}
    } {}
}

set twin {inp inn drainp drainn latchp latchn setnb setpb setn setp norp norn outp outn}
proc mirror {net} {
    global twin
    set parts [split $net .]
    set index [lsearch $twin [lindex $parts 0]]
    if {$index < 0} { return $net }
    return [join [lreplace $parts 0 0 [lindex $twin [expr {$index ^ 1}]]] .]
}

# Channels between the rows, tracks listed from the top. A pair "a/b" is one height with net a
# in the left half and net b in the right half.
set channels {
    above_pair  {inp inn}
    pair_gap    {cancel tail drainp/drainn drainn/drainp inp/inn inn/inp}
    below_pair  {cancel tail drainp/drainn drainn/drainp rst latchp/latchn}
    below_latch {tail avdd drainp/drainn avdd.2 drainp.x drainn.x avdd.3 latchn/latchp setnb/setpb setn/setp outn/outp enl ckb en ck}
    between     {cancel cancelm avdd norp/norn outp/outn setn/setp setnb/setpb rst ckb enl ck en avdd.2 latchp latchn avdd.3 outn/outp}
    below_n     {avss nandmid cancel ckb rst avss.4 drainp/drainn latchn/latchp setnb/setpb setn/setp avss.2 outp outn avss.3 en enl}
    below_delay {avss enl}
}
set track_pitch 0.8
set track_half 0.16
set margin 0.7

# Shields beside the crossing tracks of differential nets run past both ends of those tracks
set shield_reach 13.5

# Rings of neighbouring devices keep the tap spacing, so their contacts never touch
set ring_gap 0.44

# Place the devices of one row about x = 0
proc place_row {centre half} {
    global geometry
    set placed {}
    set x 0.0
    set previous ""
    foreach device $centre {
        set kind [lindex $device 0]
        set hw [dict get $geometry $kind half_width]
        if {$previous ne ""} { set x [expr {$x + $previous + $::ring_gap + $hw}] }
        lappend placed [list $x {*}$device]
        set previous $hw
    }
    if {[llength $placed]} {
        set first [lindex $placed 0 0]
        set last [lindex $placed end 0]
        set left_hw [dict get $geometry [lindex $placed 0 1] half_width]
        set shift [expr {-($first + $last) / 2.0}]
        set result {}
        foreach item $placed {
            lassign $item x kind gate left right
            lappend result [list [expr {$x + $shift}] 1 $kind $gate $left $right]
        }
        set edge [expr {$first + $shift - $left_hw}]
    } else {
        set result {}
        set edge [expr {$::ring_gap / 2.0}]
    }
    foreach device $half {
        lassign $device kind gate outer inner
        set hw [dict get $geometry $kind half_width]
        set x [expr {$edge - $::ring_gap - $hw}]
        lappend result [list $x 1 $kind $gate $outer $inner]
        lappend result [list [expr {-$x}] -1 $kind [mirror $gate] [mirror $outer] [mirror $inner]]
        set edge [expr {$x - $hw}]
    }
    return $result
}

# Stack the rows and channels from the top down
set placement [dict create]
set track_y [dict create]
set y 0.0
set channel_names [dict keys $channels]
set row_table [dict create]
foreach {row centre half} $rows {
    dict set row_table $row [list $centre $half]
}
set row_names [dict keys $row_table]
foreach channel $channel_names {
    set tracks [dict get $channels $channel]
    set heights {}
    foreach track $tracks {
        lappend heights $y
        set y [expr {$y - $track_pitch}]
    }
    dict set track_y $channel $heights
    set row [lindex $row_names [lsearch $channel_names $channel]]
    if {$row eq ""} { break }
    set devices [place_row {*}[dict get $row_table $row]]
    set top -1e9
    set bottom 1e9
    foreach device $devices {
        set kind [lindex $device 2]
        set top [expr {max($top, [dict get $geometry $kind ring_top])}]
        set bottom [expr {min($bottom, [dict get $geometry $kind ring_bottom])}]
    }
    set row_y [expr {$y + $track_pitch - $margin - 0.085 - $top}]
    dict set placement $row [list $row_y $devices]
    set y [expr {$row_y + $bottom - 0.085 - $margin}]
}
dict for {row entry} $placement {
    lassign $entry row_y devices
    set xs {}
    foreach device $devices { lappend xs [format %.2f [lindex $device 0]] }
    puts "sq_comparator: row $row at y = [format %.2f $row_y]: [lsort -real $xs]"
}
dict for {channel heights} $track_y {
    puts "sq_comparator: channel $channel tracks [lmap h $heights {format %.2f $h}]"
}

# Verticals on metal3, {net x channels}; twins are drawn mirrored with the swapped net, and a
# channel written channel:net lands on another track of the same net
set verticals {
    twin inp    -2.6   {above_pair pair_gap}
    twin inp    5.7    {above_pair pair_gap}
    twin drainp -1.2   {pair_gap below_pair below_latch below_latch:drainp.x below_n}
    twin drainp 1.9    {pair_gap below_pair below_latch:drainp.x}
    twin tail   -3.3   {pair_gap below_pair below_latch}
    twin cancel -7.175 {pair_gap below_pair between below_n}
    one  rst    0      {below_pair between below_n}
    twin latchp -8.0   {below_pair between}
    twin latchp 8.8    {below_latch between below_n}
    twin setnb  -9.6   {below_latch between below_n}
    twin setn   -10.4  {below_latch between below_n}
    twin outp   -12.0  {between below_n}
    twin outp   12.7   {below_latch between below_n}
    twin avdd   -5.9   {below_latch below_latch:avdd.2 below_latch:avdd.3 between between:avdd.2 between:avdd.3}
    twin enl    -1.9   {below_latch between below_n below_delay}
    twin ckb    -2.6   {below_latch between below_n}
    twin en     -3.3   {below_latch between below_n}
    twin ck     -4.0   {below_latch between}
}

# Find the track of a net in a channel, and the part of it that x belongs to
proc track_of {channel net x} {
    global channels
    set index 0
    foreach track [dict get $channels $channel] {
        if {[string match */* $track]} {
            lassign [split $track /] left right
            if {$x < 0 && $left eq $net} { return [list $index L] }
            if {$x > 0 && $right eq $net} { return [list $index R] }
        } elseif {$track eq $net} {
            return [list $index F]
        }
        incr index
    }
    error "no track for $net at $x in $channel"
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.37
    square via2 $x $y 0.28
}

proc mcon {x y} {
    square mcon $x $y 0.17
}

# Collect the points of every track piece
set pieces [dict create]
proc reach {channel net x} {
    global pieces
    lassign [track_of $channel $net $x] index part
    dict lappend pieces [list $channel $index $part] $x
    return [lindex [dict get $::track_y $channel] $index]
}

# Place every device and run its stubs to the channels above and below
file delete [file join $output sq_comparator.mag]
load sq_comparator
select top cell
erase *
set index 0
set channel_above [dict create]
set channel_below [dict create]
foreach row $row_names upper $channel_names lower [lrange $channel_names 1 end] {
    dict set channel_above $row $upper
    dict set channel_below $row $lower
}
set dummy_ties {}
dict for {row entry} $placement {
    lassign $entry row_y devices
    foreach device $devices {
        lassign $device x sense kind gate first second
        set cell sq_comparator_$kind
        set g [dict get $geometry $kind]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [internal $x] [internal $row_y]
        identify device[incr index]

        # Gate up to its track, or onto the guard ring for a dummy
        set pad [expr {$row_y + [dict get $g gate]}]
        set ring_top [expr {$row_y + [dict get $g ring_top]}]
        set ring_bottom [expr {$row_y + [dict get $g ring_bottom]}]
        if {$gate eq "dummy"} {
            rect metal1 [expr {$x - 0.115}] [expr {$pad - 0.1}] [expr {$x + 0.115}] [expr {$ring_top + 0.2}]
            mcon $x $ring_top
            lappend dummy_ties [list $x $row_y [dict get $g half_width]]
        } else {
            set ty [reach [dict get $channel_above $row] $gate $x]
            rect metal1 [expr {$x - 0.115}] [expr {$pad - 0.1}] [expr {$x + 0.115}] $ty
            via1 $x $ty
        }

        # Source and drain down to their tracks, tying the ring where the net is its well's
        set nets [expr {$sense > 0 ? [list $first $second] : [list $second $first]}]
        set stripe [dict get $g stripe]
        set bottom [expr {$row_y + [dict get $g bottom] + 0.1}]
        set well [expr {[dict get $g type] eq "p" ? "avdd" : "avss"}]
        foreach net $nets sx [list [expr {$x - $stripe}] [expr {$x + $stripe}]] {
            if {$net eq "dummy"} {
                rect metal1 [expr {$sx - 0.115}] $bottom [expr {$sx + 0.115}] [expr {$ring_bottom - 0.2}]
                mcon $sx $ring_bottom
                continue
            }
            set ty [reach [dict get $channel_below $row] $net $sx]
            rect metal1 [expr {$sx - 0.115}] $bottom [expr {$sx + 0.115}] $ty
            via1 $sx $ty
            if {$net eq $well} { mcon $sx $ring_bottom }
        }
    }
}
puts "sq_comparator: $index devices placed"

# Draw the verticals
set rises {}
foreach {kind net x list} $verticals {
    lappend rises [list $net $x $list]
    if {$kind eq "twin"} {
        set mirrored [lmap channel $list {
            if {[string match *:* $channel]} {
                lassign [split $channel :] name track
                string cat $name : [mirror $track]
            } else {
                set channel
            }
        }]
        lappend rises [list [mirror $net] [expr {-$x}] $mirrored]
    }
}
foreach rise $rises {
    lassign $rise net x list
    set ys {}
    foreach channel $list {
        set track $net
        if {[string match *:* $channel]} { lassign [split $channel :] channel track }
        set ty [reach $channel $track $x]
        via2 $x $ty
        lappend ys $ty
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Tie the pair array's wells to avdd through its outer dummies
set array_ties {}
foreach tie $dummy_ties {
    lassign $tie x y hw
    set outer [expr {$x < 0 ? $x - $hw : $x + $hw}]
    mcon $outer $y
    via1 $outer $y
    via2 $outer $y
    dict lappend array_ties $outer $y
}
dict for {x ys} $array_ties {
    set ty [reach below_latch avdd $x]
    via2 $x $ty
    rect metal3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# Draw the track pieces
dict for {key xs} $pieces {
    lassign $key channel index part
    set ty [lindex [dict get $track_y $channel] $index]
    set xs [lsort -real $xs]
    set left [expr {[lindex $xs 0] - 0.3}]
    set right [expr {[lindex $xs end] + 0.3}]
    if {$right - $left < 0.8} { set right [expr {$left + 0.8}] }
    set name [lindex [dict get $channels $channel] $index]
    if {[string match avdd.* $name]} {
        set left [expr {min($left, -$shield_reach)}]
        set right [expr {max($right, $shield_reach)}]
    }
    rect metal2 $left [expr {$ty - $track_half}] $right [expr {$ty + $track_half}]
    dict set spans $channel [lindex [dict get $channels $channel] $index] $part [list $left $right]
}

# Guard ring round the whole block, tied to avss
select top cell
lassign [box values] x1 y1 x2 y2
set ring [list [expr {$x1 / 200.0 - 1.5}] [expr {$y1 / 200.0 - 1.5}] [expr {$x2 / 200.0 + 1.5}] [expr {$y2 / 200.0 + 1.5}]]
lassign $ring left bottom right top
foreach {layer half} {psubdiff 0.3 psubdiffcont 0.085 locali 0.165 mcon 0.085 metal1 0.185} {
    rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$bottom + $half}]
    rect $layer [expr {$left - $half}] [expr {$top - $half}] [expr {$right + $half}] [expr {$top + $half}]
    rect $layer [expr {$left - $half}] [expr {$bottom - $half}] [expr {$left + $half}] [expr {$top + $half}]
    rect $layer [expr {$right - $half}] [expr {$bottom - $half}] [expr {$right + $half}] [expr {$top + $half}]
}

# Run the avss tracks and shields out to the ring
foreach {channel name} {below_n avss below_n avss.2 below_n avss.3 below_n avss.4 below_delay avss} {
    set ty [lindex [dict get $track_y $channel] [lsearch [dict get $channels $channel] $name]]
    rect metal2 [expr {$left - 0.3}] [expr {$ty - $track_half}] [expr {$right + 0.3}] [expr {$ty + $track_half}]
    square via1 $left $ty 0.26
    square via1 $right $ty 0.26
}

# Label the ports on their tracks and verticals
proc port_label {name layer x y index} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name center $layer
    port make
    port $name index $index
}
set index 1
foreach {name channel} {inp above_pair inn above_pair ck below_latch en below_latch outp below_n outn below_n} {
    set ty [lindex [dict get $track_y $channel] [lsearch [dict get $channels $channel] $name]]
    lassign [dict get $spans $channel $name F] x1 x2
    port_label $name metal2 [expr {($x1 + $x2) / 2.0}] $ty $index
    incr index
}
set x [lindex [dict keys $array_ties] 0]
port_label avdd metal3 $x [expr {[lindex [dict get $track_y below_latch] 0] + 0.5}] $index
port_label avss metal1 [expr {($left + $right) / 2.0}] [expr {$bottom - 0.14}] [incr index]

# Report the size and write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts "sq_comparator: [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um"
gds write [file join $output sq_comparator.gds]
save [file join $output sq_comparator]
puts "sq_comparator: written to $output"
quit -noprompt
