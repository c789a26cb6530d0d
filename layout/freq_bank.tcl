# Switched-MIM frequency bank

# Snap to the 5 nm grid
proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# Paint boxes by corners or by centre
proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Place a generated device with its origin at (x, y)
proc device {gen name x y params} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$params
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    move e [grid [expr {$x + [lindex $fixed 0] / 200.0}]]um
    move n [grid [expr {$y + [lindex $fixed 1] / 200.0}]]um
    select clear
}

# Place a MIM with its bottom plate from (x1, y1), w + 1.86 by l + 0.4.
# A flipped one has its bottom-plate contact on the left.
proc mim {name x1 y1 w l flip} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    if {$flip} {
        sideways
    }
    set now [box values]
    move e [grid [expr {$x1 - [lindex $now 0] / 200.0}]]um
    move n [grid [expr {$y1 - [lindex $now 1] / 200.0}]]um
    select clear
}

# Stack vias from metal1 up to metal4 at one spot
proc stack {x y bottom top} {
    set layers {m1 m2 m3 m4}
    set widths {0.26 0.4 0.5 0.5}
    set vias {via1 via2 via3}
    set sizes {0.26 0.28 0.32}
    for {set i $bottom} {$i < $top} {incr i} {
        pad [lindex $layers $i] $x $y [lindex $widths $i] 0.5
        pad [lindex $layers [expr {$i + 1}]] $x $y [lindex $widths [expr {$i + 1}]] 0.5
        pad [lindex $vias $i] $x $y [lindex $sizes $i] [lindex $sizes $i]
    }
}

# Drop a via1 with its metal1 and metal2 pads
proc via1 {x y} {
    pad m1 $x $y 0.26 0.42
    pad m2 $x $y 0.26 0.42
    pad via1 $x $y 0.26 0.26
}

# Run a via1 bar up a source or drain column from y1 to y2
proc bar {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.08}] [expr {$x + 0.13}] [expr {$y2 + 0.08}]
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.08}] [expr {$x + 0.13}] [expr {$y2 + 0.08}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Label a port on metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    set order {LOP LON K0 K1 K2 VBK VDD VSS}
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name center $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# Set the floorplan (um). The a plates and LOP lie at x < 0, their mirror
# images b and LON at x > 0, and each bit sits where its bias resistors end.
# Each switch half keeps an even finger count so that both plates see the
# same diffusion columns.
set base 2.5
set fingers {2 2 4}
set finger_w {6 12 12}
set lengths {60 30 15}
set sides {7.28 10.35 14.71}
set straps {1.2 1.6 1.6}
set lanes {{0} {-1.5 1.5} {-3.0 3.0}}
set rx {20.3 18.3 16.3}
set level {0.8 0 -0.8}
set trunk 21.6
set edge 39.0
set bus 41.0

# Lift bit 0 above its resistor ends, clear of the fixed MIM
set raise {2.0 0 0}

# Size the fixed MIM halves (w by l) and place them above bit 1's gate lanes.
# Change w first: a longer l brings the upper half's bottom plate (LON) under
# bit 0's row ground, which loads LON more than LOP.
set fixed_w 13.3
set fixed_l 8.4
set lower 42.6
set upper [expr {$lower + $fixed_l + 1.6}]

# Draw the drivers: two inverters and the VBK pass device a bit. The pass
# nfets stand outside the wells, whose gaps they fill.
set yn [expr {$base + 3.0}]
set yp [expr {$yn + 3.5}]
set ym [expr {($yn + $yp) / 2.0}]
set yf [expr {$yn + 0.675}]
set yv [expr {$yn + 0.9}]
set gate_y {11.5 12.3 13.1}
set first -9.0
set pitch 7.0
for {set bit 0} {$bit < 3} {incr bit} {
    set xa [expr {$first + $pitch * $bit}]
    set xf [expr {$xa + 4.6}]
    rect nwell [expr {$xa - 1.3}] [expr {$yp - 1.57}] [expr {$xa + 3.5}] [expr {$yp + 1.57}]

    for {set stage 0} {$stage < 2} {incr stage} {
        set x [expr {$xa + 2.2 * $stage}]
        device sky130_fd_pr__nfet_01v8 drvn$bit$stage $x $yn {w 0.65 l 0.15 nf 1 botc 0 viagb 100}
        device sky130_fd_pr__pfet_01v8 drvp$bit$stage $x $yp {w 1.3 l 0.15 nf 1 topc 0 viagt 100 viagb 0}

        # Tie the sources to the rings
        rect m1 [expr {$x - 0.335}] [expr {$yn - 0.9}] [expr {$x - 0.105}] [expr {$yn - 0.4}]
        rect m1 [expr {$x - 0.335}] [expr {$yp + 0.7}] [expr {$x - 0.105}] [expr {$yp + 1.3}]

        # Join the gates and the drains
        rect m1 [expr {$x - 0.145}] [expr {$yn + 0.4}] [expr {$x + 0.145}] [expr {$yp - 0.75}]
        via1 [expr {$x + 0.22}] [expr {$yn - 0.155}]
        via1 [expr {$x + 0.22}] [expr {$yp + 0.18}]
        rect m2 [expr {$x + 0.09}] [expr {$yn - 0.2}] [expr {$x + 0.35}] [expr {$yp + 0.2}]
    }

    # Bring K down to the cell edge on metal2
    rect m1 [expr {$xa - 0.95}] [expr {$ym - 0.15}] $xa [expr {$ym + 0.15}]
    via1 [expr {$xa - 0.8}] $ym
    rect m2 [expr {$xa - 0.95}] 0 [expr {$xa - 0.65}] [expr {$ym + 0.2}]
    pin K$bit metal2 [expr {$xa - 0.95}] 0 [expr {$xa - 0.65}] 0.3

    # Feed kNn to the second inverter and on to the pass gate
    rect m2 [expr {$xa + 0.07}] [expr {$ym - 0.15}] [expr {$xa + 1.33}] [expr {$ym + 0.15}]
    via1 [expr {$xa + 1.2}] $ym
    rect m1 [expr {$xa + 1.2}] [expr {$ym - 0.15}] [expr {$xa + 2.2}] [expr {$ym + 0.15}]
    rect m1 [expr {$xa + 2.2}] [expr {$yf + 1.005}] [expr {$xf + 0.145}] [expr {$yf + 1.235}]

    # Run the gate output up to its lanes
    set x [expr {$xa + 2.2}]
    set y [lindex $gate_y $bit]
    rect m2 [expr {$x + 0.07}] $yp [expr {$x + 0.37}] [expr {$y + 0.2}]
    pad m3 [expr {$x + 0.22}] $y 0.5 0.4
    pad via2 [expr {$x + 0.22}] $y 0.28 0.28
    set left [expr {min([lindex $lanes $bit 0], $x + 0.22)}]
    set right [expr {max([lindex $lanes $bit end], $x + 0.22)}]
    rect m3 [expr {$left - 0.25}] [expr {$y - 0.2}] [expr {$right + 0.25}] [expr {$y + 0.2}]

    # Place the pass device with its ring on the ground rail
    device sky130_fd_pr__nfet_01v8_lvt drvf$bit $xf $yf {w 2 l 0.15 nf 1 botc 0 viagb 100}
    stack [expr {$xf - 0.22}] $yv 0 2

    # Run kNb down to its resistor line
    set y [expr {$base + [lindex $level $bit]}]
    via1 [expr {$xf + 0.22}] [expr {$yn - 0.25}]
    rect m2 [expr {$xf + 0.07}] [expr {$y - 0.2}] [expr {$xf + 0.37}] [expr {$yn - 0.25}]
    pad m3 [expr {$xf + 0.22}] $y 0.5 0.4
    pad via2 [expr {$xf + 0.22}] $y 0.28 0.28
    set far [lindex $rx $bit]
    rect m3 [expr {-$far - 0.25}] [expr {$y - 0.2}] [expr {$far + 0.25}] [expr {$y + 0.2}]
}

# Join the pass devices to VBK on metal3. It carries leakage, and the plate
# charge (about 2 pC) when bits turn off: 0.4 um met3, 2.7 mA DC.
set xv0 [expr {$first + 4.6 - 0.22}]
set xv2 [expr {$first + 2 * $pitch + 4.6 - 0.22}]
rect m3 [expr {$xv0 - 0.25}] [expr {$yv - 0.2}] [expr {$xv2 + 1.5}] [expr {$yv + 0.2}]
pin VBK metal3 [expr {$xv2 + 0.5}] [expr {$yv - 0.2}] [expr {$xv2 + 1.5}] [expr {$yv + 0.2}]

# Draw the driver rails, which carry gate charge only
rect m1 [expr {$first - 1.1}] [expr {$yp + 1.19}] [expr {$first + 2 * $pitch + 3.3}] [expr {$yp + 1.42}]
pin VDD metal1 -1 [expr {$yp + 1.19}] 1 [expr {$yp + 1.42}]
rect m1 [expr {-$trunk - 0.3}] [expr {$yn - 1.07}] [expr {$trunk + 0.3}] [expr {$yn - 0.84}]
pin VSS metal1 -1 [expr {$yn - 1.07}] 1 [expr {$yn - 0.84}]

# Draw ground trunks on metal2 at both sides
set rows {}
for {set bit 0} {$bit < 3} {incr bit} {
    lappend rows [expr {$base + [lindex $lengths $bit] + 2.0 + [lindex $raise $bit]}]
}
foreach s {-1 1} {
    set x [expr {$s * $trunk}]
    rect m2 [expr {$x - 0.3}] [expr {$base - 2.0}] [expr {$x + 0.3}] [expr {[lindex $rows 0] - 1.6}]
    via1 $x [expr {$yn - 0.955}]
    via1 $x [expr {$base - 1.6475}]
}
rect m1 [expr {-$trunk - 0.3}] [expr {$base - 1.7625}] [expr {$trunk + 0.3}] [expr {$base - 1.5325}]

# Draw the bank bits. The tank carries 16 mA RMS at the top of the swing
# window, and an on bit takes its share of the 1.06 pF. Capacities are the
# kit's at 90 C; its cut figures are DC averages, applied here to RMS.
# bit 0 plate 0.8 mA RMS: 2.0 um met3 wire, 29.8 mA; 1.2 um met2 strap, 7.3 mA; 6 via2, 2.9 mA
# bit 1 plate 1.7 mA RMS: 2.0 um met3 wire, 29.8 mA; 1.6 um met2 strap, 9.8 mA; 9 via2, 4.3 mA
# bit 2 plate 3.3 mA RMS: 2.0 um met3 wire, 29.8 mA; 1.6 um met2 strap, 9.8 mA; 15 via2, 7.2 mA
# bit 0 busiest column 0.42 mA RMS: 3 via1, 0.87 mA; 0.23 um met1, 1.4 mA; 16 mcon, 5.8 mA
# bit 1 and 2 busiest column 0.83 mA RMS: 4 via1, 1.16 mA; 0.23 um met1, 1.4 mA; 33 mcon, 11.9 mA
# bit feed from the bus 3.3 mA RMS at most: 6.9 um met4 or more, 100 mA
for {set bit 0} {$bit < 3} {incr bit} {
    set n [lindex $fingers $bit]
    set wf [lindex $finger_w $bit]
    set strap [lindex $straps $bit]
    set len [lindex $lengths $bit]
    set y [lindex $rows $bit]
    set half [expr {$n * 0.24}]
    set xs [expr {$half + 0.855}]
    set xp [expr {$xs + $half + 1.93}]
    set xr [lindex $rx $bit]
    set w [lindex $sides $bit]
    set h [expr {$w + 0.4}]

    # Move the gate straps and row ground out with the finger ends
    set d [expr {($wf - 2.0) / 2.0}]

    foreach s {-1 1} tag {a b} {
        # Place a switch half with its outer columns on its own plate
        set xc [expr {$s * $xs}]
        device sky130_fd_pr__nfet_01v8 sw$bit$tag $xc $y "w $wf l 0.15 nf $n viagb 100"
        for {set i 0} {$i <= $n} {incr i} {
            set xcol [expr {$xc + ($i - $n / 2) * 0.48}]
            if {($i % 2 == 0) == ($s < 0)} {
                bar $xcol [expr {$y + 0.55}] [expr {$y + 0.35 + $strap}]
            } else {
                bar $xcol [expr {$y - 0.35 - $strap}] [expr {$y - 0.55}]
            }
        }

        # Place the plate pull-down
        set xd [expr {$s * $xp}]
        device sky130_fd_pr__nfet_01v8 pd$bit$tag $xd [expr {$y + 0.155}] {w 1 l 0.15 nf 1 botc 0 viagb 100}
        set inner [expr {$xd - $s * 0.22}]
        set outer [expr {$xd + $s * 0.22}]
        stack $inner $y 0 2
        rect m1 [expr {$outer - 0.115}] [expr {$y - 1.0}] [expr {$outer + 0.115}] [expr {$y - 0.45}]
        rect m1 [expr {$xd - 0.145}] [expr {$y + 0.66}] [expr {$xd + 0.145}] [expr {$y + 1.39 + $d}]
        rect m1 [expr {$xd - 0.765}] [expr {$y - 1.9 - $d}] [expr {$xd + 0.765}] [expr {$y - 0.9}]

        # Run the bias resistor from the drivers up to this plate
        set xx [expr {$s * $xr}]
        device sky130_fd_pr__res_high_po_0p35 r$bit$tag $xx [expr {$base + $len / 2.0 + 1.0}] "l $len viagb 100"
        set yr [expr {$y - [lindex $raise $bit]}]
        stack $xx $yr 0 2
        if {$yr < $y} {
            rect m3 [expr {$xx - 0.25}] $yr [expr {$xx + 0.25}] $y
        }
        stack $xx [expr {$base + [lindex $level $bit]}] 0 2

        # Place the MIM and wire its plate on metal3 to the switch
        set x1 [expr {$edge - $w - 1.86}]
        mim c$bit$tag [expr {$s > 0 ? $x1 : -$edge}] [expr {$y - $h / 2.0}] $w $w [expr {$s > 0}]
        if {$s > 0} {
            rect m3 0.6 [expr {$y - 1.0}] [expr {$x1 + 1.0}] [expr {$y + 1.0}]
            rect m4 [expr {$edge - 2.0}] [expr {$y - $h / 2.0 + 0.4}] $bus [expr {$y + $h / 2.0 - 0.4}]
        } else {
            rect m3 [expr {-$x1 - 1.0}] [expr {$y - 1.0}] -0.6 [expr {$y + 1.0}]
            rect m4 [expr {-$bus}] [expr {$y - $h / 2.0 + 0.4}] [expr {2.0 - $edge}] [expr {$y + $h / 2.0 - 0.4}]
        }

        # Drop the plate strap into the plate wire through a via2 array
        set wide [expr {$xs + $half + 0.13}]
        if {$s < 0} {
            rect m3 [expr {-$wide - 0.1}] [expr {$y - 1.0}] -0.6 [expr {$y + 0.5 + $strap}]
            rect via2 [expr {-$wide + 0.05}] [expr {$y + 0.55}] -0.75 [expr {$y + 0.35 + $strap}]
        } else {
            rect m3 0.6 [expr {$y - 0.5 - $strap}] [expr {$wide + 0.1}] [expr {$y + 1.0}]
            rect via2 0.75 [expr {$y - 0.35 - $strap}] [expr {$wide - 0.05}] [expr {$y - 0.55}]
        }
    }

    # Strap a above and b below, and the gates at both finger ends
    rect m2 [expr {-$wide}] [expr {$y + 0.45}] $wide [expr {$y + 0.45 + $strap}]
    rect m2 [expr {-$wide}] [expr {$y - 0.45 - $strap}] $wide [expr {$y - 0.45}]
    rect m1 [expr {-$xp - 0.145}] [expr {$y + 1.16 + $d}] [expr {$xp + 0.145}] [expr {$y + 1.39 + $d}]
    rect m1 [expr {-$wide}] [expr {$y - 1.39 - $d}] $wide [expr {$y - 1.16 - $d}]
    rect m1 -0.1 [expr {$y - 1.39 - $d}] 0.1 [expr {$y + 1.39 + $d}]

    # Strap the row ground to the trunks
    set ground [expr {$y - 1.785 - $d}]
    rect m1 [expr {-$trunk - 0.3}] [expr {$ground - 0.115}] [expr {$trunk + 0.3}] [expr {$ground + 0.115}]
    via1 [expr {-$trunk}] $ground
    via1 $trunk $ground

    # Bring the gate lanes up on metal4 from the drivers
    foreach lane [lindex $lanes $bit] {
        set top [expr {$y + 1.65 + $d}]
        rect m1 [expr {$lane - 0.2}] [expr {$y + 1.16 + $d}] [expr {$lane + 0.2}] [expr {$top + 0.25}]
        stack $lane $top 0 3
        stack $lane [lindex $gate_y $bit] 2 3
        if {$bit > 0} {
            rect m4 [expr {$lane - 0.25}] [lindex $gate_y $bit] [expr {$lane + 0.25}] $top
        }
    }
}

# Place the fixed MIM as two halves with top plates on opposite tank nodes
# fixed half 3.5 mA RMS: 3.4 um met4 feeds, 50.7 mA; 21 via3 at the bottom plate, 10.1 mA
set fx [expr {($fixed_w + 1.86) / 2.0}]
mim cfixa [expr {-$fx}] $upper $fixed_w $fixed_l 0
mim cfixb [expr {-$fx}] $lower $fixed_w $fixed_l 1
set ua [expr {$upper + $fixed_l / 2.0 - 1.5}]
set ub [expr {$upper + $fixed_l / 2.0 + 1.9}]
rect m4 [expr {-$bus}] $ua [expr {-$fx + 1.0}] $ub
rect m4 [expr {$fx - 0.5}] $ua $bus $ub
set la [expr {$lower + $fixed_l / 2.0 - 1.5}]
set lb [expr {$lower + $fixed_l / 2.0 + 1.9}]
rect m4 [expr {-$bus}] $la [expr {-$fx + 0.5}] $lb
rect m4 [expr {$fx - 1.0}] $la $bus $lb

# Pass the bit 0 gate under the fixed MIM on metal2
set y0 [lindex $rows 0]
set under [expr {$lower - 1.5}]
set over [expr {$upper + $fixed_l + 1.9}]
rect m4 -0.25 [lindex $gate_y 0] 0.25 $under
stack 0 $under 1 3
rect m2 -0.25 $under 0.25 $over
stack 0 $over 1 3
set d0 [expr {([lindex $finger_w 0] - 2.0) / 2.0}]
rect m4 -0.25 $over 0.25 [expr {$y0 + 1.65 + $d0}]

# Draw the tank buses on metal4
# bus 12.7 mA RMS with every bit on: 1.7 um met4, 25.3 mA
set ybot [expr {[lindex $rows 2] - ([lindex $sides 2] + 0.4) / 2.0 + 0.4}]
set ytop [expr {$y0 + ([lindex $sides 0] + 0.4) / 2.0 - 0.4}]
rect m4 [expr {-$bus}] $ybot [expr {-$edge - 0.3}] $ytop
rect m4 [expr {$edge + 0.3}] $ybot $bus $ytop
pin LOP metal4 [expr {-$bus}] 30 [expr {-$edge - 0.3}] 32
pin LON metal4 [expr {$edge + 0.3}] 30 $bus 32

# Name the cell and write it out
cellname rename (UNNAMED) freq_bank
puts "freq_bank: writing build/layout/freq_bank.gds"
gds write build/layout/freq_bank.gds
quit -noprompt
