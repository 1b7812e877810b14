# Pufra drawn core: pufra_sro, pufra_trim, pufra_dac and pufra_inj, one cell each, written as GDS into build/layout

set out_dir build/layout
file mkdir $out_dir
snap internal

# Drawing helpers, all in um

proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc set_box {x1 y1 x2 y2} {
    set lx [on_grid [expr {min($x1, $x2)}]]
    set ly [on_grid [expr {min($y1, $y2)}]]
    set ux [on_grid [expr {max($x1, $x2)}]]
    set uy [on_grid [expr {max($y1, $y2)}]]
    box ${lx}um ${ly}um ${ux}um ${uy}um
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# a via centred on (x, y), w by h, with the kit's own metal enclosures
proc draw_via {kind x y w h} {
    set_box [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    switch $kind {
        mcon { sky130::mcon_draw vert }
        via1 { sky130::via1_draw }
        via2 { sky130::via2_draw }
        via3 { sky130::via3_draw }
    }
}

proc draw_pin {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit device cells, made once for each size
proc kit_device {generator args} {
    return [magic::gencell_makecell sky130::$generator {*}$args]
}

proc place_cell {cell x y {orient ""}} {
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [on_grid $x]um [on_grid $y]um
}

proc start_cell {name} {
    load $name
    box 0 0 0 0
}

proc write_cell {name} {
    global out_dir
    load $name
    gds write $out_dir/$name.gds
}

# Generated nfet geometry (sky130_fd_pr__nfet_01v8_draw, guard ring on). With nf
# fingers at pitch p the contact strips sit at (j - nf/2) * p, j = 0 .. nf, and the
# metal1 strips span the finger width. Gates under 0.26 um alternate their poly
# contacts, bottom on even fingers and top on odd ones, with metal1 pads centred
# 0.275 um beyond the strips. The ring centre line lies on the cell's fixed bounding
# box, 0.57 um outside the outer strips. A single finger has pitch l + 0.29 and
# contacts on both sides.
proc strip_x {cx nf j {pitch 0.48}} {
    return [expr {$cx + ($j - $nf / 2.0) * $pitch}]
}

proc finger_x {cx nf i {pitch 0.48}} {
    return [expr {$cx + ($i - ($nf - 1) / 2.0) * $pitch}]
}

# metal1 bar over the gate pads of one side, with vias up to a metal2 bar that
# reaches from x1 to x2 at least
proc gate_bar {cx cy nf w side {x1 ""} {x2 ""}} {
    set first [expr {($side > 0 && $nf > 1) ? 1 : 0}]
    set y [expr {$cy + $side * ($w / 2.0 + 0.275)}]
    set xl [finger_x $cx $nf $first]
    set xr $xl
    for {set i $first} {$i < $nf} {incr i 2} {
        set xr [finger_x $cx $nf $i]
        draw_via via1 $xr $y 0.26 0.26
    }
    paint_rect m1 [expr {$xl - 0.145}] [expr {$y - 0.115}] [expr {$xr + 0.145}] [expr {$y + 0.115}]
    set bl [expr {$xl - 0.3}]
    set br [expr {$xr + 0.3}]
    if {$x1 ne ""} { set bl [expr {min($bl, $x1)}] }
    if {$x2 ne ""} { set br [expr {max($br, $x2)}] }
    paint_rect m2 $bl [expr {$y - 0.2}] $br [expr {$y + 0.2}]
    return $y
}

# vias from every other contact strip to a metal2 bus between y1 and y2, which
# reaches from x1 to x2 at least
proc strip_bus {cx nf parity y1 y2 {pitch 0.48} {x1 ""} {x2 ""}} {
    for {set j $parity} {$j <= $nf} {incr j 2} {
        draw_via via1 [strip_x $cx $nf $j $pitch] [expr {($y1 + $y2) / 2.0}] 0.26 [expr {$y2 - $y1 - 0.2}]
    }
    set bl [expr {[strip_x $cx $nf $parity $pitch] - 0.2}]
    set br [expr {[strip_x $cx $nf [expr {$nf - (($nf - $parity) % 2)}] $pitch] + 0.2}]
    if {$x1 ne ""} { set bl [expr {min($bl, $x1)}] }
    if {$x2 ne ""} { set br [expr {max($br, $x2)}] }
    paint_rect m2 $bl $y1 $br $y2
}

# metal1 from the left outer strip to the ring, with contacts down to the ring
proc ring_tie {cx cy nf w {pitch 0.48}} {
    set strip [strip_x $cx $nf 0 $pitch]
    set ring [expr {$strip - 0.57}]
    paint_rect m1 [expr {$ring - 0.1}] [expr {$cy - 0.2}] $strip [expr {$cy + 0.2}]
    draw_via mcon $ring $cy 0.17 [expr {$w - 0.6}]
}

# a dummy: metal1 shorts its gate, drain and source, and ties them to its ring
proc dummy_short {cx cy nf w ring_x} {
    set half [expr {$w / 2.0 + 0.4}]
    set xl [expr {[strip_x $cx $nf 0] - 0.12}]
    set xr [expr {[strip_x $cx $nf $nf] + 0.12}]
    paint_rect m1 [expr {min($xl, $ring_x)}] [expr {$cy - $half}] [expr {max($xr, $ring_x)}] [expr {$cy + $half}]
    draw_via mcon $ring_x $cy 0.17 [expr {$w - 0.4}]
}

# Generated MIM geometry (sky130_fd_pr__cap_mim_m3_1_draw), w along x, l along y:
# the top plate's metal4 spans x -(w/2 + 0.53) .. w/2 - 0.93, y within l/2 - 0.2,
# the bottom plate's metal4 contact strip spans x w/2 + 0.43 .. w/2 + 0.91, and
# the metal3 plate spans x within w/2 + 0.93, y within l/2 + 0.2.

##################################################################
# pufra_sro
##################################################################

load scratch
set tank_w 18.71
set tank_l 16.96
set pair_cell [kit_device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 20 guard 1]
set pair_dummy_cell [kit_device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 1]
set tank_cell [kit_device sky130_fd_pr__cap_mim_m3_1 w $tank_w l $tank_l]

start_cell pufra_sro

# quad: A is drain OUTP, gate OUTN; B is drain OUTN, gate OUTP
set pair_w 5.0
set pair_nf 20
set pair_pitch_x 10.74
set pair_pitch_y 6.57
set dummy_half 1.05
set rows [list [list A B B A] [list B A A B]]
set row_y [list [expr {$pair_pitch_y / 2}] [expr {-$pair_pitch_y / 2}]]
set column_x [list -16.11 -5.37 5.37 16.11]
set drain_net [dict create A OUTP B OUTN]
set gate_net [dict create A OUTN B OUTP]

# metal3 columns: each carries OUTP, OUTN and TAIL over both rows, mirrored about the centre
set line_w 0.6
set line_offset 2.4
set top_of_lines 10.6
set bottom_of_lines -6.3

set outn_bar [list 7.2 8.0]
set outp_bar [list 8.6 9.4]
set tail_bar [list -8.0 -7.2]
set bar_x 25.3

foreach row $rows cy $row_y {
    foreach kind $row cx $column_x {
        place_cell $pair_cell $cx $cy
        set drain [dict get $drain_net $kind]
        set gate [dict get $gate_net $kind]

        strip_bus $cx $pair_nf 1 [expr {$cy + 0.6}] [expr {$cy + 2.2}]
        strip_bus $cx $pair_nf 0 [expr {$cy - 2.2}] [expr {$cy - 0.6}]
        set gate_top [gate_bar $cx $cy $pair_nf $pair_w 1]
        set gate_bottom [gate_bar $cx $cy $pair_nf $pair_w -1]

        set side [expr {$cx < 0 ? 1 : -1}]
        set line_x [dict create OUTP [expr {$cx - $side * $line_offset}] OUTN [expr {$cx + $side * $line_offset}] TAIL $cx]
        draw_via via2 [dict get $line_x $drain] [expr {$cy + 1.4}] 0.4 1.2
        draw_via via2 [dict get $line_x $gate] $gate_top 0.4 0.28
        draw_via via2 [dict get $line_x $gate] $gate_bottom 0.4 0.28
        draw_via via2 $cx [expr {$cy - 1.4}] 0.4 1.2
    }
    foreach cx [list [expr {-21.48 - $dummy_half}] [expr {21.48 + $dummy_half}]] {
        place_cell $pair_dummy_cell $cx $cy
        set outer [expr {$cx < 0 ? $cx - $dummy_half : $cx + $dummy_half}]
        dummy_short $cx $cy 2 $pair_w $outer
    }
}

foreach cx $column_x {
    set side [expr {$cx < 0 ? 1 : -1}]
    set xp [expr {$cx - $side * $line_offset}]
    set xn [expr {$cx + $side * $line_offset}]
    paint_rect m3 [expr {$xp - $line_w / 2}] $bottom_of_lines [expr {$xp + $line_w / 2}] $top_of_lines
    paint_rect m3 [expr {$xn - $line_w / 2}] $bottom_of_lines [expr {$xn + $line_w / 2}] $top_of_lines
    draw_via via2 $xp [expr {([lindex $outp_bar 0] + [lindex $outp_bar 1]) / 2}] 0.4 0.5
    draw_via via2 $xn [expr {([lindex $outn_bar 0] + [lindex $outn_bar 1]) / 2}] 0.4 0.5
    paint_rect m3 [expr {$cx - $line_w / 2}] [lindex $tail_bar 0] [expr {$cx + $line_w / 2}] [expr {[lindex $row_y 0] - 0.6}]
    draw_via via2 $cx [expr {([lindex $tail_bar 0] + [lindex $tail_bar 1]) / 2}] 0.4 0.5
}

paint_rect m2 -$bar_x [lindex $outn_bar 0] $bar_x [lindex $outn_bar 1]
paint_rect m2 -$bar_x [lindex $outp_bar 0] $bar_x [lindex $outp_bar 1]
paint_rect m2 -22.0 [lindex $tail_bar 0] 22.0 [lindex $tail_bar 1]

# tank: C1 (top OUTP) on the left and C2 (top OUTN) on the right, mirrored, so each
# bottom plate contact lies on the outer side. Every other metal3 keeps 1.34 um from
# a MIM (capm.11). The metal3 plates keep 1.5 um apart at any size.
set tank_x [expr {$tank_w / 2 + 1.68}]
set tank_y [expr {11.9 + $tank_l / 2 + 0.2}]
place_cell $tank_cell -$tank_x $tank_y h
place_cell $tank_cell $tank_x $tank_y

# top plates down to the metal3 lines of their own net
set plate_bottom [expr {$tank_y - $tank_l / 2 + 0.2}]
set tab_y [expr {$top_of_lines - 0.4}]
foreach {cx net} {-16.11 OUTP -5.37 OUTP 5.37 OUTN 16.11 OUTN} {
    set side [expr {$cx < 0 ? 1 : -1}]
    set x [expr {$net eq "OUTP" ? $cx - $side * $line_offset : $cx + $side * $line_offset}]
    paint_rect m4 [expr {$x - 0.5}] [expr {$tab_y - 0.4}] [expr {$x + 0.5}] [expr {$plate_bottom + 0.5}]
    draw_via via3 $x $tab_y 0.4 0.6
}

# bottom plate strips down to the far bar of the other net
set strip_x [expr {$tank_x + $tank_w / 2 + 0.67}]
set strip_bottom [expr {$tank_y - $tank_l / 2 - 0.14}]
foreach {x bar} [list -$strip_x $outn_bar $strip_x $outp_bar] {
    set y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2}]
    paint_rect m4 [expr {$x - 0.24}] [expr {$y - 0.3}] [expr {$x + 0.24}] [expr {$strip_bottom + 1.0}]
    paint_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    draw_via via3 $x $y 0.4 0.4
    draw_via via2 $x $y 0.4 0.4
}

draw_pin OUTP m2 -$bar_x [lindex $outp_bar 0] -23.5 [lindex $outp_bar 1]
draw_pin OUTN m2 -$bar_x [lindex $outn_bar 0] -23.5 [lindex $outn_bar 1]
draw_pin TAIL m2 -22.0 [lindex $tail_bar 0] -20.0 [lindex $tail_bar 1]
draw_pin VSS m1 -23.5 1.0 -22.0 2.0

write_cell pufra_sro

##################################################################
# pufra_dac
##################################################################

load scratch
set unit_cell [kit_device sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 1 botc 0]
# the reference's ring is stretched to the units' so the shared ring contacts line up
set reference_cell [kit_device sky130_fd_pr__nfet_01v8 w 1.82 l 0.5 nf 1 guard 1 botc 0 set_y_to_guard 0.435]
set quench_cell [kit_device sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 16 guard 1]
set r1_cell [kit_device sky130_fd_pr__res_high_po_0p35 l 26]
set r2_cell [kit_device sky130_fd_pr__res_high_po_0p35 l 18]
set c1_cell [kit_device sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
set c2_cell [kit_device sky130_fd_pr__cap_mim_m3_1 w 12 l 12]
# the MIM generator's dialog stops at 30 um, its drawing routine does not
set cr_cell [kit_device sky130_fd_pr__cap_mim_m3_1 w 31 l 31]

start_cell pufra_dac

# Unit array: 20 columns by 6 rows, the outer ring of it dummies. A unit's metal1
# strips span y -1.155 .. 0.845 about its centre, drain left and source right, and
# its gate pad y 1.005 .. 1.235. The reference's strips end 0.09 um short at both
# ends.
set unit_pitch_x 1.93
set row_pitch 9.2
set columns 20
set array_rows 6
set unit_offset 0.395

proc column_x {c} { global unit_pitch_x; return [expr {$c * $unit_pitch_x}] }
proc row_y {r} { global row_pitch; return [expr {-$r * $row_pitch}] }

# Channel tracks below each row, bottom up: IDAC takes the gates of the row
# below, the rest take the drains and sources of the row above.
set tracks {IDAC Y SB S0 S1 S2 S3 S4 S5 SR}
proc track_y {r net} {
    global tracks
    return [expr {[row_y [expr {$r + 1}]] + 2.3 + 0.6 * [lsearch $tracks $net]}]
}

# Common centroid: every core position is paired with its point reflection, and
# the pairs, taken from the centre out, go to the bit furthest behind its share.
# MU0 and MR share the centre pair, and the two outermost pairs are dummies.
set core_positions {}
for {set r 1} {$r <= 4} {incr r} {
    for {set c 1} {$c <= 18} {incr c} {
        lappend core_positions [list $r $c]
    }
}
set pairs {}
set paired {}
foreach position $core_positions {
    lassign $position r c
    set mate [list [expr {5 - $r}] [expr {19 - $c}]]
    if {[lsearch -exact $paired $position] >= 0} continue
    lappend paired $position $mate
    set distance [expr {hypot(($r - 2.5) * $row_pitch, ($c - 9.5) * $unit_pitch_x)}]
    lappend pairs [list $position $mate $distance]
}
set pairs [lsort -real -index 2 $pairs]

set unit_net [dict create]
set centre [lindex $pairs 0]
dict set unit_net [lindex $centre 0] S0
dict set unit_net [lindex $centre 1] SR
foreach outer [lrange $pairs end-1 end] {
    dict set unit_net [lindex $outer 0] VSS
    dict set unit_net [lindex $outer 1] VSS
}
set share [dict create SB 2 S1 1 S2 2 S3 4 S4 8 S5 16]
set given [dict create SB 0 S1 0 S2 0 S3 0 S4 0 S5 0]
foreach pair [lrange $pairs 1 end-2] {
    set best ""
    foreach net [dict keys $share] {
        if {[dict get $given $net] >= [dict get $share $net]} continue
        set behind [expr {([dict get $given $net] + 0.5) / [dict get $share $net]}]
        if {$best eq "" || $behind < $best_behind} {
            set best $net
            set best_behind $behind
        }
    }
    dict incr given $best
    dict set unit_net [lindex $pair 0] $best
    dict set unit_net [lindex $pair 1] $best
}

# units, dummies and their stubs to the channels
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [column_x $c]
        set y [row_y $r]
        set net VSS
        if {[dict exists $unit_net [list $r $c]]} { set net [dict get $unit_net [list $r $c]] }

        if {$net eq "SR"} {
            place_cell $reference_cell $x $y
            # diode: drain strip joined to the gate pad
            paint_rect m1 [expr {$x - 0.51}] [expr {$y + 0.655}] $x [expr {$y + 1.145}]
        } else {
            place_cell $unit_cell $x $y
        }

        if {$net eq "VSS"} {
            paint_rect m1 [expr {$x - 0.51}] [expr {$y - 1.7}] [expr {$x + 0.51}] [expr {$y + 1.235}]
            draw_via mcon $x [expr {$y - 1.63}] 0.6 0.17
            continue
        }

        set gate_track [expr {$y + 2.3}]
        paint_rect m1 [expr {$x - 0.115}] [expr {$y + 0.9}] [expr {$x + 0.115}] $gate_track
        draw_via via1 $x $gate_track 0.26 0.26

        set source_track [track_y $r $net]
        paint_rect m1 [expr {$x + 0.28}] $source_track [expr {$x + 0.51}] [expr {$y - 1.0}]
        draw_via via1 [expr {$x + $unit_offset}] $source_track 0.26 0.26
        if {$net ne "SR"} {
            set drain_track [track_y $r Y]
            paint_rect m1 [expr {$x - 0.51}] $drain_track [expr {$x - 0.28}] [expr {$y - 1.0}]
            draw_via via1 [expr {$x - $unit_offset}] $drain_track 0.26 0.26
        }
    }
}

# channel tracks, out to the trunks on the right and IDAC's line on the left
set array_right [expr {[column_x [expr {$columns - 1}]] + 0.965}]
set idac_x -2.5
proc trunk_x {net} {
    global tracks
    return [expr {39.0 + 1.0 * ([lsearch $tracks $net] - 1)}]
}
set trunk_top [dict create]
set trunk_bottom [dict create]
for {set r 0} {$r < $array_rows - 1} {incr r} {
    set upper_core [expr {$r >= 1 && $r <= 4}]
    set lower_core [expr {$r + 1 >= 1 && $r + 1 <= 4}]
    if {$lower_core} {
        set y [track_y $r IDAC]
        paint_rect m2 [expr {$idac_x - 0.3}] [expr {$y - 0.15}] [expr {[column_x 18] + 0.4}] [expr {$y + 0.15}]
        draw_via via2 $idac_x $y 0.3 0.3
        dict lappend trunk_top IDAC $y
    }
    if {$upper_core} {
        foreach net [lrange $tracks 1 end] {
            set y [track_y $r $net]
            set x [trunk_x $net]
            paint_rect m2 [expr {[column_x 1] - 0.7}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
            draw_via via2 $x $y 0.3 0.3
            dict lappend trunk_top $net $y
        }
    }
}
set idac_ys [dict get $trunk_top IDAC]
paint_rect m3 [expr {$idac_x - 0.3}] [expr {[tcl::mathfunc::min {*}$idac_ys] - 0.3}] [expr {$idac_x + 0.3}] [expr {[tcl::mathfunc::max {*}$idac_ys] + 0.3}]
draw_pin IDAC m3 [expr {$idac_x - 0.3}] -10.0 [expr {$idac_x + 0.3}] -9.0

# VSS: metal1 down the dummy columns, a metal2 bar along the top and one along the bottom
set vss_top [list 2.5 3.3]
set vss_bottom [list -85.0 -84.0]
set vss_rail_x 65.5
set vdd_rail_x 66.8
set gate_line_x 64.2
foreach c [list 0 [expr {$columns - 1}]] {
    set x [column_x $c]
    set low [expr {$c == 0 ? -63.5 : [row_y 5] - 1.2}]
    paint_rect m1 [expr {$x - 0.3}] $low [expr {$x + 0.3}] 3.2
    draw_via via1 $x 2.9 0.26 0.5
}
paint_rect m2 -30.5 [lindex $vss_top 0] [expr {$vss_rail_x + 0.4}] [lindex $vss_top 1]
paint_rect m2 -1.0 [lindex $vss_bottom 0] [expr {$vss_rail_x + 0.4}] [lindex $vss_bottom 1]
paint_rect m3 [expr {$vss_rail_x - 0.3}] [lindex $vss_bottom 0] [expr {$vss_rail_x + 0.3}] [lindex $vss_top 1]
draw_via via2 $vss_rail_x 2.9 0.3 0.5
draw_via via2 $vss_rail_x -84.5 0.3 0.5
draw_pin VSS m2 -1.0 [lindex $vss_top 0] 1.0 [lindex $vss_top 1]

# Switches, stacked beside the trunks: drain over metal4 to the trunk, because the
# channel tracks fill metal2 up to the trunks, source bus right to the VSS rail,
# gates to their own port line or to the VDD rail.
set drain_stack_x 48.3
set switches {
    SB 4 3 VDD
    S0 3 1 D0
    S1 3 2 D1
    S2 4 3 D2
    S3 4 6 D3
    S4 4 12 D4
    S5 4 24 D5
    SR 2.73 1 VDD
}
set top 1.715
set vdd_ys {}
foreach {net w nf gate} $switches {
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set half_w [expr {[strip_x 0 $nf $nf $pitch] + 0.57}]
    set half_h [expr {$w / 2.0 + 0.785}]
    set cx [expr {50.0 + $half_w}]
    set cy [expr {$top - $half_h}]
    set top [expr {$cy - $half_h - 1.2}]
    place_cell [kit_device sky130_fd_pr__nfet_01v8 w $w l 0.15 nf $nf guard 1] $cx $cy

    set trunk [trunk_x $net]
    set drain_y [expr {$cy + ($w / 2.0 + 0.15) / 2.0}]
    strip_bus $cx $nf 1 [expr {$cy + 0.25}] [expr {$cy + $w / 2.0 - 0.1}] $pitch $drain_stack_x
    draw_via via2 [expr {$drain_stack_x + 0.3}] $drain_y 0.3 0.3
    paint_rect m3 $drain_stack_x [expr {$drain_y - 0.3}] [expr {$drain_stack_x + 1.2}] [expr {$drain_y + 0.3}]
    draw_via via3 [expr {$drain_stack_x + 0.9}] $drain_y 0.4 0.4
    paint_rect m4 [expr {$trunk - 0.3}] [expr {$drain_y - 0.3}] [expr {$drain_stack_x + 1.2}] [expr {$drain_y + 0.3}]
    draw_via via3 $trunk $drain_y 0.4 0.4
    dict lappend trunk_top $net $drain_y
    strip_bus $cx $nf 0 [expr {$cy - $w / 2.0 + 0.1}] [expr {$cy - 0.25}] $pitch "" [expr {$vss_rail_x + 0.3}]
    draw_via via2 $vss_rail_x [expr {$cy - ($w / 2.0 + 0.15) / 2.0}] 0.3 0.3
    ring_tie $cx $cy $nf $w $pitch

    set line_x [expr {$gate eq "VDD" ? $vdd_rail_x : $gate_line_x}]
    set gate_top [gate_bar $cx $cy $nf $w 1 "" [expr {$line_x + 0.3}]]
    set gate_bottom [gate_bar $cx $cy $nf $w -1 "" [expr {$line_x + 0.3}]]
    draw_via via2 $line_x $gate_top 0.3 0.28
    draw_via via2 $line_x $gate_bottom 0.3 0.28
    if {$gate eq "VDD"} {
        lappend vdd_ys $gate_top $gate_bottom
    } else {
        paint_rect m3 [expr {$line_x - 0.3}] [expr {$gate_bottom - 0.3}] [expr {$line_x + 0.3}] [expr {$gate_top + 0.3}]
        draw_pin $gate m3 [expr {$line_x - 0.3}] [expr {$cy - 0.3}] [expr {$line_x + 0.3}] [expr {$cy + 0.3}]
    }
}
paint_rect m3 [expr {$vdd_rail_x - 0.3}] [expr {[tcl::mathfunc::min {*}$vdd_ys] - 0.3}] [expr {$vdd_rail_x + 0.3}] [expr {[tcl::mathfunc::max {*}$vdd_ys] + 0.3}]
draw_pin VDD m3 [expr {$vdd_rail_x - 0.3}] -20.0 [expr {$vdd_rail_x + 0.3}] -19.0

# Quench switch under the array: drain TAIL, gate QS, source Y
set q_nf 16
set q_w 6.0
set q_x [expr {[column_x [expr {$columns - 1}]] / 2.0}]
set q_y -54.0
set qs_x 30.0
place_cell $quench_cell $q_x $q_y
strip_bus $q_x $q_nf 1 [expr {$q_y + 0.3}] [expr {$q_y + 2.7}]
strip_bus $q_x $q_nf 0 [expr {$q_y - 2.7}] [expr {$q_y - 0.3}] 0.48 "" [expr {[trunk_x Y] + 0.3}]
draw_via via2 [trunk_x Y] [expr {$q_y - 1.5}] 0.3 0.3
dict lappend trunk_top Y [expr {$q_y - 1.5}]
set gate_top [gate_bar $q_x $q_y $q_nf $q_w 1 "" [expr {$qs_x + 0.3}]]
set gate_bottom [gate_bar $q_x $q_y $q_nf $q_w -1 "" [expr {$qs_x + 0.3}]]
draw_via via2 $qs_x $gate_top 0.3 0.28
draw_via via2 $qs_x $gate_bottom 0.3 0.28
draw_pin TAIL m2 [expr {$q_x - 2.0}] [expr {$q_y + 0.4}] [expr {$q_x + 2.0}] [expr {$q_y + 2.6}]

# its ring is VSS, from the left dummy column
set q_ring [expr {[strip_x $q_x $q_nf 0] - 0.57}]
paint_rect m1 0.0 [expr {$q_y - 0.2}] [expr {$q_ring + 0.1}] [expr {$q_y + 0.2}]
draw_via mcon $q_ring $q_y 0.17 [expr {$q_w - 0.6}]

# trunks
foreach net [lrange $tracks 1 end] {
    set ys [dict get $trunk_top $net]
    set x [trunk_x $net]
    paint_rect m3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# Smooth turn-on: Q -> R1 -> QA (C1) -> R2 -> QS (C2) -> MQ gate. The resistors lie
# on their side, and their rotated terminals sit 1.08 um beyond the body's ends.
set r1_y -60.5
set r2_y -63.0
set r_x 17.0
set r1_end [expr {(26 - 0.16) / 2 + 1.08}]
set r2_end [expr {(18 - 0.16) / 2 + 1.08}]
place_cell $r1_cell $r_x $r1_y 90
place_cell $r2_cell $r_x $r2_y 90
foreach {x y} [list [expr {$r_x - $r1_end}] $r1_y [expr {$r_x + $r1_end}] $r1_y [expr {$r_x - $r2_end}] $r2_y [expr {$r_x + $r2_end}] $r2_y] {
    draw_via via1 $x $y 1.6 0.26
}

# resistor rings to the VSS spine
foreach {y end} [list $r1_y [expr {$r_x - $r1_end - 1.645}] $r2_y [expr {$r_x - $r2_end - 1.645}]] {
    paint_rect m1 0.0 [expr {$y - 0.2}] [expr {$end + 0.1}] [expr {$y + 0.2}]
    draw_via mcon $end $y 0.17 0.8
}

# Q in from the left
paint_rect m2 -1.0 [expr {$r1_y - 0.2}] [expr {$r_x - $r1_end}] [expr {$r1_y + 0.2}]
draw_pin Q m2 -1.0 [expr {$r1_y - 0.2}] 0.0 [expr {$r1_y + 0.2}]

# QA: R1 right end, round under R2 to its left end, and up to C1
set qa_y -65.5
set qa_x1 [expr {$r_x - $r2_end}]
set qa_x2 [expr {$r_x + $r1_end}]
paint_rect m2 [expr {$qa_x2 - 0.2}] [expr {$qa_y - 0.2}] [expr {$qa_x2 + 0.2}] $r1_y
paint_rect m2 [expr {$qa_x1 - 0.2}] [expr {$qa_y - 0.2}] [expr {$qa_x2 + 0.2}] [expr {$qa_y + 0.2}]
paint_rect m2 [expr {$qa_x1 - 0.2}] [expr {$qa_y - 0.2}] [expr {$qa_x1 + 0.2}] $r2_y

# QS: R2 right end across to the QS line
paint_rect m2 [expr {$r_x + $r2_end}] [expr {$r2_y - 0.15}] [expr {$qs_x + 0.15}] [expr {$r2_y + 0.15}]
draw_via via2 $qs_x $r2_y 0.3 0.3
# named, not a port, so the turn-on can be timed from QS in the extracted netlist
set_box [expr {$qs_x - 0.1}] [expr {$r2_y - 0.1}] [expr {$qs_x + 0.1}] [expr {$r2_y + 0.1}]
label QS c m2
set qs_bottom -66.3
paint_rect m3 [expr {$qs_x - 0.3}] [expr {$qs_bottom - 0.3}] [expr {$qs_x + 0.3}] [expr {$gate_top + 0.3}]

# C1 (QA) and C2 (QS) under the resistors, bottom plates down to the VSS bar
set c1_x 9.0
set c1_y -75.0
set c2_x 27.0
set c2_y -74.0
place_cell $c1_cell $c1_x $c1_y
place_cell $c2_cell $c2_x $c2_y
paint_rect m4 9.5 [expr {$qa_y + 0.3}] 10.5 [expr {$c1_y + 7 - 0.2 - 0.5}]
paint_rect m3 9.7 [expr {$qa_y - 0.3}] 10.3 [expr {$qa_y + 0.3}]
draw_via via3 10.0 $qa_y 0.4 0.4
draw_via via2 10.0 $qa_y 0.3 0.3
paint_rect m4 [expr {$qs_x - 0.5}] [expr {$qs_bottom + 0.1}] [expr {$qs_x + 0.5}] [expr {$c2_y + 6.0 - 0.2 - 0.5}]
draw_via via3 $qs_x [expr {$qs_bottom - 0.1}] 0.4 0.4
foreach {x y half_l} [list $c1_x $c1_y 7.0 $c2_x $c2_y 6.0] {
    set plate_bottom [expr {$y - $half_l - 0.2}]
    paint_rect m3 [expr {$x - 5.0}] [lindex $vss_bottom 0] [expr {$x + 5.0}] [expr {$plate_bottom + 0.1}]
    draw_via via2 $x -84.5 8.0 0.5
}

# CR on the left, flipped so its top plate faces IDAC's line, bottom plate up to the VSS bar
set cr_x -21.0
set cr_y -14.5
place_cell $cr_cell $cr_x $cr_y h
paint_rect m4 -5.5 [expr {$cr_y - 0.5}] [expr {$idac_x + 0.3}] [expr {$cr_y + 0.5}]
draw_via via3 $idac_x $cr_y 0.4 0.6
paint_rect m3 -30.0 [expr {$cr_y + 15.5}] -12.0 [lindex $vss_top 1]
draw_via via2 -21.0 2.9 17.0 0.5

write_cell pufra_dac

##################################################################
# pufra_inj
##################################################################

load scratch
set input_cell [kit_device sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 42 guard 1]
set cascode_cell [kit_device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 21 guard 1]
set bias_n_cell [kit_device sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 2 guard 1]
set replica_cascode_cell [kit_device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 1]
set mpd_cell [kit_device sky130_fd_pr__pfet_01v8 w 4 l 1 nf 5 guard 1]
set mpm_cell [kit_device sky130_fd_pr__pfet_01v8 w 4 l 1 nf 4 guard 1]
set term_cell [kit_device sky130_fd_pr__res_high_po_5p73 l 0.95 nx 2]
set rb_cell [kit_device sky130_fd_pr__res_high_po_0p35 l 40]
set rdc_cell [kit_device sky130_fd_pr__res_high_po_0p35 l 34 nx 32]
set rr_cell [kit_device sky130_fd_pr__res_high_po_0p35 l 34]
set ra_cell [kit_device sky130_fd_pr__res_high_po_0p35 l 12]
set cb_cell [kit_device sky130_fd_pr__cap_mim_m3_1 w 40 l 40]
set cbg_cell [kit_device sky130_fd_pr__cap_mim_m3_1 w 55 l 55]
set cd_cell [kit_device sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set cg_cell [kit_device sky130_fd_pr__cap_mim_m3_1 w 45 l 45]

start_cell pufra_inj

# Rails: VSS under the branches, VDD and the bias lines VBN, VM and VBI across the top
set vss_rail [list -7.4 -6.6]
set vdd_rail [list 23.1 23.9]
set vbn_line [list 24.7 25.3]
set vm_y 26.4
set vbi_y 27.8
set top_edge 27.4
paint_rect m2 -78.0 [lindex $vss_rail 0] 125.5 [lindex $vss_rail 1]
paint_rect m2 -20.3 [lindex $vdd_rail 0] 90.3 [lindex $vdd_rail 1]
paint_rect m2 -74.7 [lindex $vbn_line 0] 76.3 [lindex $vbn_line 1]
paint_rect m2 -80.3 [expr {$vm_y - 0.3}] 72.3 [expr {$vm_y + 0.3}]
paint_rect m2 -82.3 [expr {$vbi_y - 0.3}] 20.3 [expr {$vbi_y + 0.3}]

# Branches, mirrored about x = 0: the common source MCS under its cascode MCP on
# the left, the common gate MCG under MCN on the right. The cascode rings lie on
# the input devices' rings. MCN takes its source on the odd strips, so its strips
# mirror MCP's.
set input_y 0.0
set cascode_y 7.07
set branch_x 13.0
set gate_line 25.0
set vdd_line 20.0
set sc_bar [list -5.8 -5.2]
foreach side {-1 1} {
    set cx [expr {$side * $branch_x}]
    place_cell $input_cell $cx $input_y
    place_cell $cascode_cell $cx $cascode_y
    set outer_gate [expr {$side * ($gate_line + 0.3)}]
    set outer_vdd [expr {$side * ($vdd_line + 0.3)}]
    set x1 [expr {$side < 0 ? $outer_gate : ""}]
    set x2 [expr {$side > 0 ? $outer_gate : ""}]

    # input device: drain above, source below, gate bars out to the gate line
    strip_bus $cx 42 1 [expr {$input_y + 0.6}] [expr {$input_y + 2.6}]
    strip_bus $cx 42 0 [expr {$input_y - 2.6}] [expr {$input_y - 0.6}]
    set gate_top [gate_bar $cx $input_y 42 6.0 1 $x1 $x2]
    set gate_bottom [gate_bar $cx $input_y 42 6.0 -1 $x1 $x2]
    set gx [expr {$side * $gate_line}]
    draw_via via2 $gx $gate_top 0.4 0.28
    draw_via via2 $gx $gate_bottom 0.4 0.28

    # cascode gates: MCP on VM, MCN on VBI
    set source_parity [expr {$side < 0 ? 0 : 1}]
    strip_bus $cx 21 [expr {1 - $source_parity}] [expr {$cascode_y + 0.6}] [expr {$cascode_y + 2.2}]
    strip_bus $cx 21 $source_parity [expr {$cascode_y - 2.2}] [expr {$cascode_y - 0.6}]
    set x1 [expr {$side < 0 ? $outer_vdd : ""}]
    set x2 [expr {$side > 0 ? $outer_vdd : ""}]
    set cascode_top [gate_bar $cx $cascode_y 21 5.0 1 $x1 $x2]
    set cascode_bottom [gate_bar $cx $cascode_y 21 5.0 -1 $x1 $x2]
    set vx [expr {$side * $vdd_line}]
    draw_via via2 $vx $cascode_top 0.4 0.28
    draw_via via2 $vx $cascode_bottom 0.4 0.28
    set bias_y [expr {$side < 0 ? $vm_y : $vbi_y}]
    paint_rect m3 [expr {$vx - 0.3}] [expr {$cascode_bottom - 0.3}] [expr {$vx + 0.3}] [expr {$bias_y + 0.3}]
    draw_via via2 $vx $bias_y 0.4 0.4

    # XP and XN: input drain up to cascode source
    foreach dx {-4 0 4} {
        set x [expr {$cx + $dx}]
        paint_rect m3 [expr {$x - 0.3}] [expr {$input_y + 0.9}] [expr {$x + 0.3}] [expr {$cascode_y - 0.8}]
        draw_via via2 $x [expr {$input_y + 1.6}] 0.4 1.2
        draw_via via2 $x [expr {$cascode_y - 1.4}] 0.4 1.0
    }

    # INJ and INJD: cascode drain up to the top edge as a matched pair
    foreach dx {-2 2} {
        set x [expr {$cx + $dx}]
        paint_rect m3 [expr {$x - 0.3}] [expr {$cascode_y + 0.8}] [expr {$x + 0.3}] $top_edge
        draw_via via2 $x [expr {$cascode_y + 1.4}] 0.4 1.0
    }
    paint_rect m3 [expr {$cx - 2.3}] [expr {$top_edge - 0.8}] [expr {$cx + 2.3}] $top_edge
    draw_pin [expr {$side < 0 ? "INJ" : "INJD"}] m3 [expr {$cx - 2.3}] [expr {$top_edge - 0.8}] [expr {$cx + 2.3}] $top_edge

    # input sources: VSS on the left straight to the rail, SC on the right to its bar
    foreach dx {-8 -4 0 4 8} {
        set x [expr {$cx + $dx}]
        draw_via via2 $x [expr {$input_y - 1.6}] 0.4 1.2
        if {$side < 0} {
            paint_rect m3 [expr {$x - 0.3}] [expr {[lindex $vss_rail 0] + 0.05}] [expr {$x + 0.3}] [expr {$input_y - 0.9}]
            draw_via via2 $x -7.0 0.4 0.5
        } else {
            paint_rect m3 [expr {$x - 0.3}] [lindex $sc_bar 0] [expr {$x + 0.3}] [expr {$input_y - 0.9}]
        }
    }
}

# gate lines: G down to CB on the left, GC up to the bias on the right
paint_rect m3 [expr {-$gate_line - 0.3}] [lindex $sc_bar 0] [expr {-$gate_line + 0.3}] 3.6
paint_rect m3 [expr {$gate_line - 0.3}] -3.6 [expr {$gate_line + 0.3}] 20.8
draw_via via3 $gate_line 20.5 0.4 0.4
set gc_x 94.0
paint_rect m4 [expr {$gate_line - 0.5}] 20.0 [expr {$gc_x + 0.5}] 21.0

# the rings of all four meet at the centre and go down to the rail
foreach x {-2.35 2.35} {
    draw_via mcon $x $input_y 0.17 5.4
}
paint_rect m1 -2.45 -0.4 2.45 0.4
paint_rect m1 -0.3 [lindex $vss_rail 0] 0.3 0.4
draw_via via1 0.0 -7.0 0.26 0.5

paint_rect m3 4.5 [lindex $sc_bar 0] 30.3 [lindex $sc_bar 1]

# DC blocks side by side under the branches, RFIN on their bottom plates, which a
# metal3 band joins across the centre
set cb_x -30.0
set cb_y -29.4
set cbg_x 37.5
set cbg_y -36.9
place_cell $cb_cell $cb_x $cb_y
place_cell $cbg_cell $cbg_x $cbg_y
paint_rect m3 -9.2 -30.0 9.2 -12.6
draw_pin RFIN m3 -1.0 -26.0 1.0 -24.0

# CB top plate (G) up to the gate line, CBG top plate (SC) up to the SC bar
paint_rect m4 [expr {-$gate_line - 0.5}] -10.1 [expr {-$gate_line + 0.5}] -5.2
draw_via via3 -$gate_line -5.5 0.4 0.4
paint_rect m4 12.5 -10.1 13.5 -5.2
draw_via via3 13.0 -5.5 0.4 0.4

# Termination: RT1 and RT2 side by side between the DC blocks, VSS ends up to the
# rail, RFIN ends down to the band
set term_y -11.5
place_cell $term_cell 0 $term_y
paint_rect m1 -5.95 [expr {$term_y + 0.45}] 5.95 [expr {$term_y + 2.495}]
paint_rect m1 -5.95 [expr {$term_y - 2.495}] 5.95 [expr {$term_y - 0.45}]
draw_via via1 0.0 [expr {$term_y + 1.5}] 10.0 0.5
paint_rect m2 -5.0 [expr {$term_y + 1.1}] 5.0 [lindex $vss_rail 1]
paint_rect m1 -3.0 [expr {$term_y + 1.5}] 3.0 [expr {$term_y + 3.3}]
draw_via mcon 0.0 [expr {$term_y + 3.12}] 5.0 0.17
draw_via via1 0.0 [expr {$term_y - 1.5}] 10.0 0.5
draw_via via2 0.0 [expr {$term_y - 1.5}] 10.0 0.5

# RB on its side between the gate line and MR, G end right, VBN end left
set rb_x -50.5
set rb_y 0.0
set rb_end 21.0
place_cell $rb_cell $rb_x $rb_y 90
draw_via via1 [expr {$rb_x + $rb_end}] $rb_y 0.26 0.26
paint_rect m2 [expr {$rb_x + $rb_end - 0.2}] [expr {$rb_y - 0.2}] [expr {-$gate_line + 0.3}] [expr {$rb_y + 0.2}]
draw_via via2 -$gate_line $rb_y 0.4 0.28
draw_via via1 [expr {$rb_x - $rb_end}] $rb_y 0.26 0.26
draw_via mcon -50.0 [expr {$rb_y - 0.74}] 2.0 0.17
paint_rect m1 -50.3 [lindex $vss_rail 0] -49.7 [expr {$rb_y - 0.6}]
draw_via via1 -50.0 -7.0 0.26 0.5

# MR with its cascode replica MRC on top, rings shared: gates on VBN round the
# left side, drain DR up to MRC's source in metal3
set mr_x -76.5
set mr_y 0.0
set mrc_y 7.07
place_cell $bias_n_cell $mr_x $mr_y
place_cell $replica_cascode_cell $mr_x $mrc_y
ring_tie $mr_x $mr_y 2 6.0
strip_bus $mr_x 2 0 [expr {$mr_y - 2.6}] [expr {$mr_y - 0.6}]
paint_rect m2 [expr {$mr_x + 0.28}] [lindex $vss_rail 0] [expr {$mr_x + 0.68}] [expr {$mr_y - 0.6}]
gate_bar $mr_x $mr_y 2 6.0 1 -78.4 -74.3
gate_bar $mr_x $mr_y 2 6.0 -1 -78.4
paint_rect m2 -78.4 [expr {$mr_y - 3.475}] -78.0 [expr {$mr_y + 3.475}]

draw_via via1 $mr_x [expr {$mr_y + 1.5}] 0.26 0.26
draw_via via2 $mr_x [expr {$mr_y + 1.5}] 0.4 0.4
set dr_x [expr {$mr_x - 0.22}]
paint_rect m3 [expr {$mr_x - 0.45}] [expr {$mr_y + 1.2}] [expr {$mr_x + 0.2}] [expr {$mrc_y - 0.77}]
draw_via via1 $dr_x [expr {$mrc_y - 1.07}] 0.26 0.26
draw_via via2 $dr_x [expr {$mrc_y - 1.07}] 0.4 0.4

# MRC: drain on VBN, gate up to the VM line
draw_via via1 [expr {$mr_x + 0.22}] [expr {$mrc_y + 0.93}] 0.26 0.26
paint_rect m2 [expr {$mr_x + 0.02}] [expr {$mrc_y + 0.73}] -74.3 [expr {$mrc_y + 1.13}]
set mrc_gate [gate_bar $mr_x $mrc_y 1 5.0 1]
paint_rect m1 [expr {$mr_x - 0.2}] [expr {$mrc_y - 2.89}] [expr {$mr_x + 0.2}] [expr {$mrc_y - 2.66}]
paint_rect m2 [expr {$mr_x - 0.2}] $mrc_gate [expr {$mr_x + 0.2}] [expr {$vm_y + 0.3}]

# VBN: MR's gates, MRC, RB, CD and up to the VBN line
paint_rect m2 -74.7 [expr {$mr_y + 1.3}] [expr {$rb_x - $rb_end + 0.2}] [expr {$mr_y + 1.7}]
paint_rect m2 [expr {$rb_x - $rb_end - 0.2}] [expr {$rb_y - 0.2}] [expr {$rb_x - $rb_end + 0.2}] [expr {$mr_y + 1.7}]
paint_rect m2 -74.7 [expr {$mr_y + 1.3}] -74.3 [lindex $vbn_line 1]

# Level shift over the lines: RS from VBN to VM, RA from VM to VBI
set shift_y 30.5
set rs_x -55.0
set rs_end 18.0
set ra_x -26.0
set ra_end 7.0
place_cell $rr_cell $rs_x $shift_y 90
place_cell $ra_cell $ra_x $shift_y 90
foreach x [list [expr {$rs_x - $rs_end}] [expr {$rs_x + $rs_end}] [expr {$ra_x - $ra_end}] [expr {$ra_x + $ra_end}]] {
    draw_via via1 $x $shift_y 0.26 0.26
}
paint_rect m2 [expr {$rs_x + $rs_end - 0.2}] [expr {$shift_y - 0.2}] [expr {$ra_x - $ra_end + 0.2}] [expr {$shift_y + 0.2}]
foreach {x y} [list [expr {$rs_x - $rs_end}] [expr {[lindex $vbn_line 0] + 0.3}] -35.0 $vm_y [expr {$ra_x + $ra_end}] $vbi_y] {
    draw_via via2 $x $shift_y 0.4 0.4
    paint_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$shift_y + 0.3}]
    draw_via via2 $x $y 0.4 0.4
}
draw_pin VBI m2 -1.0 [expr {$vbi_y - 0.3}] 1.0 [expr {$vbi_y + 0.3}]

# RS and RA rings joined under the bodies and taken down to the VSS rail in metal3
set ring_y [expr {$shift_y - 0.74}]
draw_via mcon $rs_x $ring_y 2.0 0.17
draw_via mcon $ra_x $ring_y 2.0 0.17
paint_rect m1 [expr {$rs_x - 1.1}] [expr {$ring_y - 0.15}] [expr {$ra_x + 1.1}] [expr {$ring_y + 0.15}]
draw_via via1 -45.0 $ring_y 0.26 0.26
draw_via via2 -45.0 $ring_y 0.4 0.4
paint_rect m3 -45.3 [expr {[lindex $vss_rail 0] + 0.1}] -44.7 [expr {$ring_y + 0.3}]
draw_via via2 -45.0 -7.0 0.4 0.5

# CM and CK under CD: bottom plates to a VSS line down the left edge, top
# plates up the edge in metal4 to VM and VBI
set cm_y -45.4
set ck_y -70.4
place_cell $cd_cell -64.86 $cm_y
place_cell $cd_cell -64.86 $ck_y
paint_rect m2 -78.0 [expr {$ck_y - 0.5}] -77.0 [lindex $vss_rail 1]
foreach {y edge_x net_y} [list $cm_y -80.0 $vm_y $ck_y -82.0 $vbi_y] {
    paint_rect m3 -77.8 [expr {$y - 0.5}] -76.5 [expr {$y + 0.5}]
    draw_via via2 -77.5 $y 0.4 0.6
    set tab_y [expr {$y + 5.0}]
    paint_rect m4 [expr {$edge_x - 0.5}] [expr {$tab_y - 0.5}] -75.5 [expr {$tab_y + 0.5}]
    paint_rect m4 [expr {$edge_x - 0.5}] [expr {$tab_y - 0.5}] [expr {$edge_x + 0.5}] [expr {$net_y + 0.3}]
    paint_rect m3 [expr {$edge_x - 0.3}] [expr {$net_y - 0.3}] [expr {$edge_x + 0.3}] [expr {$net_y + 0.3}]
    draw_via via3 $edge_x $net_y 0.4 0.4
    draw_via via2 $edge_x $net_y 0.4 0.4
}

# CD on the left of CB: top plate up to VBN, bottom plate up to the rail
set cd_x -64.86
set cd_y -20.4
place_cell $cd_cell $cd_x $cd_y
paint_rect m4 -73.5 -10.1 -72.5 -3.7
paint_rect m3 -73.35 -4.35 -72.65 -3.65
draw_via via3 -73.0 -4.0 0.4 0.4
draw_via via2 -73.0 -4.0 0.4 0.4
paint_rect m2 -73.2 -4.3 -72.8 [expr {$mr_y + 1.7}]
paint_rect m3 -64.0 -9.3 -56.0 [lindex $vss_rail 1]
draw_via via2 -60.0 -7.0 7.0 0.5

# RDC on its side right of the CG branch: SC end left, VSS end right
set rdc_x 48.0
set rdc_y 7.6
set rdc_half 13.0
place_cell $rdc_cell $rdc_x $rdc_y 90
foreach {x net} {30.0 SC 66.0 VSS} {
    paint_rect m1 [expr {$x - 1.05}] [expr {$rdc_y - $rdc_half}] [expr {$x + 1.05}] [expr {$rdc_y + $rdc_half}]
    draw_via via1 $x $rdc_y 0.26 [expr {2 * $rdc_half - 0.4}]
}
paint_rect m2 29.6 [lindex $sc_bar 0] 30.4 20.6
draw_via via2 30.0 -5.5 0.4 0.4
paint_rect m2 65.6 [lindex $vss_rail 0] 66.4 20.6
paint_rect m1 67.0 [expr {$rdc_y - $rdc_half}] 67.75 [expr {$rdc_y + $rdc_half}]
draw_via mcon 67.645 $rdc_y 0.17 24.0

# Bias of the common gate: MPD over MRNC and MRN makes PB, MPM over MRG makes GC
set left_x 80.0
set right_x 90.0
set p_y 14.0
set n_y 3.0
set mrnc_x 72.0
place_cell $mpd_cell $left_x $p_y
place_cell $mpm_cell $right_x $p_y
place_cell $bias_n_cell $left_x $n_y
place_cell $bias_n_cell $right_x $n_y
place_cell $replica_cascode_cell $mrnc_x $n_y

# pfets: sources to the ring and up to the VDD rail, drains joined on metal2,
# PB on the top gate pads of both
foreach {x nf} [list $left_x 5 $right_x 4] {
    ring_tie $x $p_y $nf 4.0 1.29
    strip_bus $x $nf 0 [expr {$p_y + 0.3}] [expr {$p_y + 1.7}] 1.29
    paint_rect m2 [expr {$x - 0.3}] [expr {$p_y + 0.3}] [expr {$x + 0.3}] [lindex $vdd_rail 1]
    for {set j 1} {$j <= $nf} {incr j 2} {
        draw_via via1 [strip_x $x $nf $j 1.29] [expr {$p_y - 1.0}] 0.26 0.26
    }
}
paint_rect m2 [expr {$mrnc_x - 1.7}] [expr {$p_y - 1.2}] [expr {[strip_x $left_x 5 5 1.29] + 0.2}] [expr {$p_y - 0.8}]
paint_rect m2 [expr {[strip_x $right_x 4 1 1.29] - 0.2}] [expr {$p_y - 1.2}] [expr {[strip_x $right_x 4 3 1.29] + 0.2}] [expr {$p_y - 0.8}]
paint_rect m1 [expr {[finger_x $left_x 5 0 1.29] - 0.48}] [expr {$p_y + 2.205}] [expr {[finger_x $right_x 4 3 1.29] + 0.48}] [expr {$p_y + 2.435}]
for {set j 1} {$j <= 5} {incr j 2} {
    set x [strip_x $left_x 5 $j 1.29]
    paint_rect m1 [expr {$x - 0.115}] [expr {$p_y + 1.9}] [expr {$x + 0.115}] [expr {$p_y + 2.3}]
}

# MRN: drain NR across to MRNC, source to the rail, gate pads out to the VBN drop
set vbn_x 76.0
ring_tie $left_x $n_y 2 6.0
strip_bus $left_x 2 0 [expr {$n_y - 2.6}] [expr {$n_y - 0.6}]
paint_rect m2 [expr {$left_x - 0.3}] [lindex $vss_rail 0] [expr {$left_x + 0.3}] [expr {$n_y - 0.6}]
draw_via via1 $left_x [expr {$n_y + 1.5}] 0.26 0.26
paint_rect m2 [expr {$mrnc_x + 0.02}] [expr {$n_y + 1.3}] [expr {$left_x + 0.2}] [expr {$n_y + 1.7}]

# MRNC: source NR, drain PB round the left and up to MPD, gate up to the VM
# line, ring tied across to MRN's
draw_via via1 [expr {$mrnc_x + 0.22}] [expr {$n_y + 1.5}] 0.26 0.26
draw_via via1 [expr {$mrnc_x - 0.22}] [expr {$n_y - 1.5}] 0.26 0.26
paint_rect m2 [expr {$mrnc_x - 1.7}] [expr {$n_y - 1.7}] [expr {$mrnc_x - 0.02}] [expr {$n_y - 1.3}]
paint_rect m2 [expr {$mrnc_x - 1.7}] [expr {$n_y - 1.7}] [expr {$mrnc_x - 1.3}] [expr {$p_y - 0.8}]
set mrnc_gate [gate_bar $mrnc_x $n_y 1 5.0 1]
paint_rect m1 [expr {$mrnc_x - 0.2}] [expr {$n_y - 2.89}] [expr {$mrnc_x + 0.2}] [expr {$n_y - 2.66}]
draw_via via2 $mrnc_x $mrnc_gate 0.4 0.28
paint_rect m3 [expr {$mrnc_x - 0.3}] [expr {$mrnc_gate - 0.3}] [expr {$mrnc_x + 0.3}] [expr {$vm_y + 0.3}]
draw_via via2 $mrnc_x $vm_y 0.4 0.4
draw_via mcon [expr {$mrnc_x + 0.79}] [expr {$n_y + 2.0}] 0.17 0.6
draw_via mcon [expr {$left_x - 1.05}] [expr {$n_y + 2.0}] 0.17 0.6
paint_rect m1 [expr {$mrnc_x + 0.69}] [expr {$n_y + 1.8}] [expr {$left_x - 0.95}] [expr {$n_y + 2.2}]
paint_rect m1 [expr {$left_x + 0.1}] [expr {$n_y + 3.16}] [expr {$left_x + 2.2}] [expr {$n_y + 3.39}]
draw_via via1 [expr {$left_x + 2.0}] [expr {$n_y + 3.275}] 0.26 0.26
draw_via via2 [expr {$left_x + 2.0}] [expr {$n_y + 3.275}] 0.4 0.4
paint_rect m3 [expr {$vbn_x - 0.3}] [expr {$n_y + 2.975}] [expr {$left_x + 2.3}] [expr {$n_y + 3.575}]
paint_rect m1 [expr {$vbn_x - 0.2}] [expr {$n_y - 3.39}] [expr {$left_x - 0.1}] [expr {$n_y - 3.16}]
draw_via via1 $vbn_x [expr {$n_y - 3.275}] 0.26 0.26
draw_via via2 $vbn_x [expr {$n_y - 3.275}] 0.4 0.4
paint_rect m3 [expr {$vbn_x - 0.3}] [expr {$n_y - 3.6}] [expr {$vbn_x + 0.3}] [lindex $vbn_line 1]
draw_via via2 $vbn_x [expr {([lindex $vbn_line 0] + [lindex $vbn_line 1]) / 2}] 0.4 0.4

# MRG: diode on GC, drain strip run into both gate pads, ring to MRN's ring
paint_rect m1 [expr {$right_x - 0.115}] [expr {$n_y + 2.95}] [expr {$right_x + 0.115}] [expr {$n_y + 3.39}]
paint_rect m1 [expr {$right_x - 0.115}] [expr {$n_y - 3.39}] [expr {$right_x + 0.115}] [expr {$n_y - 2.95}]
draw_via mcon [expr {$left_x + 1.05}] [expr {$n_y - 2.0}] 0.17 0.6
draw_via mcon [expr {$right_x - 1.05}] [expr {$n_y - 2.0}] 0.17 0.6
paint_rect m1 [expr {$left_x + 0.95}] [expr {$n_y - 2.2}] [expr {$right_x - 0.95}] [expr {$n_y - 1.8}]
draw_via via1 $right_x [expr {$n_y + 1.5}] 0.26 0.26
paint_rect m2 [expr {$right_x - 0.2}] [expr {$n_y + 1.3}] [expr {$right_x + 0.2}] [expr {$p_y - 0.8}]
paint_rect m2 [expr {$right_x - 0.2}] 8.8 [expr {$gc_x + 0.2}] 9.2
draw_via via2 $gc_x 9.0 0.4 0.4
strip_bus $right_x 2 0 [expr {$n_y - 2.6}] [expr {$n_y - 0.6}]

# RR on its side under the bias, SR end left under MRG, VSS end right
set rr_x 106.0
set rr_y -3.5
set rr_end 18.0
place_cell $rr_cell $rr_x $rr_y 90
paint_rect m2 88.6 [expr {$rr_y - 0.3}] [expr {$right_x - 0.3}] [expr {$n_y - 0.6}]
draw_via via1 88.85 $rr_y 0.26 0.26
draw_via via1 [expr {$rr_x + $rr_end}] $rr_y 0.26 0.26
paint_rect m2 [expr {$rr_x + $rr_end - 0.2}] [lindex $vss_rail 0] [expr {$rr_x + $rr_end + 0.2}] [expr {$rr_y + 0.2}]
paint_rect m1 [expr {$rr_x + $rr_end}] [expr {$rr_y - 0.125}] [expr {$rr_x + 19.75}] [expr {$rr_y + 0.125}]
draw_via mcon [expr {$rr_x + 19.645}] $rr_y 0.17 1.0

# CG under the bias: top plate up to the GC line, bottom plate up to the rail
set cg_x 91.5
set cg_y -31.9
place_cell $cg_cell $cg_x $cg_y
paint_rect m3 [expr {$gc_x - 0.3}] -5.3 [expr {$gc_x + 0.3}] 20.8
draw_via via3 $gc_x 20.5 0.4 0.4
paint_rect m4 [expr {$gc_x - 0.5}] -10.1 [expr {$gc_x + 0.5}] -4.7
draw_via via3 $gc_x -5.0 0.4 0.4
paint_rect m3 70.0 -9.3 85.0 [lindex $vss_rail 1]
draw_via via2 77.5 -7.0 13.0 0.5

draw_pin VDD m2 -1.0 [lindex $vdd_rail 0] 1.0 [lindex $vdd_rail 1]
draw_pin VSS m2 -1.0 [lindex $vss_rail 0] 1.0 [lindex $vss_rail 1]

write_cell pufra_inj

##################################################################
# pufra_trim
##################################################################

load scratch
# MIM side of each bit's units, and of the dummies
set unit_sizes {0 2.38 1 2.21 2 2.12 3 2.15 4 2.10 5 2.16 6 2.19 C 2.38}
set unit_size [tcl::mathfunc::max {*}[dict values $unit_sizes]]
set sheet_half [expr {[tcl::mathfunc::min {*}[dict values $unit_sizes]] / 2.0 - 0.1}]
set pull_w 0.42
set pull_l 1
# bit: switch width, fingers
set switch_sizes {0 {2.3 1} 1 {4.6 1} 2 {9.2 2} 3 {18.4 4} 4 {36.8 8} 5 {73.6 16} 6 {147.2 32}}
set pull_n_cell [kit_device sky130_fd_pr__nfet_01v8 w $pull_w l $pull_l nf 1 guard 1]
set pull_p_cell [kit_device sky130_fd_pr__pfet_01v8 w $pull_w l $pull_l nf 1 guard 1]

start_cell pufra_trim

# MIM unit: the capacitor, its top-plate contact and metal4, and its own metal3 plate
proc mim_unit {x y size} {
    set half [expr {$size / 2.0}]
    paint_rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_rect m3 [expr {$x - $half - 0.2}] [expr {$y - $half - 0.2}] [expr {$x + $half + 0.2}] [expr {$y + $half + 0.2}]
    set inner [expr {$half - 0.2}]
    paint_rect mimcc [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    paint_rect m4 [expr {$x - $inner - 0.005}] [expr {$y - $inner - 0.005}] [expr {$x + $inner + 0.005}] [expr {$y + $inner + 0.005}]
}

# via1 on a strip, with the wider metal1 enclosure toward dir (-1 or 1) only,
# for strips too close for the kit's drawing
proc via1_tight {x y dir} {
    set_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    paint_rect m1 [expr {$x + $dir * 0.16}] [expr {$y - 0.16}] [expr {$x - $dir * 0.13}] [expr {$y + 0.16}]
}

# metal3 pad under a via stack, for the metal3 minimum area
proc m3_pad {x y} {
    paint_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Array of each half: 14 rows by 13 columns, the outer ring dummies. Rows come in
# pairs about a channel of metal2 tracks, one for each bit and one for the half's
# own tank node, and each unit reaches its track with a metal3 tail from its
# bottom plate at the side of its column. Both halves have the tank node on the
# top plates, so their switch nodes see the same plate.
set rows 14
set columns 13
# the bottom plates keep 1.2 um apart (capm.2b)
set column_pitch [expr {$unit_size + 1.65}]
# Coupling between two bits' switch nodes moves with the other bits' states and
# bends the binary steps, so a track of the half's own tank node lies between
# every two bit tracks. Its coupling counts with the bit's units at every code.
set track_pitch 0.6
set track_nets {C 6 C 5 C 4 C 3 C 2 C 1 C 0}
set plate_half [expr {$unit_size / 2.0 + 0.2}]
# unrelated metal3 keeps 1.34 um from a MIM (capm.11), a via pad reaches 0.25 um past its track
set track_clear [expr {1.34 + 0.25}]
set channel [expr {2 * $track_clear + $track_pitch * ([llength $track_nets] - 1)}]
set pair_pitch [expr {2 * $unit_size + $channel + 1.6}]
set tail_offset 0.7

proc row_y {r} {
    global pair_pitch unit_size channel
    set pair [expr {$r / 2}]
    set y [expr {-$pair * $pair_pitch}]
    if {$r % 2} { set y [expr {$y - $unit_size - $channel}] }
    return $y
}

proc track_at {pair index} {
    global unit_size track_clear track_pitch
    set y [row_y [expr {2 * $pair}]]
    return [expr {$y - $unit_size / 2.0 - $track_clear - $track_pitch * $index}]
}

proc track_y {pair net} {
    global track_nets
    return [track_at $pair [lsearch $track_nets $net]]
}

# Common centroid: each core position is paired with its point reflection, and
# the pairs, from the centre out, go to the bit furthest behind its share. Bit 0
# shares the centre pair with a dummy, and the two outermost pairs are dummies.
set core_positions {}
for {set r 1} {$r < $rows - 1} {incr r} {
    for {set c 1} {$c < $columns - 1} {incr c} {
        lappend core_positions [list $r $c]
    }
}
set centre_y [expr {([row_y 1] + [row_y [expr {$rows - 2}]]) / 2.0}]
set pairs {}
set paired {}
foreach position $core_positions {
    lassign $position r c
    set mate [list [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]]
    if {[lsearch -exact $paired $position] >= 0} continue
    lappend paired $position $mate
    set distance [expr {hypot([row_y $r] - $centre_y, ($c - ($columns - 1) / 2.0) * $column_pitch)}]
    lappend pairs [list $position $mate $distance]
}
set pairs [lsort -real -index 2 $pairs]

set unit_net [dict create]
set centre [lindex $pairs 0]
dict set unit_net [lindex $centre 0] 0
foreach outer [lrange $pairs end-1 end] {
    dict set unit_net [lindex $outer 0] C
    dict set unit_net [lindex $outer 1] C
}
set share [dict create 1 1 2 2 3 4 4 8 5 16 6 32]
set given [dict create 1 0 2 0 3 0 4 0 5 0 6 0]
foreach pair [lrange $pairs 1 end-2] {
    set best ""
    foreach net [dict keys $share] {
        if {[dict get $given $net] >= [dict get $share $net]} continue
        set behind [expr {([dict get $given $net] + 0.5) / [dict get $share $net]}]
        if {$best eq "" || $behind < $best_behind} {
            set best $net
            set best_behind $behind
        }
    }
    dict incr given $best
    dict set unit_net [lindex $pair 0] $best
    dict set unit_net [lindex $pair 1] $best
}

# Centre column, from the middle out on each side: the switches under the T
# lines, a VSS strap, the pull-up, the pull-down, then the trunks (bits, then
# the tank node) and the array.
set widest 0
dict for {bit size} $switch_sizes {
    lassign $size w nf
    set widest [expr {max($widest, [strip_x 0 $nf $nf [expr {$nf == 1 ? 0.44 : 0.48}]])}]
}
set pull_strip [expr {($pull_l + 0.29) / 2.0}]
set pull_gate_x [expr {$pull_strip + 1.105}]
set strap_x [expr {$widest + 1.2}]
set up_x [expr {$strap_x + 0.55 + $pull_strip + 0.835}]
set down_x [expr {$up_x + $pull_gate_x + 0.65 + $pull_strip + 0.78}]
set first_trunk [expr {$down_x + $pull_gate_x + 0.9}]
set trunk_pitch 1.2
# VSS trunks between the bits' trunks
set trunk_order {0 V0 1 V1 2 V2 3 V3 4 V4 5 V5 6 C}
proc trunk_x {net} {
    global first_trunk trunk_pitch trunk_order
    return [expr {$first_trunk + $trunk_pitch * [lsearch $trunk_order $net]}]
}
set array_x [expr {[trunk_x C] + 0.3 + 1.34 + $unit_size / 2.0 + 0.1}]
proc column_x {c} {
    global array_x column_pitch columns
    return [expr {$array_x + $column_pitch * ($columns - 1 - $c)}]
}

# bit, then the pair of rows whose channel carries its slice on the bit's own
# track: the small bits in the middle, next to their units, so that their
# trunks stay short
set slice_pair {0 3 1 2 2 4 3 1 4 5 5 0 6 6}

# A track runs only as far as the last unit of its bit in the channel, and a
# trunk only over the channels that have its track, so that a small bit carries
# little wiring of its own.
set reach [dict create]
set trunk_ys [dict create]
foreach {bit pair} $slice_pair {
    dict lappend trunk_ys $bit [track_y $pair $bit]
}
foreach side {-1 1} {
    set far_x [expr {$side * ([column_x 0] + $unit_size / 2.0 + 0.2)}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $r]
        set pair [expr {$r / 2}]
        set upper [expr {$r % 2 == 0}]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$side * [column_x $c]}]
            set net C
            if {[dict exists $unit_net [list $r $c]]} { set net [dict get $unit_net [list $r $c]] }
            set size [dict get $unit_sizes $net]
            mim_unit $x $y $size
            set tail [expr {$x + $side * ($upper ? -$tail_offset : $tail_offset)}]
            set track [track_y $pair $net]
            set plate_edge [expr {$upper ? $y - $size / 2.0 - 0.2 : $y + $size / 2.0 + 0.2}]
            paint_rect m3 [expr {$tail - 0.2}] $plate_edge [expr {$tail + 0.2}] [expr {$track + ($upper ? -0.2 : 0.2)}]
            draw_via via2 $tail $track 0.3 0.3
            set key [list $pair $net]
            if {![dict exists $reach $key] || abs($tail) > [dict get $reach $key]} { dict set reach $key [expr {abs($tail)}] }
        }

        # the tank node: the row's top plates under a metal4 sheet to its trunk
        set trunk [expr {$side * [trunk_x C]}]
        paint_rect m4 $far_x [expr {$y - $sheet_half}] [expr {$trunk - $side * 0.3}] [expr {$y + $sheet_half}]
        draw_via via3 $trunk $y 0.4 0.6
    }

    # channel tracks, each out to its trunk
    for {set pair 0} {$pair < $rows / 2} {incr pair} {
        set index 0
        foreach net $track_nets {
            set y [track_at $pair $index]
            incr index
            if {$net eq "V"} {
                set net V5
                set end [expr {$far_x + $side * 0.2}]
            } elseif {$net eq "C"} {
                set end [expr {$far_x + $side * 0.2}]
            } elseif {[dict exists $reach [list $pair $net]]} {
                set end [expr {$side * ([dict get $reach [list $pair $net]] + 0.2)}]
                if {$side > 0} { dict lappend trunk_ys $net $y }
            } else {
                continue
            }
            set trunk [expr {$side * [trunk_x $net]}]
            paint_rect m2 $end [expr {$y - 0.15}] [expr {$trunk - $side * 0.2}] [expr {$y + 0.15}]
            draw_via via2 $trunk $y 0.3 0.3
        }
    }
}

# trunks
set top_y [expr {[row_y 0] + $plate_half}]
set bottom_y [expr {[row_y [expr {$rows - 1}]] - $plate_half}]
foreach side {-1 1} {
    foreach net [lrange $trunk_order 0 end-1] {
        set x [expr {$side * [trunk_x $net]}]
        if {[string index $net 0] eq "V"} {
            paint_rect m3 [expr {$x - 0.3}] [expr {[track_at [expr {$rows / 2 - 1}] [llength $track_nets]] - 0.3}] [expr {$x + 0.3}] [expr {$top_y + 2.5}]
            continue
        }
        set ys [dict get $trunk_ys $net]
        paint_rect m3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
    set x [expr {$side * [trunk_x C]}]
    paint_rect m3 [expr {$x - 0.3}] $bottom_y [expr {$x + 0.3}] [expr {$top_y + 3.0}]
    draw_pin [expr {$side < 0 ? "OUTP" : "OUTN"}] m3 [expr {$x - 0.3}] [expr {$top_y + 2.0}] [expr {$x + 0.3}] [expr {$top_y + 3.0}]
}

# Slices: a switch, P's pull-down and pull-up on the left, N's on the right.
# The switch's P strips are the even ones, its N strips the odd ones, and both
# lines leave it on the slice's track. Its gate bars meet on a metal3 rail that
# takes the pulls' gates and meets the bit's T line, which runs on metal4.
set pull_gate_y [expr {$pull_w / 2.0 + 0.275}]
set pull_gate_y_p [expr {$pull_w / 2.0 + 0.32}]
set ring_y_n [expr {$pull_w / 2.0 + 0.785}]
set ring_y_p [expr {$pull_w / 2.0 + 0.83}]
set t_pitch 0.8
set slice_ys {}
foreach {bit pair} $slice_pair {
    lassign [dict get $switch_sizes $bit] w nf
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    set y0 [track_y $pair $bit]
    lappend slice_ys $y0
    set fw [expr {double($w) / $nf}]
    place_cell [kit_device sky130_fd_pr__nfet_01v8 w $fw l 0.15 nf $nf guard 1] 0 $y0
    set left [strip_x 0 $nf 0 $pitch]
    set right [strip_x 0 $nf $nf $pitch]

    # drains and sources
    if {$nf == 1} {
        via1_tight $left $y0 -1
        via1_tight $right $y0 1
        set p_start [expr {$left + 0.13}]
        set n_start [expr {$right - 0.13}]
    } else {
        set p_jog [expr {$left - 0.5}]
        set n_jog [expr {$right + 0.5}]
        strip_bus 0 $nf 0 [expr {$y0 + 0.4}] [expr {$y0 + $fw / 2.0 - 0.1}] $pitch [expr {$p_jog - 0.15}]
        strip_bus 0 $nf 1 [expr {$y0 - $fw / 2.0 + 0.1}] [expr {$y0 - 0.4}] $pitch "" [expr {$n_jog + 0.15}]
        paint_rect m2 [expr {$p_jog - 0.15}] [expr {$y0 - 0.18}] [expr {$p_jog + 0.15}] [expr {$y0 + 0.5}]
        paint_rect m2 [expr {$n_jog - 0.15}] [expr {$y0 - 0.5}] [expr {$n_jog + 0.15}] [expr {$y0 + 0.18}]
        set p_start [expr {$p_jog + 0.15}]
        set n_start [expr {$n_jog - 0.15}]
    }
    paint_rect m2 [expr {-[trunk_x $bit] - 0.2}] [expr {$y0 - 0.18}] $p_start [expr {$y0 + 0.18}]
    paint_rect m2 $n_start [expr {$y0 - 0.18}] [expr {[trunk_x $bit] + 0.2}] [expr {$y0 + 0.18}]
    draw_via via2 -[trunk_x $bit] $y0 0.3 0.3
    draw_via via2 [trunk_x $bit] $y0 0.3 0.3

    # gate: both bars, a metal3 jog between them in the middle, the rail on the lower bar
    set gate_top [gate_bar 0 $y0 $nf $fw 1]
    set gate_bottom [gate_bar 0 $y0 $nf $fw -1]
    draw_via via2 0 $gate_top 0.3 0.3
    draw_via via2 0 $gate_bottom 0.3 0.3
    paint_rect m3 -0.2 $gate_bottom 0.2 $gate_top
    set rail_end [expr {$down_x + $pull_gate_x + 0.2}]
    paint_rect m3 -$rail_end [expr {$gate_bottom - 0.2}] $rail_end [expr {$gate_bottom + 0.2}]
    set tx [expr {($bit - 3) * $t_pitch}]
    draw_via via3 $tx $gate_bottom 0.4 0.4
    paint_rect m4 [expr {$tx - 0.2}] [expr {$bottom_y - 3.0}] [expr {$tx + 0.2}] [expr {$gate_bottom + 0.2}]
    draw_pin T$bit m4 [expr {$tx - 0.2}] [expr {$bottom_y - 3.0}] [expr {$tx + 0.2}] [expr {$bottom_y - 2.0}]

    # ring to the VSS strap on each side
    foreach side {-1 1} {
        set ring [expr {$side * ([strip_x 0 $nf $nf $pitch] + 0.57)}]
        paint_rect m1 [expr {min($ring, $side * $strap_x)}] [expr {$y0 - 0.2}] [expr {max($ring, $side * $strap_x)}] [expr {$y0 + 0.2}]
        draw_via mcon $ring $y0 0.17 0.17
    }

    # Pulls: the drain is the inner strip, on the line; the source is tied to the
    # ring, the ring goes up to its supply line in metal4, and the gate pad runs
    # out past the ring and down to the rail.
    foreach side {-1 1} {
        foreach {kind x} [list p $up_x n $down_x] {
            set cx [expr {$side * $x}]
            set cy [expr {$y0 - 0.08}]
            if {$kind eq "p"} {
                place_cell $pull_p_cell $cx $cy
                set gate_y [expr {$cy - $pull_gate_y_p}]
                set ring_top [expr {$cy + $ring_y_p}]
            } else {
                place_cell $pull_n_cell $cx $cy
                set gate_y [expr {$cy - $pull_gate_y}]
                set ring_top [expr {$cy + $ring_y_n}]
            }
            set drain [expr {$cx - $side * $pull_strip}]
            via1_tight $drain $cy [expr {-$side}]
            paint_rect m1 [expr {$drain - 0.16}] [expr {$cy - 0.13}] [expr {$drain + 0.16}] [expr {$cy + 0.13}]
            paint_rect m2 [expr {$drain - 0.16}] [expr {$cy - 0.16}] [expr {$drain + 0.16}] [expr {$y0 + 0.18}]

            set outer [expr {$cx + $side * $pull_strip}]
            set ring [expr {$outer + $side * 0.57}]
            paint_rect m1 [expr {$ring - $side * 0.1}] [expr {$cy - 0.2}] $outer [expr {$cy + 0.2}]
            draw_via mcon $ring $cy 0.17 0.17

            set gx [expr {$cx + $side * $pull_gate_x}]
            paint_rect m1 $gx [expr {$gate_y - 0.115}] [expr {$cx - $side * ($pull_l / 2.0 - 0.02)}] [expr {$gate_y + 0.115}]
            draw_via via1 $gx $gate_y 0.26 0.26
            draw_via via2 $gx $gate_y 0.3 0.3
            m3_pad $gx $gate_y
            paint_rect m3 [expr {$gx - 0.2}] [expr {$gate_bottom - 0.2}] [expr {$gx + 0.2}] [expr {$gate_y + 0.175}]

            draw_via mcon $cx $ring_top 0.17 0.17
            draw_via via1 $cx $ring_top 0.26 0.26
            draw_via via2 $cx $ring_top 0.3 0.3
            draw_via via3 $cx $ring_top 0.4 0.4
            m3_pad $cx $ring_top
        }
    }
}

# supplies: metal4 lines over the pulls, joined by metal3 bars over the array's top
set lowest [expr {[tcl::mathfunc::min {*}$slice_ys] - 0.08 + $ring_y_n - 0.3}]
set vdd_y [expr {$top_y + 1.0}]
set vss_y [expr {$top_y + 2.2}]
foreach side {-1 1} {
    set x [expr {$side * $up_x}]
    paint_rect m4 [expr {$x - 0.3}] $lowest [expr {$x + 0.3}] [expr {$vdd_y + 0.3}]
    draw_via via3 $x $vdd_y 0.4 0.4
    set x [expr {$side * $down_x}]
    paint_rect m4 [expr {$x - 0.3}] $lowest [expr {$x + 0.3}] [expr {$vss_y + 0.3}]
    draw_via via3 $x $vss_y 0.4 0.4
    set x [expr {$side * $strap_x}]
    paint_rect m1 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$slice_ys] - 0.3}] [expr {$x + 0.15}] [expr {$vss_y + 0.2}]
    draw_via via1 $x $vss_y 0.26 0.26
    draw_via via2 $x $vss_y 0.3 0.3
}
paint_rect m3 -$up_x [expr {$vdd_y - 0.3}] $up_x [expr {$vdd_y + 0.3}]
paint_rect m3 -$down_x [expr {$vss_y - 0.3}] $down_x [expr {$vss_y + 0.3}]

# any VSS trunks meet the supply on a metal4 bar over the tank nodes' trunks
set shields [lsearch -all -inline $trunk_order V*]
if {[llength $shields]} {
    set shield_x [trunk_x [lindex $shields end]]
    paint_rect m4 -[expr {$shield_x + 0.3}] [expr {$vss_y - 0.3}] [expr {$shield_x + 0.3}] [expr {$vss_y + 0.3}]
    foreach net $shields {
        draw_via via3 -[trunk_x $net] $vss_y 0.4 0.4
        draw_via via3 [trunk_x $net] $vss_y 0.4 0.4
    }
}
draw_pin VDD m3 -1.0 [expr {$vdd_y - 0.3}] 1.0 [expr {$vdd_y + 0.3}]
draw_pin VSS m3 -1.0 [expr {$vss_y - 0.3}] 1.0 [expr {$vss_y + 0.3}]

write_cell pufra_trim

quit -noprompt
