# tail_dac layout

drc off
load tail_dac
set cuts {}

# Paint helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contacts are painted last, so that wires painted later cannot overwrite them
proc cut {layer x y w h} {
    lappend ::cuts [list $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]]
}

# Length of a contact box that Magic fills with exactly n cuts
proc span {layer n} {
    lassign [dict get {mcon {0.17 0.19 0.0} via1 {0.15 0.17 0.055} via2 {0.2 0.2 0.04}} $layer] size space border
    return [expr {$n * ($size + $space) - $space + 2 * $border}]
}

proc device {name type w l nf x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf topc 1 botc 0 guard 1
}

# Tie a ring edge to the metal below it through an mcon and a via1
proc ring_tie {x ring_y rail_y} {
    rect m1 [expr {$x - 0.45}] [expr {$rail_y - 0.3}] [expr {$x + 0.45}] [expr {$ring_y + 0.145}]
    cut mcon $x $ring_y 0.7 0.17
    cut via1 $x $rail_y 0.6 0.4
}

# Unit array: one row of 40 um fingers in a guard ring
# A slot holds a base finger (b), a bit finger (0 to 3) or a dummy (x). Neighbouring fingers share a
# diffusion strip, so fingers of one bit come in pairs on a common drain. The two B1 fingers sit on the
# row's centre, and the lone LSB finger shares its drain with the dummy beside it, whose gate holds it off.
# Every bit has its centroid within two fingers of the centre, and B1 to B3 are mirrored about it.
set row {x b b 3 3 b b 2 2 b b 3 3 b b 1 1 0 x 3 3 b b 2 2 b b 3 3 b b x}

# Finger pitch, first strip and ring edge as the kit's generator draws l = 0.5 with top gate contacts
set pitch 0.79
set strip0 0.57
set fingers [llength $row]
set ring_right [expr {$strip0 + $pitch * $fingers + 0.655}]

# Met2 tracks across the row (centre y) and met3 lines of the channel (centre x)
# The upper VSS track is a sheet over the rest of the row, under a VSS plate on met3.
set track_y {VSS 1.4 db 4.4 d3 6.4 d2 8.4 d1 10.4 d0 12.4 VSS_top 26.75}
set sheet_height 25.5
set line_x {}
set index 0
foreach net {NBIAS db d3 d2 d1 d0 TAIL} {
    lappend line_x $net [expr {$ring_right + 1.5 + 2.0 * $index}]
    incr index
}
set channel_y1 3.4

proc strip_x {k} {
    return [expr {$::strip0 + $::pitch * $k}]
}

proc drain_net {slot} {
    return [expr {$slot eq "b" ? "db" : "d$slot"}]
}

# Nets of the diffusion strips, left to right
# A finger's drain opens on a source strip and closes on the next, and a dummy always ends on VSS.
proc strip_nets {slots} {
    set nets [list VSS]
    foreach slot $slots {
        set left [lindex $nets end]
        if {$slot eq "x"} {
            lappend nets VSS
        } elseif {$left eq "VSS"} {
            lappend nets [drain_net $slot]
        } elseif {$left eq [drain_net $slot]} {
            lappend nets VSS
        } else {
            error "finger of bit $slot beside a drain on $left"
        }
    }
    if {[lindex $nets end] ne "VSS"} {
        error "row ends on a drain"
    }
    return $nets
}

proc array_row {slots} {
    device row nfet 40 0.5 $::fingers 0 0

    # Run the VSS tracks across both ring sides, up into the plate
    # VSS 2.9 mA at full scale: 1 um and 25.5 um of met2, 128 and 3968 via2 cuts. Resistance, not current,
    # sets these counts, because each 0.2 ohm shared by all units moves the LSB by about 1%.
    foreach net {VSS VSS_top} height [list 1.0 $::sheet_height] rows [list 2 62] {
        set ty [dict get $::track_y $net]
        rect m2 -0.5 [expr {$ty - $height / 2.0}] [expr {$::ring_right + 0.2}] [expr {$ty + $height / 2.0}]
        cut via2 [expr {$::ring_right / 2.0}] $ty [expr {$::ring_right - 1.0}] [span via2 $rows]
        foreach ring_x [list 0.0 [expr {$::ring_right - 0.085}]] {
            rect m1 [expr {$ring_x - 0.16}] [expr {$ty - 0.4}] [expr {$ring_x + 0.16}] [expr {$ty + 0.4}]
            cut mcon $ring_x $ty 0.17 0.6
            cut via1 $ring_x $ty 0.32 0.6
        }
    }

    # Run a track for every bit out to its line in the channel
    # Base 1.4 mA at most: 1 um of met2 (2.8 mA) and 4 via2 cuts (1.92 mA) a track
    set strips [strip_nets $slots]
    foreach net [lsort -unique $strips] {
        if {$net eq "VSS"} continue
        set ty [dict get $::track_y $net]
        set lx [dict get $::line_x $net]
        rect m2 0.3 [expr {$ty - 0.5}] [expr {$lx + 0.7}] [expr {$ty + 0.5}]
        cut via2 $lx $ty [span via2 2] [span via2 2]
    }

    # Drop every strip onto its track, sources onto the bottom track and the whole sheet
    # A strip serves two fingers, 0.2 mA: 2 via1 cuts (0.58 mA) on a drain, 80 on a source
    for {set k 0} {$k < [llength $strips]} {incr k} {
        set net [lindex $strips $k]
        if {$net eq "VSS"} {
            cut via1 [strip_x $k] [dict get $::track_y VSS] 0.26 [span via1 2]
            cut via1 [strip_x $k] [dict get $::track_y VSS_top] 0.26 [span via1 78]
        } else {
            cut via1 [strip_x $k] [dict get $::track_y $net] 0.26 [span via1 2]
        }
    }

    # Tie dummy gates to the ring through li, and group the active gates into runs
    set runs {}
    set first ""
    for {set f 0} {$f <= [llength $slots]} {incr f} {
        set slot [expr {$f < [llength $slots] ? [lindex $slots $f] : "x"}]
        if {$slot eq "x"} {
            if {$first ne ""} {
                lappend runs [list $first [expr {$f - 1}]]
                set first ""
            }
            if {$f < [llength $slots]} {
                set gx [expr {$::strip0 + $::pitch * $f + 0.145}]
                rect li $gx 40.8 [expr {$gx + 0.5}] 41.2
            }
        } elseif {$first eq ""} {
            set first $f
        }
    }

    # Strap each run of active gates on met1 and take NBIAS out to its line on met2
    set lx [dict get $::line_x NBIAS]
    set west ""
    foreach run $runs {
        lassign $run first last
        set x1 [expr {$::strip0 + $::pitch * $first + 0.165}]
        set x2 [expr {$::strip0 + $::pitch * $last + 0.625}]
        rect m1 $x1 40.635 $x2 41.05
        set vx [expr {$x2 - 0.23}]
        cut via1 $vx 40.84 0.26 0.3
        if {$west eq ""} {set west $vx}
    }
    rect m2 [expr {$west - 0.2}] 40.6 [expr {$lx + 0.7}] 41.1
    cut via2 $lx 40.85 0.6 0.4
}

array_row $row

# VSS plate over the row, 27 um of met3 for 2.9 mA
rect m3 -0.5 0.5 $ring_right 39.6

# Switches and drivers, one band a bit
# Bands start above the array's drain tracks, where the channel is free.
set switch_x [expr {[dict get $line_x TAIL] + 2.3}]
set driver_x [expr {$switch_x + 5.0}]
set channel_top $channel_y1
set east_vdd [expr {$driver_x + 12.5}]
set east_vss [expr {$driver_x + 14.5}]

# Inverter: nfet on the left, pfet on the right, gate pads level on one bar
# Returns the gate bar y and the output track y.
proc inverter {name x y wn wp} {
    set dn [expr {$wp - $wn + 0.045}]
    set xp [expr {$x + 2.7}]
    device ${name}n nfet $wn 0.15 1 $x [expr {$y + $dn}]
    device ${name}p pfet $wp 0.15 1 $xp $y
    set gate_y [expr {$y + 0.475 + $wp + 0.32}]
    set out_y [expr {$y + $dn + 0.475 + $wn / 2.0}]

    # Gates on one met1 bar, drains on one met2 track
    rect m1 [expr {$x + 0.645}] [expr {$gate_y - 0.115}] [expr {$xp + 0.935}] [expr {$gate_y + 0.115}]
    rect m2 [expr {$x + 0.44}] [expr {$out_y - 0.15}] [expr {$xp + 0.7}] [expr {$out_y + 0.15}]
    cut via1 [expr {$x + 0.57}] $out_y 0.26 0.3
    cut via1 [expr {$xp + 0.57}] $out_y 0.26 0.3

    # Sources to their own rings through li
    rect li [expr {$x + 0.925}] [expr {$y + $dn}] [expr {$x + 1.095}] [expr {$y + $dn + 0.5}]
    rect li [expr {$xp + 0.925}] $y [expr {$xp + 1.095}] [expr {$y + 0.5}]
    return [list $gate_y $out_y]
}

proc band {bit yb nf width wn1 wp1 wn2 wp2 input} {
    set net [expr {$bit eq "b" ? "db" : "d$bit"}]
    set xs $::switch_x
    set xd $::driver_x
    set ys [expr {$yb + 2.5}]
    set yd [expr {$yb + 2.4}]

    # Drain switch: even strips on TAIL, odd strips on the bit
    device sw$bit nfet $width 0.15 $nf $xs $ys
    set sp [expr {$nf == 1 ? 0.44 : 0.48}]
    set last_x [expr {$xs + 0.57 + $sp * $nf}]

    # TAIL track over the lower half of the strips, bit track over the upper half
    # A TAIL track that reaches the last strip starts above the gate stub, which must stay
    # 0.28 um from wide met2.
    set strip_y [expr {$ys + ($nf == 1 ? 0.475 : 0.785)}]
    set middle [expr {$strip_y + $width / 2.0}]
    set tail_y1 [expr {$nf % 2 ? $strip_y : $ys + 1.85}]
    set tail_y2 [expr {$middle - 0.2}]
    set bit_y1 [expr {$middle + 0.2}]
    set bit_y2 [expr {$strip_y + $width}]
    set tail_y [expr {($tail_y1 + $tail_y2) / 2.0}]
    set bit_y [expr {($bit_y1 + $bit_y2) / 2.0}]
    set ::channel_top [expr {max($::channel_top, $bit_y2)}]
    set tail_x [dict get $::line_x TAIL]
    set bit_x [dict get $::line_x $net]
    set tail_end [expr {$xs + 0.57 + $sp * ($nf - $nf % 2) + 0.17}]
    set bit_end [expr {$xs + 0.57 + $sp * ($nf - 1 + $nf % 2) + 0.17}]
    rect m2 [expr {$tail_x - 0.7}] $tail_y1 $tail_end $tail_y2
    rect m2 [expr {$bit_x - 0.7}] $bit_y1 $bit_end $bit_y2
    cut via2 $tail_x $tail_y [span via2 2] [expr {$tail_y2 - $tail_y1 - 0.2}]
    cut via2 $bit_x $bit_y [span via2 2] [expr {$bit_y2 - $bit_y1 - 0.2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$xs + 0.57 + $sp * $k}]
        if {$k % 2 == 0} {
            cut via1 $sx $tail_y 0.26 [expr {$tail_y2 - $tail_y1 - 0.2}]
        } else {
            cut via1 $sx $bit_y 0.26 [expr {$bit_y2 - $bit_y1 - 0.2}]
        }
    }

    # Two inverters, the second one nearer the switch
    lassign [inverter drv${bit}b $xd $yd $wn2 $wp2] gate2_y out2_y
    lassign [inverter drv${bit}a [expr {$xd + 6.0}] $yd $wn1 $wp1] gate1_y out1_y

    # Switch gate bars, top and bottom, on one column east of the switch
    set gx [expr {$last_x + 0.52}]
    if {$nf == 1} {
        set top_y [expr {$ys + $width + 0.75}]
        set bottom_y [expr {$out2_y - 0.3}]
    } else {
        set top_y [expr {$ys + $width + 1.06}]
        set bottom_y [expr {$ys + 0.51}]
        rect m1 [expr {$xs + 0.665}] [expr {$bottom_y - 0.115}] [expr {$gx + 0.2}] [expr {$bottom_y + 0.115}]
    }
    rect m1 [expr {$xs + 0.645}] [expr {$top_y - 0.115}] [expr {$gx + 0.2}] [expr {$top_y + 0.115}]
    rect m1 [expr {$gx - 0.2}] [expr {$bottom_y - 0.115}] [expr {$gx + 0.2}] [expr {$top_y + 0.115}]

    # Second inverter out to the switch gate
    rect m2 [expr {$gx - 0.2}] [expr {$out2_y - 0.15}] [expr {$xd + 0.7}] [expr {$out2_y + 0.15}]
    cut via1 $gx $out2_y 0.26 0.3

    # First inverter out to the second inverter's gate bar
    set jx [expr {$xd + 5.2}]
    rect m2 [expr {$jx - 0.2}] [expr {$out1_y - 0.15}] [expr {$xd + 6.7}] [expr {$out1_y + 0.15}]
    rect m2 [expr {$jx - 0.2}] [expr {$out1_y - 0.15}] [expr {$jx + 0.2}] [expr {$gate2_y + 0.2}]
    rect m1 [expr {$xd + 3.5}] [expr {$gate2_y - 0.115}] [expr {$jx + 0.2}] [expr {$gate2_y + 0.115}]
    rect m1 [expr {$jx - 0.2}] [expr {$gate2_y - 0.2}] [expr {$jx + 0.2}] [expr {$gate2_y + 0.2}]
    cut via1 $jx $gate2_y 0.26 0.26

    # Logic input on the first gate bar
    rect m1 [expr {$xd + 9.6}] [expr {$gate1_y - 0.115}] [expr {$xd + 10.4}] [expr {$gate1_y + 0.3}]
    box [expr {$xd + 10.0}]um ${gate1_y}um [expr {$xd + 10.0}]um ${gate1_y}um
    label $input c m1
    port make

    # Rails: VSS to the switch ring and the nfet rings, VDD to the pfet rings
    # They carry only the drivers' switching current.
    rect m2 [expr {$xs}] $yb [expr {$::east_vss + 0.7}] [expr {$yb + 0.6}]
    rect m2 [expr {$xd - 0.5}] [expr {$yb + 0.9}] [expr {$::east_vdd + 0.7}] [expr {$yb + 1.5}]
    cut via2 $::east_vss [expr {$yb + 0.3}] 0.6 0.4
    cut via2 $::east_vdd [expr {$yb + 1.2}] 0.6 0.4
    ring_tie [expr {$xs + 1.0}] $ys [expr {$yb + 0.3}]
    foreach {x wn wp} [list $xd $wn2 $wp2 [expr {$xd + 6.0}] $wn1 $wp1] {
        set dn [expr {$wp - $wn + 0.045}]
        ring_tie [expr {$x + 0.8}] [expr {$yd + $dn}] [expr {$yb + 0.3}]
        ring_tie [expr {$x + 3.5}] $yd [expr {$yb + 1.2}]
    }
}

# EN drives the base switch, whose 42 um gate has the larger second inverter
# Current of a band, its busiest strip, via1 cuts on that strip, via2 cuts at each line, met2 of the tracks:
#   base 1.4 mA, 0.93 mA: 20 cuts (5.8 mA), 32 cuts (15.4 mA), 6.8 um (19 mA)
#   B3 0.8 mA, 0.8 mA: 17 cuts (4.9 mA), 22 cuts (10.6 mA), 4.7 um (13 mA)
#   B2 0.4 mA: 17 cuts (4.9 mA), 28 cuts (13.4 mA), 5.8 um (16 mA)
#   B1 0.2 mA: 8 cuts (2.3 mA), 12 cuts (5.8 mA), 2.8 um (7.8 mA)
#   B0 0.1 mA: 3 cuts (0.87 mA), 6 cuts (2.9 mA), 1.3 um (3.6 mA)
band b 14.0 3 14 0.65 1.3 1 2 EN
band 3 33.0 2 12 0.65 1.3 0.65 1.3 B3
band 2 50.0 1 12 0.65 1.3 0.65 1.3 B2
band 1 67.0 1 6 0.65 1.3 0.65 1.3 B1
band 0 78.0 1 3 0.65 1.3 0.65 1.3 B0
set band_top 78.0

# Channel lines, 1.2 um of met3 (8.2 mA), TAIL 2.9 mA at full scale
foreach {net lx} $line_x {
    rect m3 [expr {$lx - 0.6}] $channel_y1 [expr {$lx + 0.6}] [expr {$channel_top + 0.5}]
}

# East supply lines, and the VSS strap across the foot of the array back to the plate
rect m3 [expr {$east_vdd - 0.6}] 14.0 [expr {$east_vdd + 0.6}] [expr {$band_top + 1.6}]
rect m3 [expr {$east_vss - 0.6}] 1.0 [expr {$east_vss + 0.6}] [expr {$band_top + 1.6}]
rect m3 -0.5 0.5 [expr {$east_vss + 0.6}] 2.6

# Contacts, each with its metal grown round it first
set margins {mcon {m1 0.06} via1 {m1 0.04 m2 0.04} via2 {m2 0.05 m3 0.03}}
foreach c $cuts {
    lassign $c layer x1 y1 x2 y2
    foreach {metal grow} [dict get $margins $layer] {
        rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
}
foreach c $cuts {
    lassign $c layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# Ports on the met3 lines
foreach {name x y} [list \
        TAIL [dict get $line_x TAIL] 20.0 \
        NBIAS [dict get $line_x NBIAS] 20.0 \
        VSS [expr {$ring_right / 2.0}] 20.0 \
        VDD $east_vdd 50.0] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c m3
    port make
}

gds write build/layout/tail_dac.gds
quit -noprompt
