# Drawing helpers shared by the layout scripts

# Start a drawing session that writes its cells into the folder
proc start_drawing {output} {
    drc off
    units internal
    snap internal
    file mkdir $output
    addpath $output
}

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

proc mcon {x y} {
    square mcon $x $y 0.17
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.37
    square via2 $x $y 0.28
}

proc port_label {name layer x y index} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name center $layer
    port make
    port $name index $index
}

# Read a saved cell's rectangles by layer, in internal units, with its guard ring as "ring"
proc read_shapes {file} {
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
    return $shapes
}

# Read back a device cell's outer left stripe, gate contact and ring from its saved file, in um
# about its origin
proc stripe_terminals {file} {
    set shapes [read_shapes $file]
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
