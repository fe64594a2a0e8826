# drawing helpers, all figures in microns
set grid 0.005

proc mu {v} { return "${v}um" }

proc draw_rect {layer x0 y0 x1 y1} {
    box values [mu $x0] [mu $y0] [mu $x1] [mu $y1]
    paint $layer
}

proc bbox_um {} {
    lmap v [box values] {expr {$v * $::grid}}
}

# a kit device from its generator, its bounding box centred on (x, y); returns that box
proc place_device {name gencell x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$args
    select cell $name
    lassign [bbox_um] x0 y0 x1 y1
    set llx [expr {round(($x - ($x1 - $x0) / 2.0) / $::grid) * $::grid}]
    set lly [expr {round(($y - ($y1 - $y0) / 2.0) / $::grid) * $::grid}]
    set dx [expr {$llx - $x0}]
    set dy [expr {$lly - $y0}]
    if {$dx >= 0} { move e [mu $dx] } else { move w [mu [expr {-$dx}]] }
    if {$dy >= 0} { move n [mu $dy] } else { move s [mu [expr {-$dy}]] }
    set placed [bbox_um]
    select clear
    return $placed
}

# supply and bias columns on both sides of a row of height h
proc draw_columns {h} {
    foreach side {-1 1} {
        set cols [list {metal1 62 65} {metal2 62 65} {metal2 59 61} {metal2 57 58} {metal2 55 56}]
        foreach col $cols {
            lassign $col layer a b
            set xa [expr {$side * $a}]
            set xb [expr {$side * $b}]
            draw_rect $layer [expr {min($xa, $xb)}] 0 [expr {max($xa, $xb)}] $h
        }
        set xa [expr {$side * 62.2}]
        set xb [expr {$side * 64.8}]
        draw_rect via1 [expr {min($xa, $xb)}] 0.2 [expr {max($xa, $xb)}] [expr {$h - 0.2}]
    }
}

# a row cell drawn over x = -65 to 65 and y = 0 to its height, placed with its origin at (0, y)
proc place_row {name y} {
    box values -65um [mu $y] -65um [mu $y]
    getcell $name
    select clear
}

# a port: a metal stub in the top cell over the row's pin, labelled on that stub
proc port_stub {net layer x0 y0 x1 y1} {
    draw_rect $layer $x0 $y0 $x1 $y1
    box values [mu $x0] [mu $y0] [mu $x1] [mu $y1]
    label $net FreeSans 0.3 0 0 0 c $layer
    port make
}
