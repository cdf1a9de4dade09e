# Shared drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a kit PCell centred on x y
proc place_device {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x1 + $x - ($x1 + $x2) / 2.0}] [expr {$y1 + $y - ($y1 + $y2) / 2.0}]
    select clear
}

proc place_cap {name side x y} {
    place_device $name cap_cmim $x $y w $side l $side wmax 75 lmax 75
}

# Metal levels from to and the vias between them, around a cut area.
# Every metal is widened by 0.3 um to meet the endcap enclosures, and TopMetal
# by 0.5 um for TopVia1 and TopVia2. Metal goes down before the vias.
proc stack {x1 y1 x2 y2 from to} {
    for {set level $from} {$level <= $to} {incr level} {
        set grow [expr {$level >= 6 ? 0.5 : 0.3}]
        rect m$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc tag {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name center $layer
}
