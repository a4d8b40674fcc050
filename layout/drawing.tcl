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
