# nonoverlap layout

set out [lindex $argv end]
crashbackups stop
drc off
load nonoverlap -silent

source [file join [file dirname [info script]] draw.tcl]

# Geometry: NMOS hang from nt, PMOS stand on pb, gate tracks between them
set nt 0.0
set gate_tracks {PHI RUN CMP phib d1 d2 local_a local_b P1B P2B P1 P2}
set pb [expr {$nt + 2.6 + ([llength $gate_tracks] - 1) * 0.6}]
set nrow 0.6
set prow 1.2
set ptap_y [expr {$nt - $nrow - 1.05}]
set ntap_y [expr {$pb + $prow + 1.05}]

# Local nets share two gate tracks, taking turns along the stages
proc slot_of {net} {
    foreach {pattern slot} {{^req[12]b$} local_a {^n[12]$} local_b {^d[12]_1$} local_a {^d[12]_2$} local_b {^d[12]_3$} local_a} {
        if {[regexp $pattern $net]} { return $slot }
    }
    return $net
}

# Track heights. A stage has at most two outputs, which take source and drain
# slots 0 and 1.
set sd_slot [dict create]
proc gate_track_y {net} {
    global gate_tracks nt
    return [expr {$nt + 1.3 + [lsearch -exact $gate_tracks [slot_of $net]] * 0.6}]
}
proc ntrack_y {net} {
    global sd_slot nt nrow
    return [expr {$nt - $nrow - 2.0 - [dict get $sd_slot $net] * 0.6}]
}
proc ptrack_y {net} {
    global sd_slot pb prow
    return [expr {$pb + $prow + 2.0 + [dict get $sd_slot $net] * 0.6}]
}
proc track_y {channel net} {
    switch $channel {
        n { return [ntrack_y $net] }
        g { return [gate_track_y $net] }
        p { return [ptrack_y $net] }
    }
}

# Track extents, keyed by channel, track height and net
set spans [dict create]
proc reach {channel net x} {
    widen_span [list $channel [track_y $channel $net] $net] $x
}

# Gate of a finger: riser, via and a Metal2 drop to its track
proc gate_pin {row x net} {
    global nt pb
    if {$row eq "n"} {
        set gy [expr {$nt + 0.22}]
        set vy [expr {$gy + 0.6}]
    } else {
        set gy [expr {$pb - 0.22}]
        set vy [expr {$gy - 0.6}]
    }
    vwire m1 $x $gy $vy 0.16
    via via1 m1 m2 $x $vy 0.2 0.2 0.05
    set ty [gate_track_y $net]
    vwire m2 $x $vy [expr {$ty + ($ty > $vy ? 0.15 : -0.15)}] 0.3
    via via2 m2 m3 $x $ty 0.2 0.2 0.05
    reach g $net $x
}

# Source or drain stripe: supplies drop to the tie rail, other nets to their track
proc sd_pin {row x yc net} {
    global ptap_y ntap_y
    if {$net eq "-"} {
        # inner node of a stack: a stub for the Metal2 area rule
        vwire m2 $x $yc [expr {$row eq "n" ? $yc - 0.8 : $yc + 0.8}]
        return
    }
    if {$net eq "VSS"} {
        vwire m2 $x $yc [expr {$ptap_y - 0.15}]
        via via1 m1 m2 $x $ptap_y 0.2 0.2 0.05
        return
    }
    if {$net eq "VIN"} {
        vwire m2 $x $yc [expr {$ntap_y + 0.15}]
        via via1 m1 m2 $x $ntap_y 0.2 0.2 0.05
        return
    }
    set ty [track_y $row $net]
    vwire m2 $x $yc [expr {$row eq "n" ? $ty - 0.15 : $ty + 0.15}]
    via via2 m2 m3 $x $ty 0.2 0.2 0.05
    reach $row $net $x
}

# Metal4 riser joining one net's tracks in every channel
proc riser {x net} {
    foreach channel {n g p} {
        set ty [track_y $channel $net]
        via via3 m3 m4 $x $ty 0.2 0.2 0.05
        reach $channel $net $x
    }
    vwire m4 $x [expr {[ntrack_y $net] - 0.15}] [expr {[ptrack_y $net] + 0.15}] 0.3
}

# Stages, as NMOS width, PMOS width, length, gates, NMOS stripes, PMOS stripes.
# Every stage stacks its NMOS under its PMOS with the same gates, so each gate
# column is one net from row to row.
proc half {k phase far} {
    return [list \
        nand$k [list 0.6 0.5 0.13 [list $phase RUN CMP] [list req${k}b - - VSS] [list VIN req${k}b VIN req${k}b]] \
        nor$k [list 0.3 1.0 0.13 [list req${k}b $far] [list n$k VSS n$k] [list VIN - n$k]] \
        buffer$k [list 0.6 1.2 0.13 [list n$k P${k}B] [list P${k}B VSS P$k] [list P${k}B VIN P$k]] \
        delay${k}a [list 0.3 0.3 0.5 [list P$k d${k}_1] [list d${k}_1 VSS d${k}_2] [list d${k}_1 VIN d${k}_2]] \
        delay${k}b [list 0.3 0.3 0.5 [list d${k}_2 d${k}_3] [list d${k}_3 VSS d$k] [list d${k}_3 VIN d$k]]]
}
set stages [concat \
    {phase {0.3 0.6 0.13 {PHI} {VSS phib} {VIN phib}}} \
    [half 1 PHI d2] [half 2 phib d1]]

# Output slots in the source and drain channels, in stripe order
dict for {name stage} $stages {
    set slot 0
    foreach net [lindex $stage 4] {
        if {$net in {- VSS VIN} || [dict exists $sd_slot $net]} continue
        dict set sd_slot $net $slot
        incr slot
    }
}

# Stages left to right
set x0 1.0
set x $x0
foreach {name stage} $stages {
    lassign $stage wn wp l gates nstripes pstripes
    set start $x
    logic_dev n $x $wn $l [llength $gates] $gates $nstripes 0
    set x [logic_dev p $x $wp $l [llength $gates] $gates $pstripes 0]

    # Each riser stands over the first NMOS stripe of its net, which keeps the
    # risers of one stage a finger apart and their coupling low
    set pitch [expr {$l + 0.38}]
    foreach net [dict keys $sd_slot] {
        set j [lsearch -exact $nstripes $net]
        if {$j >= 0} { riser [expr {$start + 0.15 + $j * $pitch}] $net }
    }
    puts "$name at $start to $x"
    set x [expr {$x + 1.0}]
}
set x_end $x

# Substrate and well ties
rect ptap [expr {$x0 - 0.5}] [expr {$ptap_y - 0.25}] [expr {$x_end - 0.5}] [expr {$ptap_y + 0.25}]
rect ptapc [expr {$x0 - 0.4}] [expr {$ptap_y - 0.13}] [expr {$x_end - 0.6}] [expr {$ptap_y + 0.13}]
rect m1 [expr {$x0 - 0.4}] [expr {$ptap_y - 0.15}] [expr {$x_end - 0.6}] [expr {$ptap_y + 0.15}]
rect ntap [expr {$x0 - 0.5}] [expr {$ntap_y - 0.25}] [expr {$x_end - 0.5}] [expr {$ntap_y + 0.25}]
rect ntapc [expr {$x0 - 0.4}] [expr {$ntap_y - 0.13}] [expr {$x_end - 0.6}] [expr {$ntap_y + 0.13}]
rect m1 [expr {$x0 - 0.4}] [expr {$ntap_y - 0.15}] [expr {$x_end - 0.6}] [expr {$ntap_y + 0.15}]
rect nwell [expr {$x0 - 1.0}] [expr {$pb - 1.0}] $x_end [expr {$ntap_y + 0.5}]

# Inputs enter at the left edge, outputs leave at the right
foreach net {PHI RUN CMP} { reach g $net 0.0 }
foreach net {P1 P1B P2 P2B} { reach g $net $x_end }

# Tracks, checked for nets that would share a slot
set drawn {}
dict for {key span} $spans {
    lassign $key channel ty net
    lassign $span lo hi
    set lo [expr {$lo - 0.15}]
    set hi [expr {$hi + 0.15}]
    if {$hi - $lo < 0.6} {
        # a track under one riser is lengthened for the Metal3 area rule
        set middle [expr {($lo + $hi) / 2.0}]
        set lo [expr {$middle - 0.3}]
        set hi [expr {$middle + 0.3}]
    }
    foreach other $drawn {
        lassign $other other_channel other_y other_net other_lo other_hi
        if {$other_channel eq $channel && $other_y == $ty && $hi + 0.3 > $other_lo && $other_hi + 0.3 > $lo} {
            error "tracks $net and $other_net overlap in channel $channel"
        }
    }
    lappend drawn [list $channel $ty $net $lo $hi]
    hwire m3 $ty $lo $hi
}

# Port labels, in the schematic's order
set ports {VIN VSS PHI RUN CMP P1 P1B P2 P2B}
set index 0
foreach net $ports {
    incr index
    switch -- $net {
        VIN { set x [expr {$x0 - 0.3}]; set y $ntap_y; set layer m1 }
        VSS { set x [expr {$x0 - 0.3}]; set y $ptap_y; set layer m1 }
        PHI - RUN - CMP { set x 0.0; set y [gate_track_y $net]; set layer m3 }
        default { set x [expr {$x_end + 0.05}]; set y [gate_track_y $net]; set layer m3 }
    }
    box [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
    label $net c $layer
    port make $index
}

select top cell
puts "nonoverlap box [box values]"
gds write $out
puts "wrote $out"
quit -noprompt
