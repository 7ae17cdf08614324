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

# Track extents: widen the span stored under key to reach x
proc widen_span {key x} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] lo hi
        if {$x < $lo} { set lo $x }
        if {$x > $hi} { set hi $x }
        dict set spans $key [list $lo $hi]
    } else {
        dict set spans $key [list $x $x]
    }
}

# One logic-strip device: NMOS hang from the row top, PMOS stand on the row bottom
proc logic_dev {row x w l nf gates stripes {connect auto}} {
    global nt pb
    set p [expr {$l + 0.38}]
    # one gate listed joins every finger's gate, unless told otherwise
    if {$connect eq "auto"} { set connect [expr {[llength $gates] == 1 ? 1 : 0}] }
    set half [expr {($nf * $p + 0.3) / 2.0}]
    set cx [expr {$x + $half}]
    if {$row eq "n"} {
        set def [devcell sg13_lv_nmos w $w l $l nf $nf m 1 topc 1 botc 0 conn_gates $connect viagate 0]
        set oy [expr {$nt + 0.095 - $w / 2.0}]
        set yc [expr {$nt - $w / 2.0}]
    } else {
        set def [devcell sg13_lv_pmos w $w l $l nf $nf m 1 topc 0 botc 1 conn_gates $connect viagate 0]
        set oy [expr {$pb - 0.095 + $w / 2.0}]
        set yc [expr {$pb + $w / 2.0}]
    }
    place $def $cx $oy
    if {$w <= 0.6} {
        # short stripes are lengthened away from the gates for the Metal1 area rule
        set reach_y [expr {$row eq "n" ? $yc - $w / 2.0 - 0.3 : $yc + $w / 2.0 + 0.3}]
        for {set j 0} {$j <= $nf} {incr j} {
            vwire m1 [expr {$cx + ($j - $nf / 2.0) * $p}] $yc $reach_y 0.26
        }
    }
    for {set j 0} {$j <= $nf} {incr j} {
        sd_pin $row [expr {$cx + ($j - $nf / 2.0) * $p}] $yc [lindex $stripes $j]
    }
    if {$connect} {
        gate_pin $row [expr {$cx + (0.5 - $nf / 2.0) * $p}] [lindex $gates 0]
    } else {
        for {set i 0} {$i < $nf} {incr i} {
            gate_pin $row [expr {$cx + ($i + 0.5 - $nf / 2.0) * $p}] [lindex $gates $i]
        }
    }
    return [expr {$x + 2 * $half}]
}
