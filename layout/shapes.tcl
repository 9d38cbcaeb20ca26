proc paint_box {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {format %.3fum $v}]
    paint $layer
}

proc label_port {name position layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum $v}]
    label $name $position $layer
    port make
}
