# Magic drawing helpers

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Via of one cut class with its metal overlap on both sides
proc via {cut below above x y {w 0.2} {h 0.2} {over 0.05}} {
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    rect $below [expr {$x1 - $over}] [expr {$y1 - $over}] [expr {$x2 + $over}] [expr {$y2 + $over}]
    rect $above [expr {$x1 - $over}] [expr {$y1 - $over}] [expr {$x2 + $over}] [expr {$y2 + $over}]
    rect $cut $x1 $y1 $x2 $y2
}

proc vwire {layer x y1 y2 {w 0.2}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc hwire {layer y x1 x2 {h 0.3}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

# Device cells from the kit's generators, one cell for each size
set cells [dict create]
proc devcell {type args} {
    global cells
    set key "$type $args"
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::$type scratch {*}$args
        set def [instance list celldef scratch]
        select cell scratch
        delete
        dict set cells $key $def
    }
    return [dict get $cells $key]
}

proc place {def x y {orient ""}} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    if {$orient eq ""} {
        getcell $def child 0 0
    } else {
        getcell $def $orient child 0 0
    }
}
