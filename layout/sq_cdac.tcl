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

# Unit frame as the kit's generator draws it, in um about its origin, with the plate
# widened to the left so that only 0.4 um of each column gap is open
set plate {-3.27 -1.7 2.43 1.7}
set capm_metal {-2.035 0.575}
set stub {1.93 2.41 1.64}

# Bus geometry
set lane_y {-1.105 -0.505 0.095 0.695 1.295}
set lane_half 0.15
set via_x 1.14
set skirt {-3.0 -1.395}
set trunk_pitch 0.45
set trunk_half 0.15
set trunk_bottom -7.0
set nets {b8 b7 b6 b5 b4 b3 b2 b1 b0 bd}
set sizes {256 128 64 32 16 8 4 2 1 1}

# Trunks run under column 7, and leave through four open cells of the bottom dummy row
set exit {6 7 8 9}
set band_x [expr {7 * $pitch_x}]

proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] left right
    lassign [lsort -real [list $y1 $y2]] bottom top
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place group 256 on a checkerboard and the rest as mirror pairs
proc lowest_bit_net {index} {
    foreach net {b4 b3 b2 b1} bit {1 2 4 8} {
        if {$index & $bit} { return $net }
    }
    return b0
}

proc place {columns rows} {
    set pattern {b7 b6 b7 b5 X b7 b6 b7}
    set half [expr {$rows / 2}]
    set placement [dict create]
    for {set r 0} {$r < $half} {incr r} {
        set odd [lowest_bit_net [expr {$r + 1}]]
        set shift [expr {(3 * ($r - $half + 1)) % 8}]
        set white 0
        for {set c 0} {$c < $columns} {incr c} {
            if {($c + $r) % 2 == 0} {
                set net b8
            } else {
                set net [lindex $pattern [expr {($white - $shift) % 8}]]
                if {$net eq "X"} { set net $odd }
                incr white
            }
            dict set placement [list $c $r] $net
            set mirror [list [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}]]
            dict set placement $mirror [expr {$net eq "b0" ? "bd" : $net}]
        }
    }
    return $placement
}

set placement [place $columns $rows]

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

proc lane_of {net} {
    set slot [lsearch {b8 b7 b6 b5} $net]
    return [expr {$slot < 0 ? 4 : $slot}]
}

proc trunk_x {net} {
    global nets band_x trunk_pitch
    return [expr {$band_x + ([lsearch $nets $net] - 4.5) * $trunk_pitch}]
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

# Drop the generator's fixed box, which would hide the widened plate
property FIXED_BBOX ""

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

# Draw a unit's skirt, which covers the row gap on the far side from the centre
proc skirt {x y side} {
    global plate skirt via_x
    rect metal2 [expr {$x + [lindex $plate 0]}] [expr {$y + $side * [lindex $skirt 0]}] \
        [expr {$x + [lindex $plate 2]}] [expr {$y + $side * [lindex $skirt 1]}]
    via via2 [expr {$x + $via_x}] [expr {$y + $side * ([lindex $skirt 1] - 0.14)}] 0.14
}

# Draw the real units
dict for {cell net} $placement {
    lassign $cell c r
    set x [expr {$c * $pitch_x}]
    set y [expr {$r * $pitch_y}]
    unit $x $y
    skirt $x $y [side $r]
}

# Draw the dummy ring, less the bus exits
set ring {}
for {set c -1} {$c <= $columns} {incr c} {
    lappend ring [list $c -1] [list $c $rows]
}
for {set r 0} {$r < $rows} {incr r} {
    lappend ring [list -1 $r] [list $columns $r]
}
set dummies 0
foreach cell $ring {
    lassign $cell c r
    if {$r == -1 && $c in $exit} { continue }
    set x [expr {$c * $pitch_x}]
    set y [expr {$r * $pitch_y}]
    unit $x $y
    incr dummies
}
puts "sq_cdac: $dummies dummy units"

# Join the top plates with a met4 strap on each column
set low [expr {-$pitch_y - [lindex $stub 2]}]
set high [expr {$rows * $pitch_y + [lindex $stub 2]}]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch_x}]
    set bottom [expr {$c in $exit ? -$pitch_y + [lindex $plate 3] : $low}]
    rect metal4 [expr {$x + [lindex $capm_metal 0]}] $bottom [expr {$x + [lindex $capm_metal 1]}] $high
}

# Tie both plates of the dummies to the top plate
foreach c [list -1 $columns] {
    set x [expr {$c * $pitch_x}]
    rect metal4 [expr {$x + [lindex $capm_metal 0]}] $low [expr {$x + [lindex $stub 1]}] $high
}
set left [expr {-$pitch_x + [lindex $capm_metal 0]}]
set right [expr {$columns * $pitch_x + [lindex $stub 1]}]
set first [lindex $exit 0]
set last [lindex $exit end]
rect metal4 $left [expr {$high - 2 * [lindex $stub 2]}] $right $high
rect metal4 $left $low [expr {($first - 1) * $pitch_x + [lindex $stub 1]}] [expr {$low + 2 * [lindex $stub 2]}]
rect metal4 [expr {($last + 1) * $pitch_x + [lindex $capm_metal 0]}] $low $right [expr {$low + 2 * [lindex $stub 2]}]

# Run each row's lanes from its units to the trunks
set reach [dict create]
for {set r 0} {$r < $rows} {incr r} {
    set row_y [expr {$r * $pitch_y}]
    set spans [dict create]
    for {set c 0} {$c < $columns} {incr c} {
        set net [dict get $wiring [list $c $r]]
        set x [expr {$c * $pitch_x + $via_x}]
        set y [expr {$row_y + [side $r] * [lindex $lane_y [lane_of $net]]}]
        via via2 $x $y 0.14
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        set y [expr {$row_y + [side $r] * [lindex $lane_y [lane_of $net]]}]
        set xt [trunk_x $net]
        set xs [lsort -real [concat $xs $xt]]
        rect metal2 [expr {[lindex $xs 0] - 0.23}] [expr {$y - $lane_half}] \
            [expr {[lindex $xs end] + 0.23}] [expr {$y + $lane_half}]
        via via1 $xt $y 0.13
        dict set reach $net $y
    }
}

# Run the trunks down through the exit and label the ports
foreach net $nets {
    set xt [trunk_x $net]
    rect metal1 [expr {$xt - $trunk_half}] $trunk_bottom [expr {$xt + $trunk_half}] [expr {[dict get $reach $net] + 0.2}]
    box values ${xt}um [expr {$trunk_bottom + 0.2}]um ${xt}um [expr {$trunk_bottom + 0.2}]um
    label $net center metal1
    port make
}
box values [expr {$columns * $pitch_x / 2}]um [expr {$high - [lindex $stub 2]}]um \
    [expr {$columns * $pitch_x / 2}]um [expr {$high - [lindex $stub 2]}]um
label top center metal4
port make

# Number the ports in the schematic's order
set index 1
foreach port [concat top $nets] {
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
