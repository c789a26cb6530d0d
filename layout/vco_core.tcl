# vco_core layout

load vco_core

# Finger sizes
set n_w 8
set n_nf 4
set p_w 12
set p_nf 4
set gap 0.6
set trunk 3.0

proc snap5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

# Length of a contact box that Magic fills with exactly n cuts
proc span {layer n} {
    lassign [dict get {via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04}} $layer] size space border
    return [expr {$n * ($size + $space) - $space + 2 * $border}]
}

# Paint a centred rectangle
proc patch {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Stack via1 over a metal1 strip into metal2
proc via12 {x y height} {
    patch metal1 $x $y 0.32 [expr {$height + 0.06}]
    patch via1 $x $y 0.26 $height
    patch metal2 $x $y 0.32 [expr {$height + 0.06}]
}

# Stack via2 from metal2 into metal3
proc via23 {x y width height} {
    patch metal2 $x $y [expr {$width + 0.1}] [expr {$height + 0.1}]
    patch via2 $x $y $width $height
    patch metal3 $x $y [expr {$width + 0.06}] [expr {$height + 0.06}]
}

# Draw a substrate or well tap ring with metal1 on top
proc tap_ring {diff cont x1 y1 x2 y2} {
    set width 0.6
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        set inset 0.215
        rect $cont [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        rect mcon [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

# Strip pitch of a unit
# The generator draws a single short finger with its contacts nearer the gate than in a multi-finger device.
proc strip_pitch {fingers pitch single} {
    return [expr {$fingers == 1 ? $single : $pitch}]
}

# Place one row of a cross pair, dummy A B B A dummy, centred on x = 0
# Even diffusion strips are the common source, odd strips the drains.
# Each unit's gate contacts are strapped in metal1 above and below and
# joined by a metal3 line that drops onto its gate net's metal2 strap.
proc pair_row {name device w l nf pitch single extra pad_offset ybottom nets} {
    global gap
    set height_strap [expr {($w - 0.8) / 3.0}]
    set dummy_nf 1
    set units [list [list dummy $dummy_nf] [list a $nf] [list b $nf] [list b $nf] [list a $nf] [list dummy $dummy_nf]]
    set total [expr {-$gap}]
    foreach unit $units {
        set fingers [lindex $unit 1]
        set total [expr {$total + $fingers * [strip_pitch $fingers $pitch $single] + $extra + $gap}]
    }
    set x [expr {-$total / 2.0}]

    # Straps: top, common, bottom
    set y_top [expr {$w / 2.0 - 0.1 - $height_strap / 2.0}]
    set y_bottom [expr {-$y_top}]
    set rows {}
    set index 0
    foreach unit $units {
        lassign $unit role fingers
        box [snap5 $x]um [snap5 $ybottom]um [snap5 $x]um [snap5 $ybottom]um
        magic::gencell sky130::$device ${name}_$index w $w l $l nf $fingers guard 0
        select cell ${name}_$index
        lassign [box values] llx lly urx ury
        select clear
        set xc [expr {($llx + $urx) / 400.0}]
        set yc [expr {($lly + $ury) / 400.0}]
        set width [expr {($urx - $llx) / 200.0}]
        if {abs($width - ($fingers * [strip_pitch $fingers $pitch $single] + $extra)) > 0.01} {
            error "unit $index of $name is $width um wide"
        }
        lappend rows [list $role $fingers $xc $yc]
        set x [expr {$x + $width + $gap}]
        incr index
    }
    set yc [lindex $rows 0 3]
    set left [expr {-$total / 2.0}]
    set right [expr {$total / 2.0}]

    # Metal2 straps across the row
    foreach {net y} [list [dict get $nets top] $y_top [dict get $nets common] 0 [dict get $nets bottom] $y_bottom] {
        patch metal2 0 [expr {$yc + $y}] $total $height_strap
    }
    set strap_y [dict create [dict get $nets top] [expr {$yc + $y_top}] \
        [dict get $nets common] $yc [dict get $nets bottom] [expr {$yc + $y_bottom}]]

    foreach row $rows {
        lassign $row role fingers xc yc
        set drain [dict get $nets drain_$role]
        set gate [dict get $nets gate_$role]
        set unit_pitch [strip_pitch $fingers $pitch $single]
        set unit_width [expr {$fingers * $unit_pitch + $extra}]

        # Drop each strip onto its strap
        # A single finger's strips sit too close for a via each, so they are bridged on metal1 and must share a net.
        if {$fingers == 1} {
            if {$drain ne [dict get $nets common]} {
                error "single finger in $name has its drain off the common strap"
            }
            set y [dict get $strap_y $drain]
            patch metal1 $xc $y [expr {$unit_pitch + 0.23}] [expr {$height_strap - 0.14}]
            via12 $xc $y [expr {$height_strap - 0.2}]
        } else {
            for {set k 0} {$k <= $fingers} {incr k} {
                set xs [expr {$xc + ($k - $fingers / 2.0) * $unit_pitch}]
                set net [expr {$k % 2 ? $drain : [dict get $nets common]}]
                via12 $xs [dict get $strap_y $net] [expr {$height_strap - 0.2}]
            }
        }

        # Strap the gate contacts and tie them to the gate net
        # A unit's gate takes up to 0.9 mA RMS of the tank, and either strap may carry it all.
        set y_gate [expr {$w / 2.0 + $pad_offset + 0.32}]
        set cuts [expr {$fingers > 1 ? 4 : 1}]
        foreach side {1 -1} {
            set yg [expr {$yc + $side * $y_gate}]
            patch metal1 $xc $yg [expr {$unit_width - 0.2}] 0.64
            patch via1 $xc $yg [span via1 $cuts] 0.26
            patch metal2 $xc $yg [expr {[span via1 $cuts] + 0.1}] 0.38
            via23 $xc $yg [span via2 [expr {$cuts > 1 ? 2 : 1}]] 0.28
        }
        patch metal3 $xc $yc 0.4 [expr {2 * $y_gate + 0.34}]
        via23 $xc [dict get $strap_y $gate] 0.28 [expr {$height_strap - 0.2}]
    }
    return [list $left $right [expr {$yc - $y_gate - 0.32}] [expr {$yc + $y_gate + 0.32}] $strap_y $height_strap]
}

# Tank currents of each row, RMS, from a transient at 1.40 V differential peak and 2.43 GHz:
# the LOP strap feeds 1.6 mA to the drains and 0.75 mA to the gates in the NMOS row, 2.0 and
# 1.7 mA in the PMOS row. The LEF rates vias for DC only, and that figure is used for RMS too.
#   NMOS: 7 via1 cuts a drain strip (2.0 mA), 5 via2 cuts a gate line (2.4 mA)
#   PMOS: 11 via1 cuts a drain strip (3.2 mA), 9 via2 cuts a gate line (4.3 mA)
#   TAIL and VDD straps carry the tail current, 2.9 mA at most: 2.4 and 3.7 um of met2 (6.7 and 10.4 mA)

# NMOS cross pair
set nmos_nets [dict create top LOP common TAIL bottom LON \
    drain_a LOP gate_a LON drain_b LON gate_b LOP drain_dummy TAIL gate_dummy TAIL]
lassign [pair_row nmos sky130_fd_pr__nfet_01v8_lvt $n_w 0.15 $n_nf 0.48 0.44 0.29 0.16 0 $nmos_nets] \
    n_left n_right n_low n_high n_straps n_strap_height

# PMOS cross pair, above the NMOS row
set pmos_nets [dict create top LOP common VDD bottom LON \
    drain_a LOP gate_a LON drain_b LON gate_b LOP drain_dummy VDD gate_dummy VDD]
set p_bottom [expr {$n_high + 5.0}]
lassign [pair_row pmos sky130_fd_pr__pfet_01v8_lvt $p_w 0.35 $p_nf 0.64 0.64 0.65 0.205 $p_bottom $pmos_nets] \
    p_left p_right p_low p_high p_straps p_strap_height

# Substrate ring around the NMOS row
set ring_left [expr {min($n_left, $p_left) - 0.8}]
set ring_right [expr {max($n_right, $p_right) + 0.8}]
tap_ring psd psc [expr {$ring_left - 0.6}] [expr {$n_low - 1.0}] [expr {$ring_right + 0.6}] [expr {$n_high + 1.0}]

# Well ring and N-well around the PMOS row
set well_low [expr {$p_low - 1.0}]
set well_high [expr {$p_high + 1.0}]
tap_ring nsd nsc [expr {$ring_left - 0.6}] $well_low [expr {$ring_right + 0.6}] $well_high
rect nwell [expr {$ring_left - 0.8}] [expr {$well_low - 0.2}] [expr {$ring_right + 0.8}] [expr {$well_high + 0.2}]

# Tank trunks: LOP on the left, LON on the right, equal in length and width
# A trunk takes the coil's whole 16 mA RMS: 3 um of met3 (44.7 mA). The straps off it take the
# rows' 1.9 and 3.0 mA RMS: 2.4 and 3.7 um of met2 (14.6 and 22.8 mA), 30 and 54 via2 cuts
# (14.4 and 25.9 mA).
set lop_x [expr {$ring_left - 0.6 - 0.6 - $trunk / 2.0}]
set lon_x [expr {-$lop_x}]
set trunk_low [expr {[dict get $n_straps LON] - $n_strap_height / 2.0}]
set trunk_high [expr {[dict get $p_straps LOP] + $p_strap_height / 2.0}]
foreach {net x} [list LOP $lop_x LON $lon_x] {
    rect metal3 [expr {$x - $trunk / 2.0}] $trunk_low [expr {$x + $trunk / 2.0}] $trunk_high
    foreach straps [list $n_straps $p_straps] height [list $n_strap_height $p_strap_height] {
        set y [dict get $straps $net]
        rect metal2 [expr {min($x, 0)}] [expr {$y - $height / 2.0}] [expr {max($x, 0)}] [expr {$y + $height / 2.0}]
        via23 $x $y [expr {$trunk - 0.4}] [expr {$height - 0.2}]
    }
}

# TAIL leaves downwards, VDD upwards, both on the centre line
# 2.9 mA at most: 1.2 um of met3 (8.2 mA), 10 and 18 via2 cuts (4.8 and 8.6 mA)
set tail_low [expr {$n_low - 3.0}]
rect metal3 -0.6 $tail_low 0.6 [dict get $n_straps TAIL]
via23 0 [dict get $n_straps TAIL] 0.8 [expr {$n_strap_height - 0.2}]
set vdd_high [expr {$well_high + 2.0}]
rect metal3 -0.6 [dict get $p_straps VDD] 0.6 $vdd_high
via23 0 [dict get $p_straps VDD] 0.8 [expr {$p_strap_height - 0.2}]
set ring_top [expr {$well_high - 0.3}]
patch via1 0 $ring_top 0.8 0.26
via23 0 $ring_top 0.8 0.28

# Ports
foreach {net layer x1 y1 x2 y2} [list \
    LOP metal3 [expr {$lop_x - 1}] [expr {$trunk_low + 1}] [expr {$lop_x + 1}] [expr {$trunk_low + 2}] \
    LON metal3 [expr {$lon_x - 1}] [expr {$trunk_low + 1}] [expr {$lon_x + 1}] [expr {$trunk_low + 2}] \
    TAIL metal3 -0.5 $tail_low 0.5 [expr {$tail_low + 0.5}] \
    VDD metal3 -0.5 [expr {$vdd_high - 0.5}] 0.5 $vdd_high \
    VSS metal1 -1 [expr {$n_low - 1.0}] 1 [expr {$n_low - 0.4}]] {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    label $net c $layer
    port make
}
set index 1
foreach net {LOP LON TAIL VDD VSS} {
    port $net index $index
    incr index
}

# Write the cell
gds write build/layout/vco_core.gds
quit -noprompt
