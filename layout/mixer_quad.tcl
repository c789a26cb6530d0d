# mixer_quad layout

# Switch size: fingers of finger_w um, each switch is one cell
set fingers 6
set finger_w 6.0

# Metal1 covers this share of each diffusion strip, RF strips from the top and
# IF strips from the bottom; the rest of a strip is carried by li alone.
# At 90% the rc extraction adds about 10 ohm a switch (67.4 to 77.1 ohm at tt),
# 7.8 ohm of it in the diffusion contacts, which no wiring reaches; at 50% it
# adds 14 ohm. RF and IF run side by side on metal1 over most of each strip,
# which takes the RF to IF capacitance from 3.6 fF at 50% to 6.9 fF a switch
# pair. It is equal from each RF line to both IF lines, so it cancels in the
# differential IF.
set metal_cover 90

# Coupling capacitor side and bias resistor length
set cap_side 24.5
set res_length 10.5

load mixer_quad

proc snap5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

# Length of a contact box that Magic fills with exactly n cuts
proc span {layer n} {
    lassign [dict get {via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06}} $layer] size space border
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

# Draw a substrate tap ring with metal1 on top
proc tap_ring {x1 y1 x2 y2} {
    set width 0.6
    set inset 0.215
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }

    # contacts after all four sides, so no side's diffusion paints over a corner contact
    foreach side $sides {
        lassign $side a b c d
        rect psc [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        rect mcon [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

# Place a kit cell centred on x y
proc place {name x y generator args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    lassign [box values] llx lly urx ury
    set dx [snap5 [expr {$x - ($llx + $urx) / 400.0}]]
    set dy [snap5 [expr {$y - ($lly + $ury) / 400.0}]]
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
    return [list [expr {($urx - $llx) / 200.0}] [expr {($ury - $lly) / 200.0}]]
}

# Quad geometry
set pitch 0.48
set unit_w [expr {$fingers * $pitch + 0.29}]
set column [expr {$unit_w / 2.0 + 0.4}]
set row [expr {$finger_w / 2.0 + 1.1}]
set strap_h [expr {($finger_w - 0.5) / 2.0}]
set strap_y [expr {$finger_w / 2.0 - 0.1 - $strap_h / 2.0}]
set gate_y [expr {$finger_w / 2.0 + 0.48}]

# Keep the gate line offset on the grid: a via1 patch that rounds to 0.255 um
# gets no cut in the GDS and leaves the gate open.
set offset [snap5 [expr {$unit_w / 4.0}]]

# Switches as a cross-quad: RF by row, IF by column, gates on the diagonals
# The gate lines sit a quarter unit off centre, gp to the left and gn to the
# right, so that each can pass over the switch below or above its own.
set switches [list \
    sw_pp [expr {-$column}] $row RFP IFP gp \
    sw_pn $column $row RFP IFN gn \
    sw_np [expr {-$column}] [expr {-$row}] RFN IFP gn \
    sw_nn $column [expr {-$row}] RFN IFN gp]
foreach {name xc yc rf if gate} $switches {
    place $name $xc $yc sky130_fd_pr__nfet_01v8 w $finger_w l 0.15 nf $fingers guard 0 \
        viadrn +$metal_cover viasrc -$metal_cover

    # Drop RF strips on the upper strap, IF strips on the lower
    # Signal current only, under 0.1 mA: 8 via1 cuts a strip, 2.3 mA.
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$xc + ($k - $fingers / 2.0) * $pitch}]
        set ys [expr {$k % 2 ? $yc + $strap_y : $yc - $strap_y}]
        via12 $xs $ys [expr {$strap_h - 0.2}]
    }

    # Strap the gate contacts above and below
    # LO gate current 0.4 mA RMS a switch: 2 via1 cuts and 2 via2 cuts a side, 0.58 and 0.96 mA.
    set xg [expr {$gate == "gp" ? $xc - $offset : $xc + $offset}]
    foreach side {1 -1} {
        set yg [expr {$yc + $side * $gate_y}]
        patch metal1 $xc $yg [expr {$unit_w - 0.2}] 0.64
        patch via1 $xg $yg [span via1 2] 0.26
        patch metal2 $xg $yg [expr {[span via1 2] + 0.1}] 0.38
        via23 $xg $yg [span via2 2] 0.28
    }
}

# RF straps, one a row, 2.75 um of met2 for the signal current
foreach {net yc} [list RFP $row RFN [expr {-$row}]] {
    rect metal2 [expr {-$column - $unit_w / 2.0}] [expr {$yc + $strap_y - $strap_h / 2.0}] \
        [expr {$column + $unit_w / 2.0}] [expr {$yc + $strap_y + $strap_h / 2.0}]
}

# Substrate ring
set ring_x [expr {$column + $unit_w / 2.0 + 1.1}]
set ring_y [expr {$row + $gate_y + 0.32 + 1.0}]
tap_ring [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y

# IF lines outside the ring, IFP left and IFN right
# Signal current only: 2.75 um of met2 and 12 via2 cuts a switch.
set if_x [expr {$ring_x + 0.9}]
foreach {net side} {IFP -1 IFN 1} {
    set x [expr {$side * $if_x}]
    foreach yc [list $row [expr {-$row}]] {
        set y [expr {$yc - $strap_y}]
        rect metal2 [expr {min($x, $side * 0.4)}] [expr {$y - $strap_h / 2.0}] \
            [expr {max($x, $side * 0.4)}] [expr {$y + $strap_h / 2.0}]
        via23 $x $y [span via2 2] [expr {$strap_h - 0.2}]
    }
    rect metal3 [expr {$x - 0.4}] [expr {-$row - $strap_y - 0.5}] [expr {$x + 0.4}] [expr {$row - $strap_y + 0.5}]
}

# Gate buses: gp above the quad, gn below, each out to its coupling capacitor
# LO gate current 0.4 mA RMS a line and 0.8 mA RMS a bus: 2 via2 cuts a line, 4 at the plate.
set bus_y [expr {$ring_y + 0.8}]
set plate_x [expr {$if_x + 4.55}]
foreach {gate side} {gp 1 gn -1} {
    set y [expr {$side * $bus_y}]
    foreach column_x [list [expr {-$column}] $column] {
        set xg [expr {$gate == "gp" ? $column_x - $offset : $column_x + $offset}]
        set ys [expr {$side > 0 ? -$row - $gate_y : $row + $gate_y}]
        rect metal3 [expr {$xg - 0.2}] [expr {min($y, $ys) - 0.17}] [expr {$xg + 0.2}] [expr {max($y, $ys) + 0.17}]
        via23 $xg $y 0.28 [span via2 2]
    }
    set far [expr {-$side * ($plate_x + 0.3)}]
    set near [expr {$side * ($column - $offset)}]
    rect metal2 [expr {min($far, $near)}] [expr {$y - 0.3}] [expr {max($far, $near)}] [expr {$y + 0.3}]
    via23 [expr {-$side * $plate_x}] $y [span via2 2] [span via2 2]
}

# Coupling capacitors, mirrored, with the bottom-plate margin away from the quad
# The top plates take the gates, so that the bottom plate's capacitance to VSS
# loads the tank and not the gates.
lassign [place cc_p 0 0 sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side] cap_w
set cap_x [snap5 [expr {$plate_x + 1.8 + $cap_w / 2.0}]]
select cell cc_p
sideways
move w ${cap_x}um
select clear
place cc_n $cap_x 0 sky130_fd_pr__cap_mim_m3_1 w $cap_side l $cap_side

# Gate bias resistors, mirrored, gate end up to the gate island and VG end down
# They sit low enough for the VG bus to pass under the gn bus.
set res_x [expr {$if_x + 2.0}]
set res_end [expr {$res_length / 2.0 + 1.0}]
set res_y [expr {$res_end - $bus_y - 1.15}]
set res_top [expr {$res_y + $res_end}]
set res_bottom [expr {$res_y - $res_end}]
foreach {name side} {rg_p -1 rg_n 1} {
    set x [expr {$side * $res_x}]
    place $name $x $res_y sky130_fd_pr__res_high_po_0p35 l $res_length guard 0
    foreach y [list $res_top $res_bottom] {
        patch metal1 $x $y 0.32 0.6
        patch via1 $x $y 0.26 0.4
        patch metal2 $x $y 0.32 0.6
    }
    rect metal2 [expr {min($x, $side * $plate_x)}] [expr {$res_top - 0.3}] \
        [expr {max($x, $side * $plate_x)}] [expr {$res_top + 0.3}]
    via23 [expr {$side * $plate_x}] $res_top 0.28 0.4
}
rect metal2 [expr {-$res_x - 0.3}] [expr {$res_bottom - 0.3}] [expr {$res_x + 0.3}] [expr {$res_bottom + 0.3}]

# Gate islands on met3 beside each capacitor, up to its top plate on met4
# 0.8 mA RMS: 4 via3 cuts, 1.92 mA, and 2 um of met4, 29.8 mA.
set top_x [expr {$plate_x + 1.8 + 0.395}]
foreach side {-1 1} {
    set x [expr {$side * $plate_x}]
    set yv [expr {-$side * $bus_y}]
    rect metal3 [expr {$x - 0.4}] [expr {min($yv, $res_top) - 0.4}] [expr {$x + 0.4}] [expr {max($yv, $res_top) + 0.4}]
    rect metal4 [expr {min($x - $side * 0.4, $side * ($top_x + 1.0))}] [expr {$yv - 1.0}] \
        [expr {max($x - $side * 0.4, $side * ($top_x + 1.0))}] [expr {$yv + 1.0}]
    patch via3 $x $yv [span via3 2] [span via3 2]
}

# Ports
set cap_y 0
foreach {net layer x y} [list \
    RFP metal2 0 [expr {$row + $strap_y}] \
    RFN metal2 0 [expr {-$row + $strap_y}] \
    IFP metal3 [expr {-$if_x}] 0 \
    IFN metal3 $if_x 0 \
    LOP metal3 [expr {-$cap_x - $cap_w / 2.0 + 0.5}] $cap_y \
    LON metal3 [expr {$cap_x + $cap_w / 2.0 - 0.5}] $cap_y \
    VG metal2 0 $res_bottom \
    VSS metal1 0 [expr {-$ring_y + 0.3}]] {
    patch $layer $x $y 0.2 0.2
    box [snap5 [expr {$x - 0.1}]]um [snap5 [expr {$y - 0.1}]]um [snap5 [expr {$x + 0.1}]]um [snap5 [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}
set index 1
foreach net {RFP RFN IFP IFN LOP LON VG VSS} {
    port $net index $index
    incr index
}

# Write the cell
gds write build/layout/mixer_quad.gds
quit -noprompt
