# power_core layout

set out [lindex $argv end]
crashbackups stop
drc off
load power_core -silent

source [file join [file dirname [info script]] draw.tcl]

# Geometry
set pitch_gap 1.0
set nt 0.0
# Nets that switch every cycle keep empty slots between them, because their
# coupling is charged from VIN at every edge and costs efficiency
set gate_tracks {yL - closeL - openL - P1 - - P2 - PD DISCH
    EN1A EN1B EN1C EN1D EN1E EN1F EN1G EN1H EN1I
    EN2A EN2B EN2C EN2D EN2E EN2F EN2G EN2H EN2I - P1B - - P2B}
# Plate and output tracks keep two empty slots between them against coupling
set ntrack_list {VSS yL - closeL - openL - VOUT - - B1 - - B2 - - T1 - - T2}
set ptrack_list {VIN puL - yL - closeL - openL - VOUT - - B1 - - B2 - - T1 - - T2 ka kb}
set pb [expr {$nt + 2.6 + ([llength $gate_tracks] - 1) * 0.6}]
set row_height 5.0
set ptap_y [expr {$nt - $row_height - 1.05}]
set ntap_y [expr {$pb + $row_height + 1.05}]

proc gate_track_y {net} {
    global gate_tracks nt
    return [expr {$nt + 1.3 + [lsearch -exact $gate_tracks $net] * 0.6}]
}
proc ntrack_y {net} {
    global ntrack_list nt row_height
    return [expr {$nt - $row_height - 2.0 - [lsearch -exact $ntrack_list $net] * 0.6}]
}
proc ptrack_y {net} {
    global ptrack_list pb row_height
    return [expr {$pb + $row_height + 2.0 + [lsearch -exact $ptrack_list $net] * 0.6}]
}

# Track extents, keyed by channel, slot and net
set spans [dict create]
proc reach {channel slot net x} {
    widen_span [list $channel $slot $net] $x
}

# Local nets share one track slot in every driver
proc slot_of {net} {
    foreach {prefix slot} {y yL close closeL open openL pu puL} {
        if {[regexp "^${prefix}\[A-I\]\$" $net]} { return $slot }
    }
    return $net
}

# Gate of a logic-strip device: riser, via and a Metal2 drop to its track
proc gate_pin {row x net} {
    global nt pb
    if {$net eq "-"} return
    if {$row eq "n"} {
        set gy [expr {$nt + 0.22}]
        set vy [expr {$gy + 0.6}]
    } else {
        set gy [expr {$pb - 0.22}]
        set vy [expr {$gy - 0.6}]
    }
    vwire m1 $x $gy $vy 0.16
    via via1 m1 m2 $x $vy 0.2 0.2 0.05
    set ty [gate_track_y [slot_of $net]]
    vwire m2 $x $vy [expr {$ty + ($ty > $vy ? 0.15 : -0.15)}] 0.3
    via via2 m2 m3 $x $ty 0.2 0.2 0.05
    reach g [slot_of $net] $net $x
}

# Source or drain stripe: a Metal2 drop from the stripe to its track
proc sd_pin {row x yc net} {
    global ptap_y ntap_y
    if {$net eq "-"} {
        # inner node of a stack: a stub for the Metal2 area rule
        vwire m2 $x $yc [expr {$row eq "n" ? $yc - 0.8 : $yc + 0.8}]
        return
    }
    if {$row eq "n"} {
        set ty [ntrack_y [slot_of $net]]
        vwire m2 $x $yc [expr {$ty - 0.15}]
        set channel n
        if {$net eq "VSS"} { via via1 m1 m2 $x $ptap_y 0.2 0.2 0.05 }
    } else {
        set ty [ptrack_y [slot_of $net]]
        vwire m2 $x $yc [expr {$ty + 0.15}]
        set channel p
        if {$net eq "VIN"} { via via1 m1 m2 $x $ntap_y 0.2 0.2 0.05 }
    }
    via via2 m2 m3 $x $ty 0.2 0.2 0.05
    reach $channel [slot_of $net] $net $x
}

# Metal4 riser joining one net's tracks in the listed channels
proc riser {x net channels {w 0.3}} {
    set ys {}
    foreach channel $channels {
        switch $channel {
            n { set ty [ntrack_y [slot_of $net]] }
            g { set ty [gate_track_y [slot_of $net]] }
            p { set ty [ptrack_y [slot_of $net]] }
        }
        via via3 m3 m4 $x $ty 0.2 0.2 0.05
        reach $channel [slot_of $net] $net $x
        lappend ys $ty
    }
    set ys [lsort -real $ys]
    vwire m4 $x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] $w
}

# Switches of each driver, as row, width, length, fingers, gate and stripes
set switches {
    A {p 5 0.13 4 openA {T1 ka T1 ka T1}}
    B {p 5 0.13 4 openB {T2 kb T2 kb T2}}
    C {n 2 0.25 2 closeC {T2 B1 T2} p 2 0.13 2 openC {T2 B1 T2}}
    D {n 5 0.35 2 closeD {VOUT B1 VOUT} p 2 0.13 1 openD {VOUT B1}}
    E {n 5 0.35 2 closeE {VOUT B2 VOUT} p 2 0.13 1 openE {VOUT B2}}
    F {n 5 0.35 2 closeF {VOUT T1 VOUT} p 2 0.13 1 openF {VOUT T1}}
    G {n 5 0.35 2 closeG {VOUT T2 VOUT} p 2 0.13 1 openG {VOUT T2}}
    H {n 2 0.13 1 closeH {B1 VSS}}
    I {n 2 0.13 1 closeI {B2 VSS}}
}

# Drivers and switches, one slot each
set x 4.0
foreach {name sw} $switches {
    set nx $x
    set nx [logic_dev n $nx 0.5 0.13 4 [list EN1$name P1 P2 EN2$name] [list VSS - y$name - VSS]]
    set nx [logic_dev n [expr {$nx + $pitch_gap}] 0.6 0.13 1 [list y$name] [list VSS close$name]]
    set has_open [expr {$name ni {H I}}]
    if {$has_open} {
        set nx [logic_dev n [expr {$nx + $pitch_gap}] 0.3 0.13 1 [list close$name] [list VSS open$name]]
    }
    foreach {row w l nf g s} $sw {
        if {$row eq "n"} { set nx [logic_dev n [expr {$nx + $pitch_gap}] $w $l $nf [list $g] $s] }
    }

    # Risers of the driver's own nets in the gap between NMOS and PMOS
    set rx [expr {$nx + 0.8}]
    riser $rx y$name {n g p}
    riser [expr {$rx + 1.2}] close$name {n g p}
    if {$has_open} { riser [expr {$rx + 2.4}] open$name {n g p} }

    set px [expr {$rx + 3.4}]
    set px [logic_dev p $px 1.0 0.13 4 [list P1 P2 EN2$name EN1$name] [list VIN pu$name y$name pu$name VIN]]
    set px [logic_dev p [expr {$px + $pitch_gap}] 1.2 0.13 1 [list y$name] [list VIN close$name]]
    if {$has_open} {
        set px [logic_dev p [expr {$px + $pitch_gap}] 0.6 0.13 1 [list close$name] [list VIN open$name]]
    }
    foreach {row w l nf g s} $sw {
        if {$row eq "p"} { set px [logic_dev p [expr {$px + $pitch_gap}] $w $l $nf [list $g] $s] }
    }
    set x [expr {$px + 2.0}]
}

# Output discharge
set x [logic_dev n $x 2 0.13 1 {PD} {VOUT VSS}]
set x [logic_dev n [expr {$x + $pitch_gap}] 2 0.13 1 {DISCH} {VOUT VSS}]

# Leakage sink: four PMOS fingers of 2 by 0.13 um with gate, source and well on
# VOUT, in a well of their own in the empty end of the gate channel
set sink_w 2.0
set sink_nf 4
set sink_p [expr {0.13 + 0.38}]
set sink_cx [expr {$x + 5.0}]
set sink_top 10.0
set sink_yc [expr {$sink_top - $sink_w / 2.0}]
set sink_def [devcell sg13_lv_pmos w $sink_w l 0.13 nf $sink_nf m 1 topc 1 botc 0 conn_gates 1 viagate 0]
place $sink_def $sink_cx [expr {$sink_yc + 0.095}]
set sink_nets {VOUT VSS VOUT VSS VOUT}
set sink_tap_y [expr {$sink_top - $sink_w - 1.2}]
for {set j 0} {$j <= $sink_nf} {incr j} {
    set sx [expr {$sink_cx + ($j - $sink_nf / 2.0) * $sink_p}]
    set net [lindex $sink_nets $j]
    sd_pin n $sx $sink_yc $net
    if {$net eq "VOUT"} { via via1 m1 m2 $sx $sink_tap_y 0.2 0.2 0.05 }
}

# Gate up on Metal1 and over to the first source stripe
set sink_gx [expr {$sink_cx + (0.5 - $sink_nf / 2.0) * $sink_p}]
set sink_sx [expr {$sink_cx - $sink_nf / 2.0 * $sink_p}]
set sink_gy [expr {$sink_top + 0.22}]
set sink_vy [expr {$sink_gy + 0.6}]
vwire m1 $sink_gx $sink_gy $sink_vy 0.16
hwire m1 $sink_vy [expr {$sink_sx - 0.15}] [expr {$sink_gx + 0.08}]
via via1 m1 m2 $sink_sx $sink_vy 0.2 0.2 0.05
vwire m2 $sink_sx $sink_yc $sink_vy

# Well tie of the sink on VOUT, under the device
set sink_half 2.5
rect ntap [expr {$sink_cx - 1.6}] [expr {$sink_tap_y - 0.25}] [expr {$sink_cx + 1.6}] [expr {$sink_tap_y + 0.25}]
rect ntapc [expr {$sink_cx - 1.5}] [expr {$sink_tap_y - 0.13}] [expr {$sink_cx + 1.5}] [expr {$sink_tap_y + 0.13}]
rect m1 [expr {$sink_cx - 1.5}] [expr {$sink_tap_y - 0.15}] [expr {$sink_cx + 1.5}] [expr {$sink_tap_y + 0.15}]
rect nwell [expr {$sink_cx - $sink_half}] [expr {$sink_tap_y - 1.0}] [expr {$sink_cx + $sink_half}] [expr {$sink_top + 1.5}]

set logic_end [expr {$sink_cx + $sink_half + 1.0}]

# Substrate and well ties
rect ptap 2.0 [expr {$ptap_y - 0.25}] $logic_end [expr {$ptap_y + 0.25}]
rect ptapc 2.1 [expr {$ptap_y - 0.13}] [expr {$logic_end - 0.1}] [expr {$ptap_y + 0.13}]
rect m1 2.1 [expr {$ptap_y - 0.15}] [expr {$logic_end - 0.1}] [expr {$ptap_y + 0.15}]
rect ntap 2.0 [expr {$ntap_y - 0.25}] $logic_end [expr {$ntap_y + 0.25}]
rect ntapc 2.1 [expr {$ntap_y - 0.13}] [expr {$logic_end - 0.1}] [expr {$ntap_y + 0.13}]
rect m1 2.1 [expr {$ntap_y - 0.15}] [expr {$logic_end - 0.1}] [expr {$ntap_y + 0.15}]

# Limiter stacks of A and B: one limiter row whose drains alternate between A
# and B, and one cascode row for each, each cascode under its limiter drain
set stack_x 12.0
set fingers 300
set lim_p 0.88
set cas_p 0.63
set ka_s [expr {[ptrack_y kb] + 0.7}]
set kb_s [expr {$ka_s + 0.6}]
set cas_b [expr {$kb_s + 1.0}]
set cas_a [expr {$cas_b + 0.3 + 1.5}]
set la_b_y [expr {$cas_a + 0.3 + 1.0}]
set la_a_y [expr {$la_b_y + 0.6}]
set lim_bot [expr {$la_a_y + 1.0}]
set vlp_y [expr {$lim_bot + 1.0 + 0.22}]
set top_tap_y [expr {$lim_bot + 1.0 + 0.95}]
set vin_bus_lo [expr {$lim_bot + 1.0}]
set vin_bus_hi [expr {$lim_bot + 3.5}]
set vin_bus_y [expr {$lim_bot + 2.8}]

set lim_def [devcell sg13_lv_pmos w 1 l 0.5 nf $fingers m 1 topc 1 botc 0 conn_gates 1 viagate 0]
set lim_half [expr {($fingers * $lim_p + 0.3) / 2.0}]
set lim_cx [expr {$stack_x + $lim_half}]
place $lim_def $lim_cx [expr {$lim_bot + 0.595}]
set cas_def [devcell sg13_lv_pmos w 0.3 l 0.25 nf 2 m 1 topc 0 botc 1 conn_gates 1 viagate 0]
set stack_end [expr {$stack_x + 2 * $lim_half}]

for {set j 0} {$j <= $fingers} {incr j} {
    set sx [expr {$lim_cx + ($j - $fingers / 2.0) * $lim_p}]
    if {$j % 2 == 0} {
        # source: up over the gate strap to the tie and the supply plate
        vwire m2 $sx [expr {$lim_bot + 0.5}] [expr {$vin_bus_y + 0.15}]
        via via1 m1 m2 $sx $top_tap_y 0.2 0.2 0.05
        via via2 m2 m3 $sx $vin_bus_y 0.2 0.2 0.05
        continue
    }
    if {(($j - 1) / 2) % 2 == 0} {
        set la $la_a_y; set row $cas_a; set ky $ka_s
    } else {
        set la $la_b_y; set row $cas_b; set ky $kb_s
    }

    # drain: down to its own la bus
    vwire m2 $sx [expr {$lim_bot + 0.5}] [expr {$la - 0.15}]
    via via2 m2 m3 $sx $la 0.2 0.2 0.05

    # cascode under the drain: outer stripes up to la, middle down to k.
    # Its contact pads are lengthened upwards for the Metal1 area rule.
    place $cas_def $sx [expr {$row + 0.055}]
    foreach dx [list -$cas_p 0 $cas_p] {
        rect m1 [expr {$sx + $dx - 0.15}] [expr {$row + 0.05}] [expr {$sx + $dx + 0.15}] [expr {$row + 0.5}]
    }
    foreach dx [list -$cas_p $cas_p] {
        vwire m2 [expr {$sx + $dx}] [expr {$row + 0.15}] [expr {$la + 0.15}]
        via via2 m2 m3 [expr {$sx + $dx}] $la 0.2 0.2 0.05
    }
    vwire m2 $sx [expr {$row + 0.15}] [expr {$ky - 0.15}]
    via via2 m2 m3 $sx $ky 0.2 0.2 0.05
}

# la buses, gate lines and the supply plate of the stack
set first [expr {$lim_cx - ($fingers / 2.0 - 1) * $lim_p - $cas_p - 0.2}]
set last [expr {$lim_cx + ($fingers / 2.0 - 1) * $lim_p + $cas_p + 0.2}]
hwire m3 $la_a_y $first $last
hwire m3 $la_b_y $first $last
hwire m3 $ka_s 2.8 $last
hwire m3 $kb_s 2.8 $last

# The stack meets the switches' ka and kb tracks left of every slot, so that
# the cascode drops and the switch drops never share a column
foreach {net rx y} [list ka 3.0 $ka_s kb 3.6 $kb_s] {
    via via3 m3 m4 $rx $y 0.2 0.2 0.05
    via via3 m3 m4 $rx [ptrack_y $net] 0.2 0.2 0.05
    vwire m4 $rx [expr {[ptrack_y $net] - 0.15}] [expr {$y + 0.15}] 0.3
    reach p $net $net $rx
}
foreach row [list $cas_a $cas_b] {
    hwire m1 [expr {$row - 0.22}] 1.0 [expr {$last - 0.4}] 0.16
}
vwire m1 1.2 [expr {$cas_b - 0.22 - 0.08}] [expr {$cas_a - 0.22 + 0.08}] 0.4

# VLP enters on Metal2 under the supply plate and drops to the gate strap once
set vlp_via_x 8.0
hwire m1 $vlp_y [expr {$vlp_via_x - 0.2}] [expr {$lim_cx - $lim_half + 0.5}] 0.16
via via1 m1 m2 $vlp_via_x $vlp_y 0.2 0.2 0.05
hwire m2 $vlp_y 0.0 $vlp_via_x

# Well tie and supply plate over the limiters
rect ntap [expr {$stack_x}] [expr {$top_tap_y - 0.25}] $stack_end [expr {$top_tap_y + 0.25}]
rect ntapc [expr {$stack_x + 0.1}] [expr {$top_tap_y - 0.13}] [expr {$stack_end - 0.1}] [expr {$top_tap_y + 0.13}]
rect m1 [expr {$stack_x + 0.1}] [expr {$top_tap_y - 0.15}] [expr {$stack_end - 0.1}] [expr {$top_tap_y + 0.15}]
rect m3 1.0 $vin_bus_lo $stack_end $vin_bus_hi

# Supply riser from the channel track to the stack's plate
set vin_riser_x 2.0
foreach y [list [ptrack_y VIN] $vin_bus_y] {
    via via3 m3 m4 $vin_riser_x $y 0.2 0.2 0.05
}
reach p VIN VIN $vin_riser_x
vwire m4 $vin_riser_x [expr {[ptrack_y VIN] - 0.15}] [expr {$vin_bus_y + 0.15}] 0.3

# Well over every PMOS
rect nwell 1.5 [expr {$pb - 1.0}] [expr {$stack_end + 0.5}] [expr {$vin_bus_hi + 0.5}]

# Flying capacitors, 8 rows of 10 units each, mirrored about the centre row
set cap_def [devcell cap_cmim w 28.8 l 28.8 nx 10 ny 8]
set cap_pitch 30.6
set cap_cx 153.0
set cap_half 122.1
set center_top [expr {$vin_bus_hi + 3.0}]
set center_bot [expr {[ntrack_y T2] - 3.0}]
set t1_bus [list [expr {$center_top}] [expr {$center_top + 4.0}]]
set b1_bus [list [expr {$center_top + 6.0}] [expr {$center_top + 9.0}]]
set cf1_cy [expr {$center_top + 9.0 + $cap_half}]
set t2_bus [list [expr {$center_bot - 4.0}] [expr {$center_bot}]]
set b2_bus [list [expr {$center_bot - 9.0}] [expr {$center_bot - 6.0}]]
set cf2_cy [expr {$center_bot - 9.0 - $cap_half}]
place $cap_def $cap_cx $cf1_cy
place $cap_def $cap_cx $cf2_cy

set plate_lo [expr {$cap_cx - 5 * $cap_pitch + 0.3}]
set plate_hi [expr {$cap_cx + 5 * $cap_pitch - 0.3}]
rect m5 $plate_lo [lindex $b1_bus 0] $plate_hi [expr {$cf1_cy - $cap_half}]
rect m5 $plate_lo [expr {$cf2_cy + $cap_half}] $plate_hi [lindex $b2_bus 1]
rect m6 $plate_lo [lindex $t1_bus 0] $plate_hi [lindex $t1_bus 1]
rect m6 $plate_lo [lindex $t2_bus 0] $plate_hi [lindex $t2_bus 1]
for {set i 0} {$i < 10} {incr i} {
    set cx [expr {$cap_cx + ($i - 4.5) * $cap_pitch}]
    rect m6 [expr {$cx - 0.82}] [lindex $t1_bus 0] [expr {$cx + 0.82}] [expr {$cf1_cy - $cap_half + 0.3}]
    rect m6 [expr {$cx - 0.82}] [expr {$cf2_cy + $cap_half - 0.3}] [expr {$cx + 0.82}] [lindex $t2_bus 1]
}

# Plate risers right of the stack: Metal4 from the channels to the buses
proc stack_via {x y top} {
    via via4 m4 m5 $x $y 1.0 1.0 0.1
    if {$top} { via via5 m5 m6 $x $y 1.0 1.0 0.5 }
}
set plate_x [dict create VOUT 283.0 T1 286.0 B1 289.0 T2 292.0 B2 295.0]
riser [dict get $plate_x VOUT] VOUT {n p} 1.0
foreach net {T1 B1} {
    set px [dict get $plate_x $net]
    riser $px $net {n p} 1.0
    set bus [expr {$net eq "T1" ? $t1_bus : $b1_bus}]
    set by [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
    vwire m4 $px [ntrack_y $net] [expr {$by + 0.6}] 1.0
    stack_via $px $by [expr {$net eq "T1"}]
}
foreach net {T2 B2} {
    set px [dict get $plate_x $net]
    riser $px $net {n p} 1.0
    set bus [expr {$net eq "T2" ? $t2_bus : $b2_bus}]
    set by [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
    vwire m4 $px [expr {$by - 0.6}] [ptrack_y $net] 1.0
    stack_via $px $by [expr {$net eq "T2"}]
}

# Ports that leave at the left edge
foreach net {P1 P2 PD DISCH EN1A EN1B EN1C EN1D EN1E EN1F EN1G EN1H EN1I
             EN2A EN2B EN2C EN2D EN2E EN2F EN2G EN2H EN2I} {
    reach g $net $net 0.0
}
reach n VSS VSS 0.0
reach n VOUT VOUT 0.0
reach p VIN VIN 0.0

# Tracks
dict for {key span} $spans {
    lassign $key channel slot net
    lassign $span lo hi
    switch $channel {
        n { set ty [ntrack_y $slot] }
        g { set ty [gate_track_y $slot] }
        p { set ty [ptrack_y $slot] }
    }
    hwire m3 $ty [expr {$lo - 0.15}] [expr {$hi + 0.15}]
}
foreach net {P1B P2B} { hwire m3 [gate_track_y $net] 0.0 1.0 }

# Port labels, in the schematic's order
set ports {VIN VSS VOUT VLP VLC P1 P1B P2 P2B PD DISCH
    EN1A EN1B EN1C EN1D EN1E EN1F EN1G EN1H EN1I
    EN2A EN2B EN2C EN2D EN2E EN2F EN2G EN2H EN2I}
set index 0
foreach net $ports {
    incr index
    switch -- $net {
        VIN { set y [ptrack_y VIN]; set layer m3 }
        VSS { set y [ntrack_y VSS]; set layer m3 }
        VOUT { set y [ntrack_y VOUT]; set layer m3 }
        VLP { set y $vlp_y; set layer m2 }
        VLC { set y [expr {$cas_a - 0.22}]; set layer m1 }
        default { set y [gate_track_y $net]; set layer m3 }
    }
    box 0.0 [snap [expr {$y - 0.05}]] 0.1 [snap [expr {$y + 0.05}]]
    label $net c $layer
    port make $index
}
# VLC reaches the edge on its own line
hwire m1 [expr {$cas_a - 0.22}] 0.0 1.2 0.16

select top cell
puts "power_core box [box values]"
gds write $out
puts "wrote $out"
quit -noprompt
