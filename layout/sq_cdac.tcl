# sq_cdac array layout

set output [file normalize build/layout]
if {[info exists env(CDAC_LAYOUT_DIR)]} {
    set output [file normalize $env(CDAC_LAYOUT_DIR)]
}

# Grid, in um
set columns 16
set rows 32
set pitch_x 6.1
set pitch_y 4.6

# Unit frame as the kit's generator draws it, in um about its origin, with the plate widened
# to the left so that only 0.4 um of each column gap is open under the next column's strap
set plate {-3.27 -1.7 2.43 1.7}
set capm_metal {-2.035 0.575}
set stub {1.93 2.41 1.64}

# Lanes, buses and ports, in um
set spine_half 0.15
set lane_half 0.15
set lane_x {0.5 -0.1 -0.7 -1.3 -1.9 -2.5}
set via_x 1.14
set skirt {-3.0 -1.2}
set link {-3.35 1.14 1.6}
set skirt_x {-3.27 2.43}
set exit_y -7.0
set bus_y -8.0
set bus_pitch 1.5
set bus_half 0.15
set riser_x -12.5

# Bus and riser slots, with empty slots on each side of b7 to keep its neighbours away
set slot {b8 0 b7 2 b6 4 b5 5 b4 6 b3 7 b2 8 b1 9 b0 10 bd 11}
set nets {b8 b7 b6 b5 b4 b3 b2 b1 b0 bd}
set sizes {256 128 64 32 16 8 4 2 1 1}

# Lower half-columns, each a list of groups and their unit counts from the array's edge inwards.
# The upper half of column c mirrors the lower half of column 15 - c, with b0 turned into bd.
set halves {
    {b8 16} {b8 16} {b6 16} {b5 12 b6 4} {b8 16} {b8 16} {b4 7 b5 2 b3 3 b2 2 b1 1 b0 1}
    {b8 16} {b8 16} {b8 16} {b8 16} {b7 8 b6 8} {b7 16} {b7 16} {b7 16}
    {b6 4 b5 2 b4 1 b3 1 b7 8}
}

proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] left right
    lassign [lsort -real [list $y1 $y2]] bottom top
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Draw a row of vias with both metals 0.06 um past the contacts on every side, for the
# enclosure rules
proc vias {type xs y half} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $type]
    set outer [expr {$half + 0.06}]
    set xs [lsort -real $xs]
    foreach metal $metals {
        rect $metal [expr {[lindex $xs 0] - $outer}] [expr {$y - $outer}] \
            [expr {[lindex $xs end] + $outer}] [expr {$y + $outer}]
    }
    foreach x $xs {
        rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc via {type x y half} {
    vias $type [list $x] $y $half
}

# Fill each half-column from the edge and mirror it about the array's centre
proc place {columns rows halves} {
    set half [expr {$rows / 2}]
    set placement [dict create]
    for {set c 0} {$c < $columns} {incr c} {
        set r 0
        foreach {net count} [lindex $halves $c] {
            for {set k 0} {$k < $count} {incr k} {
                dict set placement [list $c $r] $net
                set mirror [list [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}]]
                dict set placement $mirror [expr {$net eq "b0" ? "bd" : $net}]
                incr r
            }
        }
        if {$r != $half} {
            error "half-column $c holds $r units, not $half"
        }
    }
    return $placement
}

set placement [place $columns $rows $halves]

# Check the group sizes before drawing
foreach net $nets size $sizes {
    set count [llength [lsearch -all [dict values $placement] $net]]
    if {$count != $size} {
        error "placement gives $net $count units, not $size"
    }
}
puts "sq_cdac: placement of [dict size $placement] units checked"

# Bottom-plate wiring follows the placement
set wiring $placement

# Map a height measured from the lower edge row to the upper half
proc fold {half y} {
    global rows pitch_y
    return [expr {$half eq "lower" ? $y : ($rows - 1) * $pitch_y - $y}]
}

proc row_of {half k} {
    global rows
    return [expr {$half eq "lower" ? $k : $rows - 1 - $k}]
}

drc off
units internal
snap internal

# Start from empty cells, not from an earlier run's files
file mkdir $output
file delete [file join $output sq_cdac.mag] [file join $output sq_cdac_unit.mag]

proc internal {um} {
    return [expr {round($um * 200)}]
}

# Draw one unit from the kit's generator in a cell of its own
load sq_cdac_unit
select top cell
erase *
box values 0 0 0 0
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w 3
dict set parameters l 3
sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

# Widen the bottom plate over the column gap on its left
rect metal3 [lindex $plate 0] [lindex $plate 1] -2.4 [lindex $plate 3]
save [file join $output sq_cdac_unit]
addpath $output

load sq_cdac
select top cell
erase *

proc unit {x y} {
    box values 0 0 0 0
    getcell sq_cdac_unit child 0 0 parent [internal $x] [internal $y]
}

# Wire the upper half as the mirror image of the lower half, so that the rows next to
# both dummy rows have their gaps covered by their own skirts
proc side {r} {
    global rows
    return [expr {$r < $rows / 2 ? 1 : -1}]
}

# Draw a unit's skirt, which covers the row gap on the far side from the centre. A linked
# skirt reaches on under the next unit out and joins its plate, so that a half-column of one
# group needs no wire of its own under the plates.
proc skirt {x y side linked} {
    global skirt skirt_x via_x link
    set far [lindex $skirt 0]
    if {$linked} {
        set far [lindex $link 0]
    }
    rect metal2 [expr {$x + [lindex $skirt_x 0]}] [expr {$y + $side * $far}] \
        [expr {$x + [lindex $skirt_x 1]}] [expr {$y + $side * [lindex $skirt 1]}]
    set columns {}
    foreach column [lrange $link 1 end] {
        lappend columns [expr {$x + $column}]
    }
    vias via2 $columns [expr {$y + $side * ([lindex $skirt 1] - 0.25)}] 0.14
    if {$linked} {
        vias via2 $columns [expr {$y + $side * ($far + 0.2)}] 0.14
    }
}

# Find the half-columns of one group, whose skirts are linked
proc single {wiring c half} {
    global rows
    set nets {}
    for {set k 0} {$k < $rows / 2} {incr k} {
        lappend nets [dict get $wiring [list $c [row_of $half $k]]]
    }
    return [expr {[llength [lsort -unique $nets]] == 1}]
}

# Draw the real units
dict for {cell net} $placement {
    lassign $cell c r
    set x [expr {$c * $pitch_x}]
    set y [expr {$r * $pitch_y}]
    set half [expr {$r < $rows / 2 ? "lower" : "upper"}]
    set k [expr {$half eq "lower" ? $r : $rows - 1 - $r}]
    unit $x $y
    skirt $x $y [side $r] [expr {$k > 0 && [single $wiring $c $half]}]
}

# Draw the dummy ring without its corners, which shield no unit and only add to the top plate
set ring {}
for {set c -1} {$c <= $columns} {incr c} {
    lappend ring [list $c -1] [list $c $rows]
}
for {set r 0} {$r < $rows} {incr r} {
    lappend ring [list -1 $r] [list $columns $r]
}
foreach cell $ring {
    lassign $cell c r
    if {$c in [list -1 $columns] && $r in [list -1 $rows]} {
        continue
    }
    unit [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]
}
puts "sq_cdac: [expr {[llength $ring] - 4}] dummy units"

# Join the top plates with a met4 strap on each column
set low [expr {-$pitch_y - [lindex $stub 2]}]
set high [expr {$rows * $pitch_y + [lindex $stub 2]}]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch_x}]
    rect metal4 [expr {$x + [lindex $capm_metal 0]}] $low [expr {$x + [lindex $capm_metal 1]}] $high
}

# Tie both plates of the dummies to the top plate
foreach c [list -1 $columns] {
    set x [expr {$c * $pitch_x}]
    rect metal4 [expr {$x + [lindex $capm_metal 0]}] $low [expr {$x + [lindex $stub 1]}] $high
}
set left [expr {-$pitch_x + [lindex $capm_metal 0]}]
set right [expr {$columns * $pitch_x + [lindex $stub 1]}]
rect metal4 $left [expr {$high - 2 * [lindex $stub 2]}] $right $high
rect metal4 $left $low $right [expr {$low + 2 * [lindex $stub 2]}]

proc bus_y {net} {
    global slot bus_y bus_pitch
    return [expr {$bus_y - [dict get $slot $net] * $bus_pitch}]
}

proc riser_x {net} {
    global slot riser_x bus_pitch
    return [expr {$riser_x - [dict get $slot $net] * $bus_pitch}]
}

# Order groups from the smallest up, so that the largest takes the lane slot far from the others
proc by_weight {a b} {
    global nets
    return [expr {[lsearch $nets $b] - [lsearch $nets $a]}]
}

# Join the units of each half-column and drop each net to its bus
set drops [dict create]
foreach half {lower upper} {
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$c * $pitch_x}]
        set members {}
        set reach [dict create]
        for {set k 0} {$k < $rows / 2} {incr k} {
            set net [dict get $wiring [list $c [row_of $half $k]]]
            if {$net ni $members} {
                lappend members $net
            }
            dict set reach $net $k
        }

        # Run one group's linked skirts out under the dummy row on a met2 spine
        if {[llength $members] == 1} {
            set x [expr {$x0 + $via_x}]
            set end [lindex $skirt 1]
            rect metal2 [expr {$x - $spine_half}] [fold $half $exit_y] [expr {$x + $spine_half}] [fold $half $end]
            dict lappend drops $net [list $half $x]
            continue
        }

        # Run several groups on met1 lanes, which pass under the other groups' skirts
        if {[llength $members] > [llength $lane_x]} {
            error "half-column $c ($half) holds [llength $members] groups, more than its lanes"
        }
        set members [lsort -command by_weight $members]
        set slots [concat [lrange $lane_x 0 [llength $members]-2] [lindex $lane_x end]]
        set lanes [dict create]
        foreach net $members lane $slots {
            set x [expr {$x0 + $lane}]
            dict set lanes $net $x
            set end [expr {[dict get $reach $net] * $pitch_y + 0.15}]
            rect metal1 [expr {$x - $lane_half}] [fold $half [expr {$exit_y - 0.15}]] \
                [expr {$x + $lane_half}] [fold $half $end]
            via via1 $x [fold $half $exit_y] 0.13
            dict lappend drops $net [list $half $x]
        }
        for {set k 0} {$k < $rows / 2} {incr k} {
            set net [dict get $wiring [list $c [row_of $half $k]]]
            set x [dict get $lanes $net]
            set y [fold $half [expr {$k * $pitch_y}]]
            via via2 [expr {$x0 + $via_x}] $y 0.14
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x0 + $via_x + 0.14}] [expr {$y + 0.15}]
            via via1 $x $y 0.13
        }
    }
}

# Bridge the centre gap in each column of one group from end to end, which joins that group's
# upper and lower halves inside the array and spares it a riser
set through {}
for {set c 0} {$c < $columns} {incr c} {
    set net [dict get $wiring [list $c 0]]
    if {![single $wiring $c lower] || ![single $wiring $c upper] || [dict get $wiring [list $c [expr {$rows - 1}]]] ne $net} {
        continue
    }
    set x [expr {$c * $pitch_x}]
    set below [expr {($rows / 2 - 1) * $pitch_y}]
    set above [expr {$below + $pitch_y}]
    rect metal2 [expr {$x + [lindex $skirt_x 0]}] [expr {$below - [lindex $skirt 1]}] \
        [expr {$x + [lindex $skirt_x 1]}] [expr {$above + [lindex $skirt 1]}]
    set columns_x {}
    foreach column [lrange $link 1 end] {
        lappend columns_x [expr {$x + $column}]
    }
    vias via2 $columns_x [expr {$below - [lindex $skirt 1] + 0.25}] 0.14
    vias via2 $columns_x [expr {$above + [lindex $skirt 1] - 0.25}] 0.14
    lappend through $net
}

# Drop every lane below its dummy row to its bus
set span [dict create]
dict for {net ends} $drops {
    foreach end $ends {
        lassign $end half x
        set y [fold $half [bus_y $net]]
        rect metal2 [expr {$x - 0.15}] [fold $half $exit_y] [expr {$x + 0.15}] $y
        via via1 $x $y 0.13
        dict lappend span [list $net $half] $x
    }
}

# Run each bus out to its riser on the left, except an upper bus already joined inside the array
dict for {key xs} $span {
    lassign $key net half
    set y [fold $half [bus_y $net]]
    if {$half eq "lower" || $net ni $through} {
        lappend xs [riser_x $net]
    }
    set xs [lsort -real $xs]
    rect metal1 [expr {[lindex $xs 0] - 0.15}] [expr {$y - $bus_half}] [expr {[lindex $xs end] + 0.15}] [expr {$y + $bus_half}]
}

# Bring the upper buses down the left side and label the ports at the lower bus ends
foreach net $nets {
    set x [riser_x $net]
    set y [bus_y $net]
    set bottom [expr {$y - 0.3}]
    set top [expr {$y + 0.3}]
    if {[dict exists $span [list $net lower]]} {
        via via1 $x $y 0.13
    }
    if {[dict exists $span [list $net upper]] && $net ni $through} {
        set top [fold upper $y]
        via via1 $x $top 0.13
    }
    rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    set y [expr {$y - 0.22}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $net center metal2
    port make
}
box values [expr {$columns * $pitch_x / 2}]um [expr {$high - [lindex $stub 2]}]um \
    [expr {$columns * $pitch_x / 2}]um [expr {$high - [lindex $stub 2]}]um
label top center metal4
port make

# Ring the array with substrate taps on avss, clear of the top plate's metal
select top cell
lassign [box values] x1 y1 x2 y2
set margin [internal 8]
box values [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
sky130::subconn_guard_draw
lassign [box values] x1 y1 x2 y2
set x1 [expr {$x1 * 0.005}]
set y1 [expr {$y1 * 0.005}]
set x2 [expr {$x2 * 0.005}]
set y2 [expr {$y2 * 0.005}]

# Strap the ring in met1 through a band of li outside it
set outer 0.6
rect locali [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 + 0.085}]
rect locali [expr {$x1 - $outer}] [expr {$y2 - 0.085}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
rect locali [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 + 0.085}] [expr {$y2 + $outer}]
rect locali [expr {$x2 - 0.085}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
foreach {ax ay bx by} [list \
        [expr {$x1 + 1}] [expr {$y1 - 0.5}] [expr {$x2 - 1}] [expr {$y1 - 0.33}] \
        [expr {$x1 + 1}] [expr {$y2 + 0.33}] [expr {$x2 - 1}] [expr {$y2 + 0.5}] \
        [expr {$x1 - 0.5}] [expr {$y1 + 1}] [expr {$x1 - 0.33}] [expr {$y2 - 1}] \
        [expr {$x2 + 0.33}] [expr {$y1 + 1}] [expr {$x2 + 0.5}] [expr {$y2 - 1}]] {
    rect mcon $ax $ay $bx $by
}
rect metal1 [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 - 0.23}]
rect metal1 [expr {$x1 - $outer}] [expr {$y2 + 0.23}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
rect metal1 [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 - 0.23}] [expr {$y2 + $outer}]
rect metal1 [expr {$x2 + 0.23}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
set label_x [expr {($x1 + $x2) / 2}]
set label_y [expr {$y1 - 0.56}]
box values ${label_x}um ${label_y}um ${label_x}um ${label_y}um
label avss center metal1
port make

# Number the ports in the schematic's order
set index 1
foreach port [concat top $nets avss] {
    port $port index $index
    incr index
}

# Report the size and write the cell
select top cell
set bounds [box values]
puts "sq_cdac: [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}] um"

gds write [file join $output sq_cdac.gds]
save [file join $output sq_cdac]
puts "sq_cdac: written to $output"
quit -noprompt
