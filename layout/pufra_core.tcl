# Pufra drawn core: pufra_sro and pufra_dac, one cell each, written as GDS into build/layout

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
snap internal

# Drawing helpers, all in um

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc set_box {x1 y1 x2 y2} {
    set lx [grid [expr {min($x1, $x2)}]]
    set ly [grid [expr {min($y1, $y2)}]]
    set ux [grid [expr {max($x1, $x2)}]]
    set uy [grid [expr {max($y1, $y2)}]]
    box ${lx}um ${ly}um ${ux}um ${uy}um
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# a via centred on (x, y), w by h, with the kit's own metal enclosures
proc via {kind x y w h} {
    set_box [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    switch $kind {
        mcon { sky130::mcon_draw vert }
        via1 { sky130::via1_draw }
        via2 { sky130::via2_draw }
        via3 { sky130::via3_draw }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit device cells, made once for each size
proc device {generator args} {
    return [magic::gencell_makecell sky130::$generator {*}$args]
}

proc place {cell x y {orient ""}} {
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [grid $x]um [grid $y]um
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
# contacts, bottom on even fingers and top on odd ones, with metal1 pads 0.16 um
# beyond the strips. The ring centre line lies on the cell's fixed bounding box.
set finger_pitch 0.48

proc strip_x {cx nf j} {
    global finger_pitch
    return [expr {$cx + ($j - $nf / 2.0) * $finger_pitch}]
}

proc finger_x {cx nf i} {
    global finger_pitch
    return [expr {$cx + ($i - ($nf - 1) / 2.0) * $finger_pitch}]
}

# metal1 bar over the gate pads of one side, with vias up to a metal2 bar
proc gate_bar {cx cy nf w side} {
    set first [expr {$side > 0 ? 1 : 0}]
    set y [expr {$cy + $side * ($w / 2.0 + 0.275)}]
    set xl [finger_x $cx $nf $first]
    set xr $xl
    for {set i $first} {$i < $nf} {incr i 2} {
        set xr [finger_x $cx $nf $i]
        via via1 $xr $y 0.26 0.26
    }
    rect m1 [expr {$xl - 0.145}] [expr {$y - 0.115}] [expr {$xr + 0.145}] [expr {$y + 0.115}]
    rect m2 [expr {$xl - 0.3}] [expr {$y - 0.2}] [expr {$xr + 0.3}] [expr {$y + 0.2}]
    return $y
}

# vias from every other contact strip to a metal2 bus between y1 and y2
proc strip_bus {cx nf parity y1 y2} {
    for {set j $parity} {$j <= $nf} {incr j 2} {
        via via1 [strip_x $cx $nf $j] [expr {($y1 + $y2) / 2.0}] 0.26 [expr {$y2 - $y1 - 0.2}]
    }
    set xl [strip_x $cx $nf $parity]
    set xr [strip_x $cx $nf [expr {$nf - (($nf - $parity) % 2)}]]
    rect m2 [expr {$xl - 0.2}] $y1 [expr {$xr + 0.2}] $y2
}

# a dummy: metal1 shorts its gate, drain and source, and ties them to its ring
proc dummy_short {cx cy nf w ring_x} {
    set half [expr {$w / 2.0 + 0.4}]
    set xl [expr {[strip_x $cx $nf 0] - 0.12}]
    set xr [expr {[strip_x $cx $nf $nf] + 0.12}]
    rect m1 [expr {min($xl, $ring_x)}] [expr {$cy - $half}] [expr {max($xr, $ring_x)}] [expr {$cy + $half}]
    via mcon $ring_x $cy 0.17 [expr {$w - 0.4}]
}

# Generated MIM geometry (sky130_fd_pr__cap_mim_m3_1_draw), w along x, l along y:
# the top plate's metal4 spans x -(w/2 + 0.53) .. w/2 - 0.93, y within l/2 - 0.2,
# the bottom plate's metal4 contact strip spans x w/2 + 0.43 .. w/2 + 0.91, and
# the metal3 plate spans x within w/2 + 0.93, y within l/2 + 0.2.

##################################################################
# pufra_sro
##################################################################

load scratch
set pair_cell [device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 20 guard 1]
set pair_dummy_cell [device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 1]
set tank_cell [device sky130_fd_pr__cap_mim_m3_1 w 23 l 21.5]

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
        place $pair_cell $cx $cy
        set drain [dict get $drain_net $kind]
        set gate [dict get $gate_net $kind]

        strip_bus $cx $pair_nf 1 [expr {$cy + 0.6}] [expr {$cy + 2.2}]
        strip_bus $cx $pair_nf 0 [expr {$cy - 2.2}] [expr {$cy - 0.6}]
        set gate_top [gate_bar $cx $cy $pair_nf $pair_w 1]
        set gate_bottom [gate_bar $cx $cy $pair_nf $pair_w -1]

        set side [expr {$cx < 0 ? 1 : -1}]
        set line_x [dict create OUTP [expr {$cx - $side * $line_offset}] OUTN [expr {$cx + $side * $line_offset}] TAIL $cx]
        via via2 [dict get $line_x $drain] [expr {$cy + 1.4}] 0.4 1.2
        via via2 [dict get $line_x $gate] $gate_top 0.4 0.28
        via via2 [dict get $line_x $gate] $gate_bottom 0.4 0.28
        via via2 $cx [expr {$cy - 1.4}] 0.4 1.2
    }
    foreach cx [list [expr {-21.48 - $dummy_half}] [expr {21.48 + $dummy_half}]] {
        place $pair_dummy_cell $cx $cy
        set outer [expr {$cx < 0 ? $cx - $dummy_half : $cx + $dummy_half}]
        dummy_short $cx $cy 2 $pair_w $outer
    }
}

foreach cx $column_x {
    set side [expr {$cx < 0 ? 1 : -1}]
    set xp [expr {$cx - $side * $line_offset}]
    set xn [expr {$cx + $side * $line_offset}]
    rect m3 [expr {$xp - $line_w / 2}] $bottom_of_lines [expr {$xp + $line_w / 2}] $top_of_lines
    rect m3 [expr {$xn - $line_w / 2}] $bottom_of_lines [expr {$xn + $line_w / 2}] $top_of_lines
    via via2 $xp [expr {([lindex $outp_bar 0] + [lindex $outp_bar 1]) / 2}] 0.4 0.5
    via via2 $xn [expr {([lindex $outn_bar 0] + [lindex $outn_bar 1]) / 2}] 0.4 0.5
    rect m3 [expr {$cx - $line_w / 2}] [lindex $tail_bar 0] [expr {$cx + $line_w / 2}] [expr {[lindex $row_y 0] - 0.6}]
    via via2 $cx [expr {([lindex $tail_bar 0] + [lindex $tail_bar 1]) / 2}] 0.4 0.5
}

rect m2 -$bar_x [lindex $outn_bar 0] $bar_x [lindex $outn_bar 1]
rect m2 -$bar_x [lindex $outp_bar 0] $bar_x [lindex $outp_bar 1]
rect m2 -22.0 [lindex $tail_bar 0] 22.0 [lindex $tail_bar 1]

# tank: C1 (top OUTP) on the left and C2 (top OUTN) on the right, mirrored, so each
# bottom plate contact lies on the outer side. Every other metal3 keeps 1.34 um from
# a MIM (capm.11).
set tank_w 23.0
set tank_l 21.5
set tank_x 13.18
set tank_y [expr {11.9 + $tank_l / 2 + 0.2}]
place $tank_cell -$tank_x $tank_y h
place $tank_cell $tank_x $tank_y

# top plates down to the metal3 lines of their own net
set plate_bottom [expr {$tank_y - $tank_l / 2 + 0.2}]
set tab_y [expr {$top_of_lines - 0.4}]
foreach {cx net} {-16.11 OUTP -5.37 OUTP 5.37 OUTN 16.11 OUTN} {
    set side [expr {$cx < 0 ? 1 : -1}]
    set x [expr {$net eq "OUTP" ? $cx - $side * $line_offset : $cx + $side * $line_offset}]
    rect m4 [expr {$x - 0.5}] [expr {$tab_y - 0.4}] [expr {$x + 0.5}] [expr {$plate_bottom + 0.5}]
    via via3 $x $tab_y 0.4 0.6
}

# bottom plate strips down to the far bar of the other net
set strip_x [expr {$tank_x + $tank_w / 2 + 0.67}]
set strip_bottom [expr {$tank_y - $tank_l / 2 - 0.14}]
foreach {x bar} [list -$strip_x $outn_bar $strip_x $outp_bar] {
    set y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2}]
    rect m4 [expr {$x - 0.24}] [expr {$y - 0.3}] [expr {$x + 0.24}] [expr {$strip_bottom + 1.0}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 $x $y 0.4 0.4
    via via2 $x $y 0.4 0.4
}

pin OUTP m2 -$bar_x [lindex $outp_bar 0] -23.5 [lindex $outp_bar 1]
pin OUTN m2 -$bar_x [lindex $outn_bar 0] -23.5 [lindex $outn_bar 1]
pin TAIL m2 -22.0 [lindex $tail_bar 0] -20.0 [lindex $tail_bar 1]
pin VSS m1 -23.5 1.0 -22.0 2.0

write_cell pufra_sro

quit -noprompt
