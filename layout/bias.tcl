# bias layout

set out [lindex $argv end]
crashbackups stop
drc off
load bias -silent

source [file join [file dirname [info script]] draw.tcl]

# Channel tracks, from the row outwards. A braced entry is one slot shared
# by nets whose spans lie apart along the row.
set channels [dict create \
    n {VSS Y VCR NB VC VLP CT VBM N4 N5 NC N12 VC2 VCR2 NS NL NBC NBD VLC VLCR
       VCB VLB BST PDB BOOSTB NBB BOOST BOOSTD YB NRB NR XB NUCP} \
    gn {X ST VCR NB VC CT Y VC2 VCR2 VCB NBB BST PD PDB BOOST BOOSTB BOOSTD YB} \
    gp {PD BOOSTB BOOST PDB BST VLCR VLPM VLP CT VBM} \
    p {VIN ST VCR Y NB VC VBM CT VLPM {LM1 LR1} {LM2 LR2} {LM3 LR3} {LM4 LR4}
       {LM5 LR5} {LM6 LR6} {LM7 LR7} {LM LR} {NU NUP} NUC NUCP VLP VLCR VSS VLC
       VLB BST NX PDB BOOSTB BOOST BOOSTD YB} \
    r {X VSS NRB XB} \
    r2 {VLPM VLCR VLB} \
    r3 {NR VSS VLCR VLC}]

# Geometry: NMOS hang from nt, PMOS stand on pb. Tracks sit two slots apart,
# and the slot between holds a VSS shield wherever a swinging net is next to it.
set nt 0.0
set pitch 1.2
set row_height 5.0
set gate_count [expr {[llength [dict get $channels gn]] + [llength [dict get $channels gp]]}]
set pb [expr {$nt + 2.6 + ($gate_count - 1) * $pitch}]
set ptap_y [expr {$nt - $row_height - 1.05}]
set ntap_y [expr {$pb + $row_height + 1.05}]
set n_last [expr {$nt - $row_height - 2.0 - ([llength [dict get $channels n]] - 1) * $pitch}]
set p_last [expr {$pb + $row_height + 2.0 + ([llength [dict get $channels p]] - 1) * $pitch}]

# First track of each resistor channel, set as the row above it is placed
set channel_top [dict create r [expr {$n_last - $pitch}]]

proc slot_index {channel net} {
    global channels
    set index 0
    foreach entry [dict get $channels $channel] {
        if {$net in $entry} { return $index }
        incr index
    }
    error "no track for $net in channel $channel"
}

proc track_y {channel net} {
    global channels channel_top nt pb row_height pitch
    set index [slot_index $channel $net]
    switch $channel {
        n { return [expr {$nt - $row_height - 2.0 - $index * $pitch}] }
        gn { return [expr {$nt + 1.3 + $index * $pitch}] }
        gp {
            set offset [llength [dict get $channels gn]]
            return [expr {$nt + 1.3 + ($offset + $index) * $pitch}]
        }
        p { return [expr {$pb + $row_height + 2.0 + $index * $pitch}] }
        default { return [expr {[dict get $channel_top $channel] - $index * $pitch}] }
    }
}

proc last_track_y {channel} {
    global channels
    return [track_y $channel [lindex [dict get $channels $channel] end 0]]
}

# Track extents, keyed by channel and net
set spans [dict create]
proc reach {channel net x} {
    widen_span [list $channel $net] $x
}

# Gate of a device: riser, via and a Metal2 drop to its own half of the gate channel
proc gate_pin {row x net} {
    global nt pb
    if {$row eq "n"} {
        set gy [expr {$nt + 0.22}]
        set vy [expr {$gy + 0.6}]
        set channel gn
    } else {
        set gy [expr {$pb - 0.22}]
        set vy [expr {$gy - 0.6}]
        set channel gp
    }
    vwire m1 $x $gy $vy 0.16
    via via1 m1 m2 $x $vy 0.2 0.2 0.05
    set ty [track_y $channel $net]
    vwire m2 $x $vy [expr {$ty + ($ty > $vy ? 0.15 : -0.15)}] 0.3
    via via2 m2 m3 $x $ty 0.2 0.2 0.05
    reach $channel $net $x
}

# Source or drain stripe: a Metal2 drop from the stripe to its track. ST
# leaves its NMOS upwards into the gate channel, which spares it a riser
# across the NMOS channel, because its start-up timing hangs on its load.
# X leaves M66 upwards as well, so that its stripe does not run beside
# the VLP stripe of the same device down the NMOS channel.
proc sd_pin {row x yc net} {
    global ptap_y ntap_y
    if {$row eq "n" && $net in {ST X}} {
        set ty [track_y gn $net]
        vwire m2 $x $yc [expr {$ty + 0.15}]
        via via2 m2 m3 $x $ty 0.2 0.2 0.05
        reach gn $net $x
        return
    }
    set ty [track_y $row $net]
    if {$row eq "n"} {
        vwire m2 $x $yc [expr {$ty - 0.15}]
        if {$net eq "VSS"} { via via1 m1 m2 $x $ptap_y 0.2 0.2 0.05 }
    } else {
        vwire m2 $x $yc [expr {$ty + 0.15}]
        if {$net eq "VIN"} { via via1 m1 m2 $x $ntap_y 0.2 0.2 0.05 }
    }
    via via2 m2 m3 $x $ty 0.2 0.2 0.05
    reach $row $net $x
}

# One device at x, stripes alternating from the source; returns its right edge.
# A single gate can have a contact over part of its length, centred.
proc device {row x w l nf gate drain source {cover 100}} {
    global nt pb
    set p [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    set half [expr {($nf * $p + 0.3) / 2.0}]
    set cx [expr {$x + $half}]
    # A long narrow gate gets a shorter contact of its own, because the joined
    # gate contact runs over the stripes' contacts closer than the Metal1 space
    set gate_options {conn_gates 1}
    if {$w < 0.3 && $l > 0.5} { set gate_options {conn_gates 0 polycov 50} }
    if {$cover < 100} { set gate_options [list conn_gates 0 polycov $cover] }
    if {$row eq "n"} {
        set def [devcell sg13_lv_nmos w $w l $l nf $nf m 1 topc 1 botc 0 viagate 0 {*}$gate_options]
        set oy [expr {$nt + 0.095 - $w / 2.0}]
        set yc [expr {$nt - $w / 2.0}]
    } else {
        set def [devcell sg13_lv_pmos w $w l $l nf $nf m 1 topc 0 botc 1 viagate 0 {*}$gate_options]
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
        set net [expr {$j % 2 == 0 ? $source : $drain}]
        sd_pin $row [expr {$cx + ($j - $nf / 2.0) * $p}] $yc $net
    }
    gate_pin $row [expr {$cx + (0.5 - $nf / 2.0) * $p}] $gate
    return [expr {$x + 2 * $half}]
}

# Devices as name, finger width, length, fingers, gate, drain and source.
# The reference (M81 to M65) sits at the left end over the ends of R5 and R6,
# so that X and Y stay short, and M65 turns its Y stripe towards M67. The
# start-up and the NB mirror family M23, M3, M12 and M4 follow side by side,
# then the cascode branches, M21, the boost timer and the boost sinks.
set nmos {
    M81 2 0.13 1 BOOST NRB VSS
    M82 0.5 1 20 YB NUCP XB
    M66 0.5 1 1 Y VLP X
    M85 0.3 0.13 1 BOOSTD YB VSS
    M83 0.5 0.13 1 BOOST Y YB
    M67 0.3 0.13 1 PD Y VSS
    M65 0.3 40 1 X VSS Y
    M20 0.15 0.13 1 ST VBM NL
    M24 0.5 0.13 1 PDB NS VSS
    M23 2 2 4 NB ST NS
    M18 0.3 0.13 1 PD NB VSS
    M3 2 2 1 NB NB VSS
    M12 2.03 2 2 NB NC VSS
    M4 2 2 8 NB N4 NR
    M37 1 0.13 1 BOOST NB NBB
    M5 2 1 2 VC N5 N4
    M6 0.3 0.13 1 PDB VBM N5
    M13 2 1 2 VCR N12 NC
    M14 1 0.13 1 PDB VLCR N12
    M19 0.15 0.13 1 PD VC VSS
    M10 1 4 1 VC VC VC2
    M11 1 4 1 VC2 VC2 VSS
    M46 0.15 0.13 1 PD VCR VSS
    M44 1.4 1 2 VCR VCR VCR2
    M45 0.5 2 2 VCR2 VCR2 VSS
    M52 1 0.13 1 BOOST VCR VCB
    M53 0.3 0.13 1 BOOSTD VCB VSS
    M21 0.15 40 1 PDB NL VSS
    M36 2 0.75 42 VCB NBD NBC
    M54 1 0.13 1 BOOST VLB NBD
    M55 1 0.13 1 BOOST VLB VLCR
    M41 4 0.13 1 BOOST VLB VLC
    M2 0.15 0.13 1 PD PDB VSS
    M30 0.15 0.13 1 PD BST VSS
    M29 0.15 1 1 CT BST VSS
    M26 0.3 0.13 1 PD CT VSS
    M32 0.15 0.13 1 BST BOOSTB VSS
    M48 0.3 0.13 1 BOOSTB BOOST VSS
    M50 0.15 0.13 1 BOOST BOOSTD VSS
    M51 0.3 0.13 1 BOOSTD NBB VSS
    M35 2 2 39 NBB NBC VSS
}
# M65 has a contact over a fifth of its gate, which keeps 30 um of Metal1 off X
set gate_cover {M65 20}

# The bias units M64, M7, M8, M9 and M43 sit over the reference, with M64
# over Y. The cascode bias stack (M15 to M63, then M38 and its boost units)
# and the limiter replica (M68 to M75, then M76 and the boost units M78 and
# M79) each stand side by side in one orientation.
set pmos {
    M84 0.5 0.13 1 BOOSTB YB Y
    M64 4 1 2 VBM Y VIN
    M7 4 1 1 VBM VBM VIN
    M8 4 1 1 VBM NB VIN
    M9 1 1 1 VBM VC VIN
    M43 1 1 2 VBM VCR VIN
    M16 0.3 0.13 1 PDB VBM VIN
    M22 0.3 0.13 1 PDB ST VIN
    M17 0.3 0.13 1 PDB VLPM VIN
    M15 1 0.5 4 VLPM LM1 VIN
    M57 1 0.5 4 VLPM LM2 LM1
    M58 1 0.5 4 VLPM LM3 LM2
    M59 1 0.5 4 VLPM LM4 LM3
    M60 1 0.5 4 VLPM LM5 LM4
    M61 1 0.5 4 VLPM LM6 LM5
    M62 1 0.5 4 VLPM LM7 LM6
    M63 1 0.5 4 VLPM LM LM7
    M38 0.3 0.25 1 VLCR VLPM LM
    M33 1 0.5 10 VLPM NU VIN
    M39 0.3 0.25 10 VLCR NUC NU
    M34 1 0.13 1 BOOSTB VLPM NUC
    M68 1 0.5 8 VLP LR1 VIN
    M69 1 0.5 8 VLP LR2 LR1
    M70 1 0.5 8 VLP LR3 LR2
    M71 1 0.5 8 VLP LR4 LR3
    M72 1 0.5 8 VLP LR5 LR4
    M73 1 0.5 8 VLP LR6 LR5
    M74 1 0.5 8 VLP LR7 LR6
    M75 1 0.5 8 VLP LR LR7
    M76 0.3 0.25 1 VLCR VLP LR
    M78 1 0.5 19 VLP NUP VIN
    M79 0.3 0.25 19 VLCR NUCP NUP
    M80 1 0.13 1 BOOSTB VLP NUCP
    M77 0.3 0.13 1 PDB VLP VIN
    M25 1 0.5 1 VLP CT VIN
    M1 0.15 0.13 1 PD PDB VIN
    M27 0.3 0.13 1 PD NX VIN
    M28 0.3 1 1 CT BST NX
    M31 0.3 0.13 1 BST BOOSTB VIN
    M47 0.6 0.13 1 BOOSTB BOOST VIN
    M49 0.3 0.13 1 BOOST BOOSTD VIN
    M40 0.3 0.13 1 PDB VLC VIN
    M42 4 0.13 1 BOOSTB VLC VLB
    M56 1 0.13 1 BOOSTB VLCR VLB
}

# Rows, right of the shield column
set riser_x0 1.0
set row_x0 4.0
set gap 1.0

# PMOS and capacitors that start no further left than a placed device
set above {M84 M83 M22 M20 C11 M64 C2 M22}

set placed [dict create]
puts "placing NMOS"
set x $row_x0
foreach {name w l nf gate drain source} $nmos {
    dict set placed $name $x
    set cover [expr {[dict exists $gate_cover $name] ? [dict get $gate_cover $name] : 100}]
    set x [expr {[device n $x $w $l $nf $gate $drain $source $cover] + $gap}]
}
set n_end $x

puts "placing PMOS"
set x $row_x0
foreach {name w l nf gate drain source} $pmos {
    if {[dict exists $above $name]} { set x [expr {max($x, [dict get $placed [dict get $above $name]])}] }
    dict set placed $name $x
    set x [expr {[device p $x $w $l $nf $gate $drain $source] + $gap}]
}
set p_end $x
puts [format "NMOS row ends at %.2f, PMOS row at %.2f" $n_end $p_end]

# Substrate tie under the NMOS, well tie and well over the PMOS
rect ptap [expr {$row_x0 - 1.0}] [expr {$ptap_y - 0.25}] $n_end [expr {$ptap_y + 0.25}]
rect ptapc [expr {$row_x0 - 0.9}] [expr {$ptap_y - 0.13}] [expr {$n_end - 0.1}] [expr {$ptap_y + 0.13}]
rect m1 [expr {$row_x0 - 0.9}] [expr {$ptap_y - 0.15}] [expr {$n_end - 0.1}] [expr {$ptap_y + 0.15}]
rect ntap [expr {$row_x0 - 1.0}] [expr {$ntap_y - 0.25}] $p_end [expr {$ntap_y + 0.25}]
rect ntapc [expr {$row_x0 - 0.9}] [expr {$ntap_y - 0.13}] [expr {$p_end - 0.1}] [expr {$ntap_y + 0.13}]
rect m1 [expr {$row_x0 - 0.9}] [expr {$ntap_y - 0.15}] [expr {$p_end - 0.1}] [expr {$ntap_y + 0.15}]
rect nwell [expr {$row_x0 - 1.5}] [expr {$pb - 1.0}] [expr {$p_end + 0.5}] [expr {$ntap_y + 0.75}]

# Resistor snakes of nx segments (b + 1 in the schematic), with both ends
# up at y. The sign-off takes Magic's centre line less 0.46 um a bend as the
# model's length, and the schematic's segments are 20 um at the model's
# 0.72 um a bend, so each drawn segment is longer by 0.7 um times
# (nx - 1) / nx to give the same resistance.
proc resistor {type x y nx} {
    if {$nx % 2} { error "$type of $nx segments would end on both sides" }
    set l [expr {round((20.0 + 0.6963 * ($nx - 1) / $nx) * 100) / 100.0}]
    set hl [expr {$l / 2.0}]
    set def [devcell $type w 0.5 l $l nx $nx snake 1 bar 0 guard 0]
    set half [expr {($nx - 1) * 0.49}]
    set cx [expr {$x + $half + 0.45}]

    # The generator leaves the poly between the last contact and the body
    # undrawn, which opens the resistor, so it is painted into the cell here.
    load $def
    set contact [expr {-$hl - 0.165}]
    rect poly [expr {$half - 0.25}] $contact [expr {$half + 0.25}] [expr {-$hl + 0.115}]
    select top cell
    set top [lindex [box values] 3]
    load bias

    # flip so that the ends face the channel above
    place $def $cx [expr {$y + $contact}] v
    set bottom [expr {$y + $contact - $top}]
    return [list [expr {$x + 2 * $half + 0.9}] [list [expr {$cx - $half}] [expr {$cx + $half}]] $bottom]
}

# Resistor end to its track on Metal2
proc resistor_pin {channel x y net} {
    set ty [track_y $channel $net]
    vwire m2 $x $y [expr {$ty + ($ty > $y ? 0.15 : -0.15)}]
    via via2 m2 m3 $x $ty 0.2 0.2 0.05
    reach $channel $net $x
}

# Resistor rows under the NMOS channel, each below a channel of its own, as
# name, kind, segments and the nets of the left and right ends. The small
# resistor of each ratio (R6 to R5, R3 to R2) stands beside the large one,
# R3 with its common net at the end that faces R2.
set resistor_rows {
    r {R6 rppd 18 NRB XB R5 rppd 346 X VSS}
    r2 {R3 rppd 18 VLB VLPM R2 rppd 360 VLPM VLCR}
    r3 {R1 rppd 220 NR VSS R4 rhigh 120 VLCR VLC}
}

puts "placing resistors"
foreach {channel row} $resistor_rows {
    if {![dict exists $channel_top $channel]} { dict set channel_top $channel [expr {$bottom - 1.5}] }
    set res_y [expr {[last_track_y $channel] - 1.5}]
    set x $row_x0
    set bottom $res_y
    foreach {name type nx left right} $row {
        lassign [resistor $type $x $res_y $nx] x ends low
        resistor_pin $channel [lindex $ends 0] $res_y $left
        resistor_pin $channel [lindex $ends 1] $res_y $right
        set x [expr {$x + 3.0}]
        set bottom [expr {min($bottom, $low)}]
    }
    puts [format "resistor row under channel %s ends at %.2f" $channel [expr {$x - 3.0}]]
}

# Metal4 columns already drawn, as x, width and vertical extent
set columns {}
proc occupy {x w y1 y2} {
    global columns
    lappend columns [list $x $w [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}
proc column_free {x w y1 y2} {
    global columns
    foreach column $columns {
        lassign $column cx cw lo hi
        if {abs($cx - $x) < ($cw + $w) / 2.0 + 1.0 && $y1 < $hi + 0.5 && $y2 > $lo - 0.5} { return 0 }
    }
    return 1
}

# Capacitor units in a row above the PMOS channel, bottom plates aligned
set cap_base [expr {$p_last + 7.0}]
proc capacitor {x size plus minus} {
    global cap_base
    set def [devcell cap_cmim w $size l $size nx 1 ny 1]
    set h [expr {$size / 2.0}]
    set cx [expr {$x + $h + 0.6}]
    set cy [expr {$cap_base + $h + 0.6}]
    place $def $cx $cy

    # top plate tab down to a TopVia1 and Via4 landing, then Metal4 to the channel
    set top_y [expr {$cap_base - 2.5}]
    rect m6 [expr {$cx - 0.82}] [expr {$top_y - 1.0}] [expr {$cx + 0.82}] [expr {$cy - $h + 0.5}]
    via via5 m5 m6 $cx $top_y 1.0 1.0 0.5
    via via4 m4 m5 $cx $top_y 1.0 1.0 0.1
    set ty [track_y p $plus]
    via via3 m3 m4 $cx $ty 0.2 0.2 0.05
    vwire m4 $cx [expr {$ty - 0.15}] [expr {$top_y + 0.6}] 1.0
    occupy $cx 1.2 $ty [expr {$top_y + 0.6}]
    reach p $plus $cx

    # bottom plate tab on Metal5, landing below the top plate's
    set bx [expr {$cx + ($h > 3.0 ? 4.0 : 2.0)}]
    set bottom_y [expr {$top_y - 3.0}]
    rect m5 [expr {$bx - 0.6}] [expr {$bottom_y - 0.6}] [expr {$bx + 0.6}] [expr {$cap_base + 0.1}]
    via via4 m4 m5 $bx $bottom_y 1.0 1.0 0.1
    set ty [track_y p $minus]
    via via3 m3 m4 $bx $ty 0.2 0.2 0.05
    vwire m4 $bx [expr {$ty - 0.15}] [expr {$bottom_y + 0.6}] 1.0
    occupy $bx 1.2 $ty [expr {$bottom_y + 0.6}]
    reach p $minus $bx
    return [expr {$x + $size + 1.2}]
}

puts "placing capacitors"
set x $row_x0
foreach {name size plus minus} {
    C11 10 Y VSS C2 4 ST VIN C1 14 VLPM VIN C8 26 VLP VIN C9 26 VLP VIN
    C10 26 VLP VIN C12 26 VLP VIN C3 22 CT VSS C7 26 VLC VIN
} {
    if {[dict exists $above $name]} { set x [expr {max($x, [dict get $placed [dict get $above $name]])}] }
    set x [expr {[capacitor $x $size $plus $minus] + 2.0}]
}
puts [format "capacitor row ends at %.2f" $x]

# Ports leave at the left edge, on their tracks
foreach {channel net} {p VIN n VSS gn PD gp VLP p VLC} {
    reach $channel $net 0.0
}

# Metal4 risers join each net's tracks in different channels. The risers of
# X and Y go first and keep the others 3 um further off than usual.
set reference {X Y}
set nets [lsort -unique [concat {*}[concat {*}[dict values $channels]]]]
foreach net $reference { set nets [lsearch -all -inline -not -exact $nets $net] }
set column 0
foreach net [concat $reference $nets] {
    set present {}
    set ys {}
    foreach channel [dict keys $channels] {
        if {![dict exists $spans [list $channel $net]]} continue
        lappend present $channel
        lappend ys [track_y $channel $net]
    }
    if {[llength $present] < 2} continue
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 0.15}]
    set y2 [expr {[lindex $ys end] + 0.15}]
    # the place along the rows that needs the least track, then the nearest free column
    set best 1e9
    foreach channel $present {
        foreach candidate [dict get $spans [list $channel $net]] {
            set added 0.0
            foreach other $present {
                lassign [dict get $spans [list $other $net]] lo hi
                set added [expr {$added + max(0.0, $lo - $candidate) + max(0.0, $candidate - $hi)}]
            }
            if {$added < $best} { set best $added; set x_best $candidate }
        }
    }
    set x_best [expr {max($x_best, $riser_x0 + 1.0)}]
    set keep [expr {$net in $reference ? 6.3 : 0.3}]
    for {set step 0} {1} {incr step} {
        set rx [expr {$x_best + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.3}]
        if {$rx >= $riser_x0 + 1.0 && [column_free $rx $keep $y1 $y2]} break
    }
    occupy $rx $keep $y1 $y2
    incr column
    foreach channel $present {
        via via3 m3 m4 $rx [track_y $channel $net] 0.2 0.2 0.05
        reach $channel $net $rx
    }
    vwire m4 $rx $y1 $y2 0.3
    puts "riser $net at [format %.2f $rx] over $present"
}
puts "risers: $column"

# Nets that share a slot must keep their spans apart
foreach {channel entries} $channels {
    foreach entry $entries {
        set ranges {}
        foreach net $entry {
            if {[dict exists $spans [list $channel $net]]} { lappend ranges [dict get $spans [list $channel $net]] }
        }
        set ranges [lsort -real -index 0 $ranges]
        foreach this $ranges next [lrange $ranges 1 end] {
            if {$next ne "" && [lindex $next 0] - [lindex $this 1] < 1.0} {
                error "tracks of $entry overlap in channel $channel"
            }
        }
    }
}

# Tracks
set channel_end [dict create]
dict for {key span} $spans {
    lassign $key channel net
    lassign $span lo hi
    # a track is at least 0.6 um long for the Metal3 area rule
    set extra [expr {$hi - $lo < 0.3 ? 0.3 : 0.15}]
    hwire m3 [track_y $channel $net] [expr {$lo - $extra}] [expr {$hi + $extra}]
    if {![dict exists $channel_end $channel] || $hi > [dict get $channel_end $channel]} {
        dict set channel_end $channel $hi
    }
}

# Shields: a VSS line in the empty slot next to every net that swings, joined
# by a Metal4 column at the left edge. Quiet bias nets and the reference
# nodes X and Y keep no shield next to them, because each shield adds to
# their load.
set swinging {PD PDB BST BOOST BOOSTB BOOSTD NX VLB NBB VCB YB NRB}
proc swings {entry} {
    global swinging
    foreach net $entry {
        if {$net in $swinging} { return 1 }
    }
    return 0
}
set shields {}
foreach {group outward} {{n r} -1 {r2} -1 {r3} -1 {gn gp} 1 {p} 1} {
    set order {}
    set end 0.0
    foreach channel $group {
        foreach entry [dict get $channels $channel] { lappend order [list $channel $entry] }
        set end [expr {max($end, [dict get $channel_end $channel])}]
    }
    foreach this $order next [lrange $order 1 end] {
        lassign $this channel entry
        if {!([swings $entry] || [swings [lindex $next 1]])} continue
        set y [expr {[track_y $channel [lindex $entry 0]] + $outward * $pitch / 2.0}]
        hwire m3 $y [expr {$riser_x0 - 0.15}] [expr {$end + 0.5}]
        via via3 m3 m4 $riser_x0 $y 0.2 0.2 0.05
        lappend shields $y
    }
}
set ty [track_y n VSS]
via via3 m3 m4 $riser_x0 $ty 0.2 0.2 0.05
lappend shields $ty
set shields [lsort -real $shields]
vwire m4 $riser_x0 [expr {[lindex $shields 0] - 0.15}] [expr {[lindex $shields end] + 0.15}] 0.3

# Port labels, in the schematic's order
set index 0
foreach {net channel} {VIN p VSS n PD gn VLP gp VLC p} {
    incr index
    set y [track_y $channel $net]
    box 0.0 [snap [expr {$y - 0.05}]] 0.1 [snap [expr {$y + 0.05}]]
    label $net c m3
    port make $index
}

select top cell
puts "bias box [box values]"
gds write $out

# Magic writes the resistors without EXTBlock, and rhigh without the nSD that
# must equal its pSD, so both are added to the resistor cells of the GDS
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
puts [exec $python - $out << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
grid = layout.dbu
for cell in layout.each_cell():
    if not cell.name.startswith(("rppd", "rhigh")):
        continue
    poly = db.Region()
    for number in (5, 128):
        poly += db.Region(cell.shapes(layout.layer(number, 0)))
    block = db.Region(poly.bbox()).sized(int(round(0.18 / grid)))
    cell.shapes(layout.layer(111, 0)).insert(block)
    if cell.name.startswith("rhigh"):
        cell.shapes(layout.layer(7, 0)).insert(db.Region(cell.shapes(layout.layer(14, 0))))
    print("marked", cell.name)
layout.write(sys.argv[1])
}]
puts "wrote $out"
quit -noprompt
