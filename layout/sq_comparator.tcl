# sq_comparator layout

set output [file normalize build/layout]
if {[info exists env(COMPARATOR_LAYOUT_DIR)]} {
    set output [file normalize $env(COMPARATOR_LAYOUT_DIR)]
}

source layout/drawing.tcl
start_drawing $output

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

# Contact only the middle half of the input devices' source, drain and gate, which takes about
# a quarter of the contact metal's coupling off each input gate
set short_contacts {pair kick}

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
    if {$kind in $short_contacts} {
        dict set parameters diffcov 50
        dict set parameters polycov 50
        dict set parameters viasrc 50
        dict set parameters viadrn 50
    }
    sky130::sky130_fd_pr__${type}_draw $parameters
    save [file join $output $cell]
    dict set geometry $kind [stripe_terminals [file join $output $cell.mag]]
    dict set geometry $kind type [string index $type 0]
}
puts "sq_comparator: [dict size $geometry] device cells drawn"

# Rows from the top, each a centre group listed left to right as {kind gate left right} and a
# half listed from the axis outwards as {kind gate outer inner}; the right half is the mirror
# of the left with every differential net swapped. The centre groups end in supply stripes, and
# the first device of each half turns its supply stripe to them, because the centre logic is
# not symmetric.
set rows {
    pair_top {} {
        {pair inn.u tail drainn} {pair inp.u tail drainp} {kick inp.u cancel cancel} {pair dummy dummy dummy}
    }
    pair_bottom {} {
        {pair inp.l tail drainp} {pair inn.l tail drainn} {kick inn.l cancel cancel} {pair dummy dummy dummy}
    }
    latch_p {} {
        {p4 rst avdd tail} {platch latchp drainp latchn} {platch latchp drainp latchn} {platch latchp drainp latchn}
    }
    logic_p {
        {p2 ckb avdd rst} {p2 en rst avdd} {p1 ck ckb avdd} {p1 en avdd enl} {p4 enl cancel cancelm} {p4 ckb cancelm avdd}
    } {
        {p2 latchn setnb avdd} {p1 setnb avdd setn} {p2 setn avdd norp} {p2 outn outp norp}
    }
    logic_n {
        {n2 en avss nandmid} {n2 ckb nandmid rst} {n05 ck avss ckb} {n3 ckb avss cancel} {n1 enl cancel avss}
    } {
        {n1 rst drainp avss} {n05 rst avss latchn} {n2 latchp avss latchn} {nbuf latchn avss setnb}
        {n05 setnb avss setn} {n1 setn avss outp} {n1 outn avss outp}
    }
    delay {
        {ndelay en avss enl} {ncap enl avss avss}
    } {}
}

# The top pair row is drawn upside down, so that both pair rows turn their gates to the channel
# between them and the inputs need no wiring over the devices
set flipped {pair_top}

set twin {inp inn drainp drainn latchp latchn setnb setpb setn setp norp norn outp outn}
proc mirror {net} {
    global twin
    set parts [split $net .]
    set index [lsearch $twin [lindex $parts 0]]
    if {$index < 0} { return $net }
    return [join [lreplace $parts 0 0 [lindex $twin [expr {$index ^ 1}]]] .]
}

# Channels between the rows, tracks listed from the top. A pair "a/b" is one height with net a
# in the left half and net b in the right half, and "-" leaves a height empty.
set channels {
    above_pair  {cancel avdd.b drainn - drainp avdd.a tail}
    pair_gap    {inp.u - - inn.u inn.l - - inp.l}
    below_pair  {tail avdd.a drainn - drainp avdd.b cancel - rst latchp/latchn}
    below_latch {tail avdd drainp/drainn latchn/latchp setnb/setpb setn/setp outn/outp enl ckb en ck}
    between     {cancel cancelm avdd norp/norn outp/outn setn/setp setnb/setpb rst ckb enl ck en avdd.2 - latchp.x - latchn.x - avdd.3 latchp/latchn latchn/latchp outn/outp}
    below_n     {avss nandmid cancel ckb rst avss.4 drainp/drainn latchn/latchp setnb/setpb setn/setp avss.2 avss.5 outp.x - outn.x avss.6 avss.3 outp/outn en enl}
    below_delay {avss enl}
}
set track_pitch 0.8
set track_half 0.16

# Input tracks are drawn narrow, widened only at their vias
set input_half 0.08
set margin 0.7

# A differential net crosses the axis on a track of its own (name.x) that no stub lands on, so
# that the stubs of both nets are equally long. Each crossing pair lies between shields, with
# empty heights between the two tracks and beside the latch tracks to keep their load down.
# Shields run past both ends of those tracks.
set shield_reach 15.1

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
    set sign [expr {$row in $flipped ? -1 : 1}]
    foreach device $devices {
        set kind [lindex $device 2]
        foreach edge {ring_top ring_bottom} {
            set edge_y [expr {$sign * [dict get $geometry $kind $edge]}]
            set top [expr {max($top, $edge_y)}]
            set bottom [expr {min($bottom, $edge_y)}]
        }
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

# Verticals on metal3, {net x channels}; twins are drawn mirrored with the swapped net. A
# channel written channel:net lands on another track of the same net, and channel:net:pass only
# runs the vertical on to the height of that track, so that twin verticals are equally long. Over the pair rows the
# verticals run above the gaps between guard rings, never over a gate, to keep them off the
# inputs. The drain verticals keep clear of the clocked nets and of the shared logic in the
# centre of the logic rows. A vertical that ends next to the crossing drain tracks is placed
# where only one of them passes, so that its twin sees the other.
set verticals {
    twin inp.u  -0.5   {pair_gap pair_gap:inp.l}
    twin tail   -2.87  {above_pair below_pair}
    twin tail   -4.04  {below_pair below_latch}
    twin drainp -5.74  {above_pair above_pair:drainn:pass below_pair below_latch}
    twin drainp -7.6   {below_latch below_n}
    twin cancel -8.61  {above_pair below_pair}
    twin cancel -5.0   {below_pair between below_n}
    one  rst    0      {below_pair between below_n}
    twin latchp -8.4   {below_pair between between:latchp.x between:latchn.x:pass}
    twin latchp 9.3    {below_latch between between:latchp.x below_n}
    twin setnb  -10.5  {below_latch between below_n}
    twin setn   -11.6  {below_latch between below_n}
    twin outp   -12.4  {between below_n below_n:outp.x}
    twin outp   13.6   {below_latch between below_n:outp.x below_n:outn.x:pass}
    twin avdd   -11.26 {above_pair:avdd.a above_pair:avdd.b below_pair:avdd.a below_pair:avdd.b below_latch}
    twin avdd   -14.8  {below_latch between between:avdd.2 between:avdd.3}
    twin ck     -1.8   {below_latch between}
    twin en     -2.6   {below_latch between below_n}
    twin ckb    -3.4   {below_latch between below_n}
    twin enl    -0.9   {below_latch between below_n below_delay}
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
    if {$row in $flipped} {
        set sign -1
        set orientation v
        set gate_channel [dict get $channel_below $row]
        set stripe_channel [dict get $channel_above $row]
    } else {
        set sign 1
        set orientation 0
        set gate_channel [dict get $channel_above $row]
        set stripe_channel [dict get $channel_below $row]
    }
    foreach device $devices {
        lassign $device x sense kind gate first second
        set cell sq_comparator_$kind
        set g [dict get $geometry $kind]
        box values 0 0 0 0
        getcell $cell $orientation child 0 0 parent [internal $x] [internal $row_y]
        identify device[incr index]

        # Gate out to its track, or onto the guard ring for a dummy
        set pad [expr {$row_y + $sign * [dict get $g gate]}]
        set ring_gate [expr {$row_y + $sign * [dict get $g ring_top]}]
        set ring_stripe [expr {$row_y + $sign * [dict get $g ring_bottom]}]
        if {$gate eq "dummy"} {
            rect metal1 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] [expr {$ring_gate + $sign * 0.2}]
            mcon $x $ring_gate
            lappend dummy_ties [list $x $row_y [dict get $g half_width]]
        } else {
            set ty [reach $gate_channel $gate $x]
            rect metal1 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] $ty
            via1 $x $ty
        }

        # Source and drain out to their tracks, tying the ring where the net is its well's
        set nets [expr {$sense > 0 ? [list $first $second] : [list $second $first]}]
        set stripe [dict get $g stripe]
        set bottom [expr {$row_y + $sign * ([dict get $g bottom] + 0.1)}]
        set well [expr {[dict get $g type] eq "p" ? "avdd" : "avss"}]
        foreach net $nets sx [list [expr {$x - $stripe}] [expr {$x + $stripe}]] {
            if {$net eq "dummy"} {
                rect metal1 [expr {$sx - 0.115}] $bottom [expr {$sx + 0.115}] [expr {$ring_stripe - $sign * 0.2}]
                mcon $sx $ring_stripe
                continue
            }
            set ty [reach $stripe_channel $net $sx]
            rect metal1 [expr {$sx - 0.115}] $bottom [expr {$sx + 0.115}] $ty
            via1 $sx $ty
            if {$net eq $well} { mcon $sx $ring_stripe }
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
            set parts [split $channel :]
            if {[llength $parts] > 1} { lset parts 1 [mirror [lindex $parts 1]] }
            join $parts :
        }]
        lappend rises [list [mirror $net] [expr {-$x}] $mirrored]
    }
}
foreach rise $rises {
    lassign $rise net x list
    set ys {}
    foreach channel $list {
        set track $net
        set pass ""
        if {[string match *:* $channel]} { lassign [split $channel :] channel track pass }
        if {$pass eq "pass"} {
            set index [lsearch [dict get $channels $channel] $track]
            lappend ys [lindex [dict get $track_y $channel] $index]
            continue
        }
        set ty [reach $channel $track $x]
        via2 $x $ty
        lappend ys $ty
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# Tie the pair array's wells to the avdd verticals through its outer dummies
foreach tie $dummy_ties {
    lassign $tie x y hw
    set outer [expr {$x < 0 ? $x - $hw : $x + $hw}]
    mcon $outer $y
    via1 $outer $y
    via2 $outer $y
}

# Stretch the drain tracks above the pair to the length of those below it. Tail runs next to
# the pair rows and cancel on the far side, each behind a shield, and the two channels swap the
# drain order, so that each drain has tail and cancel as second neighbours once and the longer
# stubs once.
foreach {channel net x} {above_pair drainp 3.66 above_pair drainn -3.66} {
    reach $channel $net $x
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
    set half [expr {$channel eq "pair_gap" ? $input_half : $track_half}]
    rect metal2 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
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
foreach {channel name} {below_n avss below_n avss.2 below_n avss.3 below_n avss.4 below_n avss.5 below_n avss.6 below_delay avss} {
    set ty [lindex [dict get $track_y $channel] [lsearch [dict get $channels $channel] $name]]
    rect metal2 [expr {$left - 0.3}] [expr {$ty - $track_half}] [expr {$right + 0.3}] [expr {$ty + $track_half}]
    square via1 $left $ty 0.26
    square via1 $right $ty 0.26
}

# Label the ports on their tracks and verticals
set index 1
foreach {name channel track} {inp pair_gap inp.u inn pair_gap inn.u ck below_latch ck en below_latch en outp below_n outp.x outn below_n outn.x} {
    set ty [lindex [dict get $track_y $channel] [lsearch [dict get $channels $channel] $track]]
    lassign [dict get $spans $channel $track F] x1 x2
    port_label $name metal2 [expr {($x1 + $x2) / 2.0}] $ty $index
    incr index
}
port_label avdd metal3 -11.26 [expr {[lindex [dict get $track_y below_latch] 0] + 0.5}] $index
port_label avss metal1 [expr {($left + $right) / 2.0}] [expr {$bottom - 0.14}] [incr index]

# Report the size and write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts "sq_comparator: [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um"
gds write [file join $output sq_comparator.gds]
save [file join $output sq_comparator]
puts "sq_comparator: written to $output"
quit -noprompt
