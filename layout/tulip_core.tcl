# tulip_core layout

# Open the cell
# Fix the random seed, which the kit's setup otherwise draws afresh each run.
set out_dir build
file mkdir $out_dir
random seed 1
drc off
load tulip_core -silent
units microns
snap internal

# Row orders, left to right on each side of the replica
set order(a,left) {p n n p}
set order(a,right) {n p p n}
set order(b,left) {p n n p}
set order(b,right) {n p p n}

# Unit sizes: LV and HV finger counts, unit pitch
set unit(a) {lv_nf 28 hv_nf 14 pitch 17.2}
set unit(b) {lv_nf 48 hv_nf 24 pitch 28.4}

# Dummy LV and HV finger counts
# A dummy only has to give the last unit's outer fingers the same
# neighbours as its inner ones, so it is kept short to save simulated devices.
set dummy_nf {4 2}
set lv_finger 1.7
set lv_pitch 0.56
set hv_finger 10
set hv_pitch 0.98

# Half width of the replica column, which also holds the line crossovers
set column 7.0

# Vertical plan
# Segment A's row lies above the vss strap at y = 0 and segment B's row is
# its mirror image below it. Every y here is for the row above the strap and
# is negated for the row below.
set vss_top 2.5
set vga_track {2.9 3.5}
set gate_track(1) {3.9 4.7}
set gate_track(2) {5.1 5.9}
set lv_y 7.6
set lv_gate {6.48 6.77}
set lv_source {6.98 7.5}
set lv_drain {7.85 8.41}
set ma_plate {7.85 11.6}
set ma_track(1) {8.1 9.5}
set ma_track(2) {10.0 11.5}
set hv_y 15.0
set hv_source {9.935 11.6}
set hv_drain {12.1 19.72}
set hv_gate {19.98 20.27}
set vcas_line {19.98 20.9}
set drain_track(1) {12.1 15.08}
set drain_track(2) {16.72 19.7}

# Signs of x and y for the part being drawn
set sx 1
set sy 1

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    global sx sy
    set ya [expr {$sy * $y1}]
    set yb [expr {$sy * $y2}]
    set xa [expr {$sx * $x1}]
    set xb [expr {$sx * $x2}]
    set xl [grid [expr {min($xa, $xb)}]]
    set xh [grid [expr {max($xa, $xb)}]]
    set yl [grid [expr {min($ya, $yb)}]]
    set yh [grid [expr {max($ya, $yb)}]]
    box values ${xl}um ${yl}um ${xh}um ${yh}um
}

# Paint one rectangle, y mirrored for the lower row
proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a rectangle given as an x range and a y pair
proc band {layer x1 x2 ypair} {
    rect $layer $x1 [lindex $ypair 0] $x2 [lindex $ypair 1]
}

# Label a net on metal
proc tag {name layer x1 y1 x2 y2 {port 0}} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

# Place one device from the kit's generator, its origin at x y
proc device {name gencell x y orient args} {
    global sx sy
    box values 0 0 0 0
    magic::gencell $gencell $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    set yy [grid [expr {$sy * $y}]]
    set xx [grid [expr {$sx * $x}]]
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $def child 0 0 parent ${xx}um ${yy}um
    } else {
        getcell $def $orient child 0 0 parent ${xx}um ${yy}um
    }
    identify $name
    select clear
}

# Magic writes rppd without EXTBlock, so give the cell a mask hint that
# covers its poly with the 0.18 um enclosure of rule Rppd.d. The hint is read
# in microns, whatever the units setting.
proc extblock {name} {
    set def [instance list celldef $name]
    load $def -silent
    property MASKHINTS_EXTBLOCK "-0.68 -6.26 0.68 6.26"
    load tulip_core -silent
    units microns
}

# Orientation that flips a device into the row below the strap
proc row_orient {} {
    global sy
    if {$sy > 0} {
        return ""
    }
    return "v"
}

# The kit's generator limits cap_cmim to 30 um a side by default, well under
# the 5625 um2 of rule MIM.g, so every MIM here raises that limit to 75 um.
set mim_limit {wmax 75 lmax 75}

# Stack vias from one metal up to another over a rectangle
proc stack {from to x1 y1 x2 y2} {
    set vias {via1 via2 via3 via4}
    for {set m $from} {$m < $to} {incr m} {
        rect [lindex $vias [expr {$m - 1}]] $x1 $y1 $x2 $y2
    }
}

# Swap two horizontal lines between their tracks at x = 0.
# Line one runs on track 1 left of the axis and on track 2 right of it, line
# two the other way round. Line one jogs on layer just left of the axis, line
# two hops over it on layer hop.
proc crossover {layer hop via track1 track2 jog gap land} {
    set y1 [lindex $track1 0]
    set y2 [lindex $track1 1]
    set y3 [lindex $track2 0]
    set y4 [lindex $track2 1]
    set lo [expr {min($y1, $y3)}]
    set hi [expr {max($y2, $y4)}]

    # line one, jog on the line layer
    rect $layer [expr {-$gap - $jog}] $lo [expr {-$gap}] $hi

    # line two, left landing, hop, right landing
    set left_end [expr {-$gap - 2 * $jog}]
    rect $via [expr {$left_end - $land}] $y3 $left_end $y4
    rect $hop [expr {$left_end - $land}] $y3 [expr {$gap + $land}] $y4
    rect $hop $gap $lo [expr {$gap + $land}] $hi
    rect $via $gap $y1 [expr {$gap + $land}] $y2
}

# ---------------------------------------------------------------------------
# Unit geometry
# ---------------------------------------------------------------------------

proc unit_x {segment side index} {
    global order unit column
    set pitch [dict get $unit($segment) pitch]
    set count [llength $order($segment,$side)]
    if {$side eq "left"} {
        return [expr {-($column + $pitch * ($count - $index - 0.5))}]
    }
    return [expr {$column + $pitch * ($index + 0.5)}]
}

# Centre of the dummy on one side, at the units' own spacing from the last unit
proc dummy_x {segment side} {
    global order unit column dummy_nf
    set pitch [dict get $unit($segment) pitch]
    set count [llength $order($segment,$side)]
    set wl [lv_half [dict get $unit($segment) lv_nf]]
    set edge [expr {$column + $pitch * $count - $pitch / 2.0 + $wl}]
    set x [expr {$edge + ($pitch - 2 * $wl) + [lv_half [lindex $dummy_nf 0]]}]
    if {$side eq "left"} {
        return [expr {-$x}]
    }
    return $x
}

# Outer x of one side of a row
proc row_end {segment side} {
    global dummy_nf
    return [expr {abs([dummy_x $segment $side]) + [lv_half [lindex $dummy_nf 0]] + 0.5}]
}

# Half widths of the LV and HV strip spans
proc lv_half {nf} {
    global lv_pitch
    return [expr {$nf / 2.0 * $lv_pitch + 0.1}]
}

proc hv_half {nf} {
    global hv_pitch
    return [expr {$nf / 2.0 * $hv_pitch + 0.1}]
}

# Beside the rows, from the outer end of the longer row: dp spine, gate-bias
# rppd centre, via stack to the coupling MIM, inner edge of the coupling
# MIMs, input strip, end of the vss strap, and the ptap gap under the risers
set base 0
foreach segment {a b} {
    foreach side {left right} {
        set base [expr {max($base, [row_end $segment $side])}]
    }
}
set spine [list [expr {$base + 4}] [expr {$base + 8}]]
set rppd_x [expr {$base + 21}]
set rppd_y 4.4
set mim_stack [list [expr {$base + 30}] [expr {$base + 33}]]
set mim_inner [expr {$base + 12.8}]
set input_strip [list [expr {$base + 43}] [expr {$base + 47}]]
set strap_end [expr {$base + 29}]
set riser {104 105}

# Via2 on every other LV strip, starting at strip first
proc lv_strip_vias {xc nf first ypair} {
    global lv_pitch
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [expr {$xc + ($k - $nf / 2.0) * $lv_pitch}]
        rect via2 [expr {$x - 0.1}] [expr {[lindex $ypair 0] + 0.05}] \
            [expr {$x + 0.1}] [expr {[lindex $ypair 1] - 0.05}]
    }
}

proc hv_strip_vias {xc nf first ypair} {
    global hv_pitch
    for {set k $first} {$k <= $nf} {incr k 2} {
        set x [expr {$xc + ($k - $nf / 2.0) * $hv_pitch}]
        rect via2 [expr {$x - 0.1}] [expr {[lindex $ypair 0] + 0.05}] \
            [expr {$x + 0.1}] [expr {[lindex $ypair 1] - 0.05}]
    }
}

# Via2 on every LV gate pad
proc lv_gate_vias {xc nf} {
    global lv_pitch lv_gate
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$xc + ($k + 0.5 - $nf / 2.0) * $lv_pitch}]
        rect via2 [expr {$x - 0.1}] [lindex $lv_gate 0] [expr {$x + 0.1}] [lindex $lv_gate 1]
    }
}

# Via2 on every HV gate pad
proc hv_gate_vias {xc nf} {
    global hv_pitch hv_gate
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$xc + ($k + 0.5 - $nf / 2.0) * $hv_pitch}]
        rect via2 [expr {$x - 0.19}] [lindex $hv_gate 0] [expr {$x + 0.19}] [lindex $hv_gate 1]
    }
}

# Join the LV gate pads on Metal1 and Metal2
# The kit's Metal1 gate pads sit 0.13 um apart at this finger pitch, closer
# than rule M1.b allows, so they are merged into one strap.
proc lv_gate_strap {xc nf} {
    global lv_gate lv_y
    set w [expr {[lv_half $nf] - 0.28}]
    band metal2 [expr {$xc - $w}] [expr {$xc + $w}] $lv_gate
    set w [expr {$w + 0.115}]
    rect metal1 [expr {$xc - $w}] [expr {$lv_y - 1.08}] [expr {$xc + $w}] [expr {$lv_y - 0.87}]
}

# Join the HV gate pads on Metal2, above the strip ends
# Each pad alone is under the Metal2 minimum area (M2.d).
proc hv_gate_strap {xc nf} {
    global hv_y
    set w [expr {[hv_half $nf] - 0.49 + 0.09}]
    rect metal2 [expr {$xc - $w}] [expr {$hv_y + 5.09}] [expr {$xc + $w}] [expr {$hv_y + 5.4}]
}

# Draw the LV device and its HV cascode of one unit
proc unit_devices {name_lv name_hv xc lv_nf hv_nf} {
    global lv_finger hv_finger lv_y hv_y
    device $name_lv sg13g2::sg13_lv_nmos $xc $lv_y [row_orient] \
        w $lv_finger l 0.18 nf $lv_nf topc 0 botc 1
    device $name_hv sg13g2::sg13_hv_nmos $xc $hv_y [row_orient] \
        w $hv_finger l 0.6 nf $hv_nf topc 1 botc 0
}

# One output unit of half p or n, wired to its own lines
proc output_unit {segment half index xc side} {
    global unit lv_source lv_drain lv_gate ma_plate hv_source hv_drain
    global gate_track ma_track drain_track hv_gate
    set lv_nf [dict get $unit($segment) lv_nf]
    set hv_nf [dict get $unit($segment) hv_nf]
    unit_devices XM${segment}${half}${index} XH${segment}${half}${index} $xc $lv_nf $hv_nf
    set wl [lv_half $lv_nf]
    set wh [hv_half $hv_nf]

    # Track of this half on this side of the axis
    if {($half eq "p") == ($side eq "left")} {
        set track 1
    } else {
        set track 2
    }

    # LV source strips to the vss sheet
    band metal3 [expr {$xc - $wl}] [expr {$xc + $wl}] $lv_source
    lv_strip_vias $xc $lv_nf 0 $lv_source
    rect via3 [expr {$xc - $wl + 0.1}] [expr {[lindex $lv_source 0] + 0.05}] \
        [expr {$xc + $wl - 0.1}] [expr {[lindex $lv_source 1] - 0.05}]

    # LV drain and HV source on one plate, tied to the cascode line
    band metal3 [expr {$xc - $wl}] [expr {$xc + $wl}] $ma_plate
    lv_strip_vias $xc $lv_nf 1 $lv_drain
    hv_strip_vias $xc $hv_nf 0 $hv_source
    set yt $ma_track($track)
    rect via3 [expr {$xc - $wl + 0.3}] [expr {[lindex $yt 0] + 0.1}] \
        [expr {$xc + $wl - 0.3}] [expr {[lindex $yt 1] - 0.1}]

    # HV drain strips up to the drain line on TopMetal1
    band metal3 [expr {$xc - $wh}] [expr {$xc + $wh}] $hv_drain
    hv_strip_vias $xc $hv_nf 1 $hv_drain
    set y1 [lindex $hv_drain 0]
    set y2 [lindex $hv_drain 1]
    rect via3 [expr {$xc - $wh}] $y1 [expr {$xc + $wh}] $y2
    rect via4 [expr {$xc - $wh}] $y1 [expr {$xc + $wh}] $y2
    set yt $drain_track($track)
    rect via5 [expr {$xc - $wh + 0.3}] [expr {[lindex $yt 0] + 0.35}] \
        [expr {$xc + $wh - 0.3}] [expr {[lindex $yt 1] - 0.35}]

    # LV gates joined, one stub down to the gate line
    lv_gate_strap $xc $lv_nf
    set yt $gate_track($track)
    rect metal2 [expr {$xc - 0.3}] [lindex $yt 0] [expr {$xc + 0.3}] [lindex $lv_gate 0]
    rect via2 [expr {$xc - 0.3}] [expr {[lindex $yt 0] + 0.1}] \
        [expr {$xc + 0.3}] [expr {[lindex $yt 1] - 0.1}]

    # HV gates under the cascode gate line
    hv_gate_strap $xc $hv_nf
    hv_gate_vias $xc $hv_nf
}

# A dummy unit: every strip and gate on one plate, tied to the vss sheet
proc dummy_unit {segment xc side} {
    global lv_gate lv_source lv_drain hv_source hv_drain vcas_line dummy_nf
    set lv_nf [lindex $dummy_nf 0]
    set hv_nf [lindex $dummy_nf 1]
    unit_devices XD${segment}${side} XDH${segment}${side} $xc $lv_nf $hv_nf
    set wl [lv_half $lv_nf]
    rect metal3 [expr {$xc - $wl}] [lindex $lv_gate 0] [expr {$xc + $wl}] [lindex $vcas_line 1]
    lv_gate_strap $xc $lv_nf
    hv_gate_strap $xc $hv_nf
    lv_gate_vias $xc $lv_nf
    lv_strip_vias $xc $lv_nf 0 [list [lindex $lv_source 0] [lindex $lv_drain 1]]
    lv_strip_vias $xc $lv_nf 1 [list [lindex $lv_source 0] [lindex $lv_drain 1]]
    hv_strip_vias $xc $hv_nf 0 [list [lindex $hv_source 0] [lindex $hv_drain 1]]
    hv_strip_vias $xc $hv_nf 1 [list [lindex $hv_source 0] [lindex $hv_drain 1]]
    hv_gate_vias $xc $hv_nf
    rect via3 [expr {$xc - $wl + 0.1}] [expr {[lindex $lv_gate 0] + 0.05}] \
        [expr {$xc + $wl - 0.1}] [expr {[lindex $lv_source 1] - 0.05}]
}

# ---------------------------------------------------------------------------
# One row: units, dummies, replica, lines and crossovers
# ---------------------------------------------------------------------------

proc draw_row {segment} {
    global order unit column sy vss_top vga_track gate_track ma_track drain_track
    global lv_source lv_drain lv_gate ma_plate hv_source hv_drain hv_gate vcas_line
    global spine mim_stack rppd_x
    set pitch [dict get $unit($segment) pitch]
    set lv_nf [dict get $unit($segment) lv_nf]
    set hv_nf [dict get $unit($segment) hv_nf]
    set wl [lv_half $lv_nf]
    set wh [hv_half $hv_nf]

    # Extents of each half's units, for the lines
    foreach half {p n} {
        set lo($half) 1e9
        set hi($half) -1e9
    }
    set count(p) 0
    set count(n) 0
    foreach side {left right} {
        set index 0
        foreach half $order($segment,$side) {
            set xc [unit_x $segment $side $index]
            incr count($half)
            output_unit $segment $half $count($half) $xc $side
            set lo($half) [expr {min($lo($half), $xc)}]
            set hi($half) [expr {max($hi($half), $xc)}]
            incr index
        }
    }

    # Dummies at both ends
    set left_end [row_end $segment left]
    set right_end [row_end $segment right]
    dummy_unit $segment [dummy_x $segment left] l
    dummy_unit $segment [dummy_x $segment right] r

    # Replica at the centre
    replica $segment

    # vss sheet over the gate lines, open at the replica column
    rect metal4 [expr {-$left_end}] 0 [expr {-$column}] [lindex $lv_source 1]
    rect metal4 $column 0 $right_end [lindex $lv_source 1]

    # Gate lines: p on track 1 left of the axis, n on track 1 right of it
    set g [string map {a ga b gb} $segment]
    band metal3 [expr {-[lindex $mim_stack 1]}] -1.5 $gate_track(1)
    band metal3 -2.3 [expr {$hi(p) + 0.3}] $gate_track(2)
    band metal3 [expr {$lo(n) - 0.3}] -3.6 $gate_track(2)
    band metal3 1.5 [lindex $mim_stack 1] $gate_track(1)
    crossover metal3 metal4 via3 $gate_track(1) $gate_track(2) 0.8 1.5 0.8

    # Cascode node lines
    band metal4 [expr {$lo(p) - $wl}] -1.5 $ma_track(1)
    band metal4 -2.3 [expr {$hi(p) + $wl}] $ma_track(2)
    band metal4 [expr {$lo(n) - $wl}] -3.6 $ma_track(2)
    band metal4 1.5 [expr {$hi(n) + $wl}] $ma_track(1)
    crossover metal4 metal5 via4 $ma_track(1) $ma_track(2) 0.8 1.5 0.8

    # Drain lines on TopMetal1, hop on TopMetal2
    band metal6 [expr {-[lindex $spine 1]}] -1.0 $drain_track(1)
    band metal6 -2.64 [expr {$hi(p) + $wh}] $drain_track(2)
    band metal6 [expr {$lo(n) - $wh}] -4.28 $drain_track(2)
    band metal6 1.0 [lindex $spine 1] $drain_track(1)
    crossover metal6 metal7 via6 $drain_track(1) $drain_track(2) 1.64 1.0 2.0

    # Replica gate line and cascode gate line
    set inner_pad [expr {$rppd_x - 5.93 + 0.185}]
    band metal3 [expr {-$inner_pad}] $inner_pad $vga_track
    set first [expr {min($lo(p), $lo(n)) - $wh}]
    set last [expr {max($hi(p), $hi(n)) + $wh}]
    band metal3 $first $last $vcas_line

    # Net labels
    set m [string map {a ma b mb} $segment]
    tag ${g}_p metal3 [expr {$lo(p) - 0.3}] [lindex $gate_track(1) 0] [expr {$lo(p) + 0.3}] [lindex $gate_track(1) 1]
    tag ${g}_n metal3 [expr {$hi(n) - 0.3}] [lindex $gate_track(1) 0] [expr {$hi(n) + 0.3}] [lindex $gate_track(1) 1]
    tag ${m}_p metal4 [expr {$lo(p) - 0.3}] [lindex $ma_track(1) 0] [expr {$lo(p) + 0.3}] [lindex $ma_track(1) 1]
    tag ${m}_n metal4 [expr {$hi(n) - 0.3}] [lindex $ma_track(1) 0] [expr {$hi(n) + 0.3}] [lindex $ma_track(1) 1]
    tag vcas${segment} metal3 -0.5 [lindex $vcas_line 0] 0.5 [lindex $vcas_line 1] 1
    tag vg${segment} metal3 [expr {-$left_end}] [lindex $vga_track 0] [expr {-$left_end + 1}] [lindex $vga_track 1] 1
}

# Replica pair on the axis, fed at its cascode drain
proc replica {segment} {
    global lv_y hv_y lv_finger hv_finger lv_gate lv_source lv_drain ma_plate
    global hv_source hv_drain vga_track vss_top vcas_line
    set name [string toupper $segment]
    device XMr${segment} sg13g2::sg13_lv_nmos 0 $lv_y [row_orient] \
        w $lv_finger l 0.18 nf 2 topc 0 botc 1
    device XHr${segment} sg13g2::sg13_hv_nmos 0 $hv_y [row_orient] \
        w $hv_finger l 0.6 nf 1 topc 1 botc 0

    # Gate down to the replica gate line
    lv_gate_strap 0 2
    rect metal2 -0.2 [lindex $vga_track 0] 0.2 [lindex $lv_gate 0]
    rect via2 -0.2 [expr {[lindex $vga_track 0] + 0.05}] 0.2 [expr {[lindex $vga_track 1] - 0.05}]

    # Source to the vss strap through Metal5
    band metal3 -0.66 0.66 $lv_source
    lv_strip_vias 0 2 0 $lv_source
    set y1 [expr {[lindex $lv_source 0] + 0.05}]
    set y2 [expr {[lindex $lv_source 1] - 0.05}]
    rect via3 -0.6 $y1 0.6 $y2
    rect via4 -0.6 $y1 0.6 $y2
    rect metal5 -1.0 0 1.0 [lindex $lv_source 1]

    # LV drain to HV source
    rect metal3 -0.66 [lindex $ma_plate 0] 0.66 [lindex $ma_plate 1]
    lv_strip_vias 0 2 1 $lv_drain
    hv_strip_vias 0 1 0 $hv_source

    # HV drain out past the cascode gate line on Metal4
    band metal3 0.2 1.2 $hv_drain
    hv_strip_vias 0 1 1 $hv_drain
    rect via3 0.3 [lindex $hv_drain 0] 1.2 [lindex $hv_drain 1]
    set top [expr {[lindex $vcas_line 1] + 2.0}]
    rect metal4 0.2 [lindex $hv_drain 0] 1.2 $top
    tag x${segment} metal4 0.2 [expr {$top - 0.8}] 1.2 $top 1

    # HV gate under the cascode gate line
    hv_gate_strap 0 1
    hv_gate_vias 0 1
}

# ---------------------------------------------------------------------------
# Beside the rows: gate-bias rppd, coupling MIMs, drain spines
# ---------------------------------------------------------------------------

# One row's rppd and coupling MIM on the current side
proc side_row {segment half size} {
    global rppd_x rppd_y mim_stack mim_inner gate_track vga_track spine drain_track sx
    global input_strip mim_limit
    set g [string map {a ga b gb} $segment]

    # rppd across the gate line, its outer end on the gate line
    if {$sx > 0} {
        set turn 90
    } else {
        set turn 270
    }
    device XR${segment}${half} sg13g2::rppd -$rppd_x $rppd_y $turn w 1 l 11.3 bar 0
    extblock XR${segment}${half}
    set inner [expr {-$rppd_x + 5.93}]
    set outer [expr {-$rppd_x - 5.93}]
    set pad_lo [expr {$rppd_y - 0.43}]
    set pad_hi [expr {$rppd_y + 0.43}]

    # inner end down to the replica gate line on Metal2
    rect metal2 [expr {$inner - 0.185}] [lindex $vga_track 0] [expr {$inner + 0.185}] $pad_hi
    rect via2 [expr {$inner - 0.185}] [expr {[lindex $vga_track 0] + 0.05}] \
        [expr {$inner + 0.185}] [expr {[lindex $vga_track 1] - 0.05}]

    # outer end under the gate line
    rect via2 [expr {$outer - 0.185}] [expr {$pad_lo + 0.05}] \
        [expr {$outer + 0.185}] [expr {[lindex $gate_track(1) 1] - 0.05}]

    # guard ring to the vss strap
    rect metal1 [expr {-$rppd_x - 1}] 0 [expr {-$rppd_x + 1}] [expr {$rppd_y - 1.1}]

    # gate line up to the MIM's bottom plate
    set x1 [expr {-[lindex $mim_stack 1]}]
    set x2 [expr {-[lindex $mim_stack 0]}]
    set plate [expr {$size + 1.2}]
    set bottom 9.0
    stack 3 5 $x1 [lindex $gate_track(1) 0] $x2 [lindex $gate_track(1) 1]
    rect metal5 $x1 [lindex $gate_track(1) 0] $x2 [expr {$bottom + 1.0}]
    set xc [expr {-$mim_inner - $plate / 2.0}]
    set yc [expr {$bottom + $plate / 2.0}]
    device XC${segment}${half} sg13g2::cap_cmim $xc $yc "" w $size l $size {*}$mim_limit

    # top plate strip toward the other row's MIM
    rect metal6 -[lindex $input_strip 1] $yc -[lindex $input_strip 0] 0

    # drain line onto the spine
    band via6 [expr {-[lindex $spine 1]}] [expr {-[lindex $spine 0]}] $drain_track(1)
}

# Spine, input strip and labels on the current side
proc side_common {half} {
    global spine input_strip
    set x1 [expr {-[lindex $spine 1]}]
    set x2 [expr {-[lindex $spine 0]}]
    rect metal7 $x1 -15.08 $x2 15.08
    tag d${half} metal7 $x1 -1 $x2 1 1
    tag in${half} metal6 -[lindex $input_strip 1] -1 -[lindex $input_strip 0] 1 1
}

# vss strap with substrate ties, open under the bias risers
proc strap {} {
    global strap_end riser vss_top
    rect metal4 -$strap_end -$vss_top $strap_end $vss_top
    rect via4 -$strap_end -$vss_top $strap_end $vss_top
    set gap_lo [expr {[lindex $riser 0] - 2}]
    set gap_hi [expr {[lindex $riser 1] + 2}]
    set end [expr {$strap_end - 1}]
    foreach {x1 x2} [list -$end -$gap_hi -$gap_lo $gap_lo $gap_hi $end] {
        rect psd $x1 -0.4 $x2 0.4
        rect psc [expr {$x1 + 0.1}] -0.2 [expr {$x2 - 0.1}] 0.2
        stack 1 4 [expr {$x1 + 0.1}] -0.25 [expr {$x2 - 0.1}] 0.25
    }
    tag vss metal5 -51 -1 -49 1 1
}

# Cascode decoupling on the axis, tied to the cascode gate line
proc cascode_mim {segment} {
    global vcas_line mim_limit
    device XCcas${segment} sg13g2::cap_cmim 0 54.6 "" w 56 l 56 {*}$mim_limit
    foreach x1 {-12 9} {
        set x2 [expr {$x1 + 3}]
        rect metal3 $x1 [lindex $vcas_line 1] $x2 24.5
        stack 3 5 $x1 22 $x2 24.5
        rect via5 $x1 22.1 $x2 24.4
        rect metal6 [expr {$x1 - 0.5}] 21.6 [expr {$x2 + 0.5}] 30
    }
}

# Replica gate decoupling and off switch on the current side of the top band
proc bias_corner {segment switch gate} {
    global riser sx mim_limit
    set v vg${segment}
    set x1 [expr {-[lindex $riser 1]}]
    set x2 [expr {-[lindex $riser 0]}]

    # riser from the replica gate line
    if {$segment eq "a"} {
        set y0 2.9
    } else {
        set y0 -3.5
    }
    rect metal2 $x1 $y0 $x2 24.5
    rect via2 $x1 [expr {$y0 + 0.05}] $x2 [expr {$y0 + 0.55}]

    # up to the MIM's top plate
    stack 2 5 -106 22 -103 24.5
    rect via5 -106 22.1 -103 24.4
    rect metal6 -106.6 21.6 -80 25
    rect metal6 -84 22 -80 30
    device XCg${segment} sg13g2::cap_cmim -62.4 51.6 "" w 50 l 50 {*}$mim_limit

    # MIM bottom plates to the vss strap over the dummy unit
    rect metal5 -88 2.0 -84 26.5
    rect metal5 -36.8 26 -28.6 30

    # off switch, drain on the riser, source to vss
    if {$sx > 0} {
        set flip ""
    } else {
        set flip h
    }
    device $switch sg13g2::sg13_lv_nmos -110 23.5 $flip w 2 l 0.13 nf 1 topc 0 botc 1
    rect via2 -109.845 22.78 -109.645 24.41
    rect metal3 -109.845 23.0 -106 23.6
    rect via2 -110.355 22.78 -110.155 24.41
    rect metal3 -114 23.0 -110.155 23.6
    stack 3 5 -114 22.5 -112 24.5
    rect metal5 -114 2.0 -112 24.5
    rect metal2 -110.3 21.0 -109.7 22.52

    # substrate tie beside the switch, for the latch-up distance of rule LU.b
    rect psd -112.2 22.8 -111.4 24.4
    rect psc -112.0 22.95 -111.6 24.25
    rect via1 -112.05 23.0 -111.55 23.6
    rect via2 -112.05 23.0 -111.55 23.6
    tag $gate metal2 -110.3 21.0 -109.7 21.6 1
}

# Bottom band: vss path from the lower cascode MIM around row b
proc lower_ties {} {
    global sx unit
    set pitch [dict get $unit(b) pitch]
    foreach sx {1 -1} side {left right} {
        set x [expr {-abs([dummy_x b $side])}]
        rect metal5 [expr {$x - 2}] -2.0 [expr {$x + 2}] -30
        rect metal5 [expr {$x - 2}] -30 -28.6 -26
    }
    set sx 1
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

set sx 1
set sy 1
draw_row a
set sy -1
draw_row b

strap

foreach {sx half} {1 p -1 n} {
    set sy 1
    side_row a $half 42
    set sy -1
    side_row b $half 50
    set sy 1
    side_common $half
}

set sx 1
set sy 1
cascode_mim a
set sy -1
cascode_mim b
set sy 1
bias_corner a XMaoff on_n
set sx -1
bias_corner b XMboff b_on_n
set sx 1
lower_ties

gds write $out_dir/tulip_core.gds
quit -noprompt
