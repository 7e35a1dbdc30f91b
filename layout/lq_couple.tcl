# A stale lq_couple.mag from an earlier run names generated cells that were never saved.
file delete -force lq_couple.mag
load lq_couple
set instances {}

# The I half is drawn below y = 0 and the Q half above it as its mirror image. The cell
# is turned by a quarter turn at the end, so that I lies left of the vertical centre line.

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# rectangle and its mirror image in the Q half
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc place {x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

proc tag {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# one via1 cut with its metal1 and metal2 around a centre
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# TRACKS
# Centres of the rails under the I devices, metal1 across the row. The Q rails mirror them.
set gate_y -3.1
# the gate_i line on metal3 sits 0.1 um nearer the centre to clear cs_i
set gate_line_y -3.0
set t1_y -3.8
set t2_y -4.6
set tap_y -5.31
set rail_half 0.25

# MOS ROW
# Each unit is one 5 um finger. A units belong to the I device and take their gate
# contact below, B units to the Q device with the contact above. S/D strips leave on
# metal2 straight down (A) or up (B) to the rails of their own half.
proc unit {name l kind x {centre 0}} {
    if {$kind eq "A"} {
        set top 0
        set bottom 1
        place $x [expr {$centre - 2.785}]
    } else {
        set top 1
        set bottom 0
        place $x [expr {-$centre - 2.785}]
    }
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 5 l $l nf 1 guard 0 \
        topc $top botc $bottom full_metal 1
    lappend ::instances $name
}

# strip of an A unit down to a rail centre; a B unit gets the mirror image
proc drop {kind xc yc} {
    if {$kind eq "A"} {
        set sign 1
    } else {
        set sign -1
    }
    set strip_via [expr {$sign * -2.185}]
    set rail [expr {$sign * $yc}]
    set y1 [expr {min($strip_via, $rail)}]
    set y2 [expr {max($strip_via, $rail)}]
    rect metal2 [expr {$xc - 0.13}] $y1 [expr {$xc + 0.13}] $y2
    via1 $xc $strip_via
    via1 $xc $rail
}

# pattern for n fingers a device: ABBA on the left half and BAAB on the right, which
# is common-centroid and turns into itself with A and B exchanged under a half turn
proc pattern {n} {
    set units {}
    for {set i 0} {$i < $n / 4} {incr i} {lappend units A B B A}
    for {set i 0} {$i < $n / 4} {incr i} {lappend units B A A B}
    return $units
}

# Draws one array from x0 with a dummy at each end. s_y and d_y are the rail centres of
# an A unit's source and drain. Returns the x of the first and last gate pads and of the
# right edge.
proc mos_array {prefix l n x0 s_y d_y} {
    global tap_y
    if {$l < 0.26} {
        set width 0.73
        set pad_half 0.145
        set pitch 1.3
    } else {
        set width 1.33
        set pad_half 0.355
        set pitch 1.9
    }
    set units [concat D [pattern $n] E]
    set i 0
    foreach kind $units {
        set x [expr {$x0 + $i * $pitch}]
        set left [expr {$x + 0.145}]
        set right [expr {$x + $width - 0.145}]
        set pad1 [expr {$x + $width / 2 - $pad_half}]
        set pad2 [expr {$x + $width / 2 + $pad_half}]
        switch $kind {
            A {
                unit ${prefix}$i $l A $x
                rect metal1 $pad1 -2.9 $pad2 -2.505
                drop A $left $s_y
                drop A $right $d_y
            }
            B {
                unit ${prefix}$i $l B $x
                rect metal1 $pad1 2.505 $pad2 2.9
                drop B $left $d_y
                drop B $right $s_y
            }
            D {
                # dummy, gate tied to its source strip, every terminal on vss
                unit ${prefix}$i $l A $x
                rect metal1 [expr {$x + 0.03}] -2.735 [expr {max($x + 0.26, $pad1 + 0.05)}] -2.345
                drop A $left $tap_y
                drop A $right $tap_y
            }
            E {
                unit ${prefix}$i $l B $x
                rect metal1 [expr {min($x + $width - 0.26, $pad2 - 0.05)}] 2.345 [expr {$x + $width - 0.03}] 2.735
                drop B $left $tap_y
                drop B $right $tap_y
            }
        }
        incr i
    }
    set first [expr {$x0 + $pitch + $width / 2 - $pad_half}]
    set last [expr {$x0 + ($i - 2) * $pitch + $width / 2 + $pad_half}]
    return [list $first $last [expr {$x0 + ($i - 1) * $pitch + $width}]]
}

# MIM UNITS
# A unit's cell is (s + 1.86) x (s + 0.4) um with its bottom plate contact on the right.
# Q units are turned upside down so their contact strips meet their own rails.
proc mim {name size x y flip} {
    place $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size nx 1 ny 1
    lappend ::instances $name
    if {$flip eq "mirror"} {
        select cell $name
        upsidedown
    } elseif {$flip eq "turn"} {
        select cell $name
        upsidedown
        sideways
    }
    select clear
}

# dummy: top plate joined to the bottom plate contact strip
proc mim_dummy {name size x y flip} {
    mim $name $size $x $y $flip
    set y_mid [expr {$y + ($size + 0.4) / 2}]
    if {$flip eq "turn"} {
        rect metal4 [expr {$x + 0.3}] [expr {$y_mid - 1}] [expr {$x + 2.2}] [expr {$y_mid + 1}]
    } else {
        rect metal4 [expr {$x + $size - 0.2}] [expr {$y_mid - 1}] [expr {$x + $size + 1.5}] [expr {$y_mid + 1}]
    }
}

# CELL FLOORPLAN
set gap 1.5
set row_edge 5.3

set couple_size 16
set couple_w [expr {$couple_size + 1.86}]
set couple_h [expr {$couple_size + 0.4}]
set couple_pitch [expr {$couple_w + $gap}]
set couple_x1 [expr {5 * $couple_pitch + $couple_w}]

set tail_x0 [expr {$couple_x1 + 4}]
set tail_pads [mos_array tail 0.75 20 $tail_x0 $tap_y $t1_y]
set tail_x1 [lindex $tail_pads 2]

set pair_x0 [expr {$tail_x1 + 4}]
set pair_pads [mos_array pair 0.15 16 $pair_x0 $t1_y $t2_y]
set pair_x1 [lindex $pair_pads 2]

# CASCODES
# XM3 below the centre line and XM4 above it as its mirror image, each a row of twenty
# 5 um fingers with a dummy at each end. Each sits in a p-well on its own source inside a
# deep n-well on vdd, because cs reaches 2.05 V at the ff_cold tank peaks and a body on
# vss would put all of it across the drain junction. Sources are the left strips, drains
# the right ones, on metal2 straps across the fingers.
set cascode_y -10.0
set cascode_riser [expr {$pair_x1 + 6.3}]
set deep_x0 [expr {$pair_x1 + 7.8}]
set cascode_x0 [expr {$deep_x0 + 2.7}]
set cascode_count 22
set cascode_x1 [expr {$cascode_x0 + ($cascode_count - 1) * 1.3 + 0.73}]
set ring_x0 [expr {$cascode_x0 - 1.1}]
set ring_x1 [expr {$cascode_x1 + 1.1}]
set deep_x1 [expr {$ring_x1 + 1.6}]

proc tap {x1 y1 x2 y2} {
    pair psubstratepdiff $x1 $y1 $x2 $y2
    pair locali $x1 $y1 $x2 $y2
    pair psubstratepcontact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    pair metal1 $x1 $y1 $x2 $y2
    pair mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

for {set i 0} {$i < $cascode_count} {incr i} {
    set x [expr {$cascode_x0 + $i * 1.3}]
    unit cascode_i$i 0.15 A $x $cascode_y
    unit cascode_q$i 0.15 B $x $cascode_y
    set source [expr {$x + 0.145}]
    set drain [expr {$x + 0.585}]
    if {$i == 0 || $i == $cascode_count - 1} {
        # dummy: gate to its source strip, both strips on the source strap
        pair metal1 [expr {$x + 0.03}] [expr {$cascode_y - 2.735}] [expr {$x + 0.27}] [expr {$cascode_y - 2.345}]
        set drain_strap 0
    } else {
        pair metal1 [expr {$x + 0.22}] [expr {$cascode_y - 2.9}] [expr {$x + 0.51}] [expr {$cascode_y - 2.505}]
        set drain_strap 1
    }
    pair via1 [expr {$source - 0.13}] [expr {$cascode_y - 2.0}] [expr {$source + 0.13}] [expr {$cascode_y - 0.7}]
    if {$drain_strap} {
        pair via1 [expr {$drain - 0.13}] [expr {$cascode_y + 0.7}] [expr {$drain + 0.13}] [expr {$cascode_y + 2.0}]
    } else {
        pair via1 [expr {$drain - 0.13}] [expr {$cascode_y - 2.0}] [expr {$drain + 0.13}] [expr {$cascode_y - 0.7}]
    }
}

# straps: mid on the lower half, cs on the upper half
pair metal2 $ring_x0 [expr {$cascode_y - 2.1}] $ring_x1 [expr {$cascode_y - 0.6}]
pair metal2 [expr {$cascode_x0 - 0.2}] [expr {$cascode_y + 0.6}] [expr {$cascode_x1 + 0.2}] [expr {$cascode_y + 2.1}]

# gate line, out on metal2 under the left side of the ring to the cascode_gate riser
set last_pad [expr {$cascode_x0 + ($cascode_count - 2) * 1.3 + 0.51}]
pair metal1 [expr {$cascode_x0 - 0.1}] [expr {$cascode_y - 3.3}] $last_pad [expr {$cascode_y - 2.9}]
pair metal2 [expr {$cascode_riser - 0.2}] [expr {$cascode_y - 3.3}] [expr {$cascode_x0 + 0.25}] [expr {$cascode_y - 2.9}]
foreach side {1 -1} {
    via1 [expr {$cascode_x0 + 0.1}] [expr {$side * ($cascode_y - 3.1)}]
}

# p-well ring on the source, joined to the mid strap at both sides
set ring_y0 [expr {$cascode_y - 4.2}]
set ring_y1 [expr {$cascode_y + 3.8}]
tap $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + 0.6}]
tap $ring_x0 [expr {$ring_y1 - 0.6}] $ring_x1 $ring_y1
tap $ring_x0 $ring_y0 [expr {$ring_x0 + 0.6}] $ring_y1
tap [expr {$ring_x1 - 0.6}] $ring_y0 $ring_x1 $ring_y1
pair via1 $ring_x0 [expr {$cascode_y - 2.0}] [expr {$ring_x0 + 0.6}] [expr {$cascode_y - 0.7}]
pair via1 [expr {$ring_x1 - 0.6}] [expr {$cascode_y - 2.0}] $ring_x1 [expr {$cascode_y - 0.7}]

# deep n-wells; the kit's generator paints the n-well ring and its li tap
set deep_y0 [expr {$ring_y0 - 1.6}]
set deep_y1 [expr {$ring_y1 + 1.6}]
box ${deep_x0}um ${deep_y0}um ${deep_x1}um ${deep_y1}um
sky130::deep_nwell_draw
box ${deep_x0}um [expr {-$deep_y1}]um ${deep_x1}um [expr {-$deep_y0}]um
sky130::deep_nwell_draw

# n-well tap on vdd along the right side, clear of the vss strap
set well_tap_x [expr {$deep_x1 + 0.03}]
pair metal1 [expr {$well_tap_x - 0.2}] [expr {$deep_y0 + 1.0}] [expr {$well_tap_x + 0.2}] [expr {$ring_y1 - 0.3}]
pair mcon [expr {$well_tap_x - 0.085}] [expr {$deep_y0 + 1.1}] [expr {$well_tap_x + 0.085}] [expr {$ring_y1 - 0.4}]
pair via1 [expr {$well_tap_x - 0.13}] [expr {$deep_y0 + 1.1}] [expr {$well_tap_x + 0.13}] [expr {$ring_y1 - 0.4}]

# risers on metal3: mid down from the pair, cs up to the gate array line
set mid_x [expr {$cascode_x0 + 7.15}]
set cs_x [expr {$cascode_x0 + 20.35}]
pair metal3 [expr {$mid_x - 0.25}] [expr {$cascode_y - 1.6}] [expr {$mid_x + 0.25}] [expr {$t2_y + $rail_half}]
pair metal3 [expr {$cs_x - 0.25}] [expr {$cascode_y + 1.1}] [expr {$cs_x + 0.25}] [expr {$t1_y + $rail_half}]
foreach side {1 -1} {
    via2 $mid_x [expr {$side * ($cascode_y - 1.35)}]
    via2 $cs_x [expr {$side * ($cascode_y + 1.35)}]
}

set gate_size 17
set gate_w [expr {$gate_size + 1.86}]
set gate_h [expr {$gate_size + 0.4}]
set gate_pitch [expr {$gate_w + $gap}]
set gate_x0 [expr {$deep_x1 + 4.0}]
set gate_x1 [expr {$gate_x0 + 2 * $gate_pitch + $gate_w}]

# RAILS
set lo [expr {-$rail_half}]
set hi $rail_half

# src_i, from the coupling array through the tails to the pair
pair metal1 [expr {$couple_x1 + 1.2}] [expr {$t1_y + $lo}] [expr {$pair_x1 - 0.2}] [expr {$t1_y + $hi}]
# mid_i, pair out to metal3 and on to the cascode riser
pair metal1 [expr {$pair_x0 + 0.2}] [expr {$t2_y + $lo}] [expr {$pair_x1 + 5.0}] [expr {$t2_y + $hi}]
pair metal2 [expr {$pair_x1 + 4.5}] [expr {$t2_y - 0.2}] [expr {$pair_x1 + 5.6}] [expr {$t2_y + 0.2}]
pair metal3 [expr {$pair_x1 + 5.05}] [expr {$t2_y + $lo}] [expr {$mid_x + 0.25}] [expr {$t2_y + $hi}]
foreach side {1 -1} {
    via1 [expr {$pair_x1 + 4.7}] [expr {$side * $t2_y}]
    via2 [expr {$pair_x1 + 5.3}] [expr {$side * $t2_y}]
}

# gate lines: bias_c and gate_i
pair metal1 [expr {$couple_x1 + 2.6}] -3.3 [lindex $tail_pads 1] -2.9
pair metal1 [lindex $pair_pads 0] -3.3 [expr {$pair_x1 + 1.2}] -2.9

# SUBSTRATE TAPS
# p-tap along each side of the row, strapped in metal1 as vss
set tap_x0 [expr {$couple_x1 - 1.5}]
set tap_x1 [expr {$gate_x0 + $gate_size + 1.5}]
pair psubstratepdiff [expr {$tail_x0 - 0.5}] -6.55 [expr {$pair_x1 + 0.5}] -5.95
pair psubstratepcontact [expr {$tail_x0 - 0.38}] -6.43 [expr {$pair_x1 + 0.38}] -6.07
pair locali [expr {$tail_x0 - 0.5}] -6.55 [expr {$pair_x1 + 0.5}] -5.5
pair metal1 $tap_x0 -5.9 $tap_x1 -5.15
pair mcon [expr {$tail_x0 - 0.4}] -5.85 [expr {$pair_x1 + 0.4}] -5.55

# the two straps meet across the row between the tails and the pair
set strap_x [expr {$tail_x1 + 1.0}]
rect metal2 [expr {$strap_x - 0.13}] $tap_y [expr {$strap_x + 0.13}] [expr {-$tap_y}]
via1 $strap_x $tap_y
via1 $strap_x [expr {-$tap_y}]

# COUPLING ARRAY
# Four 16 um units of XC3 below the centre line and four of XC4 above it, turned by
# half a turn, inside a ring of dummies. src_i runs on metal3 below the centre line and
# src_q above it. The contact strips cross the gap to the far line.
set rows [list \
    [list [expr {-$row_edge - 2 * $couple_h - $gap}] none] \
    [list [expr {-$row_edge - $couple_h}] none] \
    [list $row_edge turn] \
    [list [expr {$row_edge + $couple_h + $gap}] turn]]
for {set r 0} {$r < 4} {incr r} {
    set y [lindex $rows $r 0]
    set flip [lindex $rows $r 1]
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {$c * $couple_pitch}]
        if {$r == 0 || $r == 3 || $c == 0 || $c == 5} {
            mim_dummy couple_dummy_${r}_$c $couple_size $x $y $flip
        } else {
            mim couple_${r}_$c $couple_size $x $y $flip
        }
    }
}

pair metal3 0 [expr {$t1_y + $lo}] [expr {$couple_x1 + 0.6}] [expr {$t1_y + $hi}]
for {set c 1} {$c < 5} {incr c} {
    set x [expr {$c * $couple_pitch}]
    # XC3 top plate to src_i, its strip to src_q
    set top_x [expr {$x + $couple_size / 2}]
    rect metal4 [expr {$top_x - 0.25}] [expr {-$row_edge - 0.6}] [expr {$top_x + 0.25}] [expr {$t1_y + 0.25}]
    via3 $top_x $t1_y
    set strip_x [expr {$x + $couple_size + 1.6}]
    rect metal4 [expr {$strip_x - 0.24}] [expr {-$row_edge - 0.1}] [expr {$strip_x + 0.24}] [expr {-$t1_y + 0.25}]
    via3 $strip_x [expr {-$t1_y}]
    # XC4, the same turned by half a turn
    set x [expr {(5 - $c) * $couple_pitch}]
    set top_x [expr {$x + $couple_w - $couple_size / 2}]
    rect metal4 [expr {$top_x - 0.25}] [expr {-$t1_y - 0.25}] [expr {$top_x + 0.25}] [expr {$row_edge + 0.6}]
    via3 $top_x [expr {-$t1_y}]
    set strip_x [expr {$x + $couple_w - $couple_size - 1.6}]
    rect metal4 [expr {$strip_x - 0.24}] [expr {$t1_y - 0.25}] [expr {$strip_x + 0.24}] [expr {$row_edge + 0.1}]
    via3 $strip_x $t1_y
}

# src lines down to the row rails
pair metal2 [expr {$couple_x1 + 0.1}] [expr {$t1_y - 0.2}] [expr {$couple_x1 + 1.6}] [expr {$t1_y + 0.2}]
foreach side {1 -1} {
    via2 [expr {$couple_x1 + 0.3}] [expr {$side * $t1_y}]
    via1 [expr {$couple_x1 + 1.4}] [expr {$side * $t1_y}]
}

# dummy rings, bottom plates joined and tied to the vss strap
proc ring_ties {x0 pitch w h columns rows_y} {
    foreach y $rows_y {
        for {set c 0} {$c < $columns - 1} {incr c} {
            set x [expr {$x0 + $c * $pitch + $w}]
            pair metal3 [expr {$x - 0.5}] [expr {$y + 2}] [expr {$x + 2}] [expr {$y + 4}]
        }
    }
}
set bottom_row [expr {-$row_edge - 2 * $couple_h - $gap}]
set side_row [expr {-$row_edge - $couple_h}]
ring_ties 0 $couple_pitch $couple_w $couple_h 6 [list $bottom_row]
foreach c {0 5} {
    set x [expr {$c * $couple_pitch + 2}]
    pair metal3 $x [expr {$bottom_row + $couple_h - 0.5}] [expr {$x + 2}] [expr {$side_row + 0.5}]
}
pair metal3 [expr {$couple_x1 - 0.5}] [expr {$tap_y - 0.3}] [expr {$couple_x1 + 0.6}] [expr {$tap_y + 0.3}]
pair metal2 $couple_x1 [expr {$tap_y - 0.3}] [expr {$couple_x1 + 1.2}] [expr {$tap_y + 0.3}]
foreach side {1 -1} {
    via2 [expr {$couple_x1 + 0.3}] [expr {$side * $tap_y}]
    via1 [expr {$couple_x1 + 1.0}] [expr {$side * $tap_y}]
}

# GATE ARRAY
# XC1 below the centre line and XC2 above as its mirror image, in a ring of dummies.
set gate_rows [list \
    [list [expr {-$row_edge - 2 * $gate_h - $gap}] none] \
    [list [expr {-$row_edge - $gate_h}] none] \
    [list $row_edge mirror] \
    [list [expr {$row_edge + $gate_h + $gap}] mirror]]
for {set r 0} {$r < 4} {incr r} {
    set y [lindex $gate_rows $r 0]
    set flip [lindex $gate_rows $r 1]
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$gate_x0 + $c * $gate_pitch}]
        if {$r == 1 && $c == 1} {
            mim gate_i $gate_size $x $y $flip
        } elseif {$r == 2 && $c == 1} {
            mim gate_q $gate_size $x $y $flip
        } else {
            mim_dummy gate_dummy_${r}_$c $gate_size $x $y $flip
        }
    }
}

# cs_i and gate_i on metal3 through the centre gap
set x [expr {$gate_x0 + $gate_pitch}]
pair metal3 [expr {$cs_x - 0.25}] [expr {$t1_y + $lo}] $gate_x1 [expr {$t1_y + $hi}]
pair metal3 [expr {$pair_x1 + 1.4}] -3.2 [expr {$x + $gate_size + 1.6 + 0.25}] -2.8
set top_x [expr {$x + $gate_size / 2.0}]
pair metal4 [expr {$top_x - 0.25}] [expr {-$row_edge - 0.6}] [expr {$top_x + 0.25}] [expr {$t1_y + 0.25}]
set strip_x [expr {$x + $gate_size + 1.6}]
pair metal4 [expr {$strip_x - 0.24}] [expr {-$row_edge - 0.1}] [expr {$strip_x + 0.24}] -2.8
foreach side {1 -1} {
    via3 $top_x [expr {$side * $t1_y}]
    via3 $strip_x [expr {$side * $gate_line_y}]
}

# gate_i from the pair up to metal3
pair metal2 [expr {$pair_x1 + 0.7}] -3.3 [expr {$pair_x1 + 2.0}] -2.8
foreach side {1 -1} {
    via1 [expr {$pair_x1 + 0.9}] [expr {$side * $gate_y}]
    via2 [expr {$pair_x1 + 1.7}] [expr {$side * $gate_line_y}]
}

set bottom_row [expr {-$row_edge - 2 * $gate_h - $gap}]
set side_row [expr {-$row_edge - $gate_h}]
ring_ties $gate_x0 $gate_pitch $gate_w $gate_h 3 [list $bottom_row]
foreach c {0 2} {
    set x [expr {$gate_x0 + $c * $gate_pitch + 2}]
    pair metal3 $x [expr {$bottom_row + $gate_h - 0.5}] [expr {$x + 2}] [expr {$side_row + 0.5}]
}
set tie_x [expr {$gate_x0 + $gate_size + 0.55}]
pair metal2 [expr {$tie_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$tie_x + 0.9}] [expr {$tap_y + 0.3}]
foreach side {1 -1} {
    via2 $tie_x [expr {$side * $tap_y}]
    via1 [expr {$tie_x + 0.7}] [expr {$side * $tap_y}]
}

# BIAS_C
# The tail gate lines meet on a metal2 riser in the gap left of the tails.
set bias_x [expr {$couple_x1 + 2.9}]
rect metal2 [expr {$bias_x - 0.2}] [expr {$gate_y - 0.16}] [expr {$bias_x + 0.2}] [expr {-$gate_y + 0.16}]
via1 $bias_x $gate_y
via1 $bias_x [expr {-$gate_y}]

# BIAS DIVIDER
# Two metal2 buses run under the row on each side, cascode_gate nearer the row and
# gate_bias outside it. Resistor tops sit at res_top.
set cascode_bus -7.6
set bias_bus -8.4
set res_top -9.0
set bus_x0 [expr {$tail_x0 + 2}]
set gate_bias_x [expr {$tail_x1 + 2}]
set cascode_x $cascode_riser
pair metal2 $bus_x0 [expr {$cascode_bus - 0.2}] [expr {$cascode_x + 0.2}] [expr {$cascode_bus + 0.2}]
pair metal2 $bus_x0 [expr {$bias_bus - 0.2}] [expr {$pair_x1 + 4.6}] [expr {$bias_bus + 0.2}]

# cascode_gate riser through the row, between the two gate exits
rect metal2 [expr {$cascode_x - 0.2}] [expr {$cascode_y - 3.3}] [expr {$cascode_x + 0.2}] [expr {-$cascode_y + 3.3}]

# gate_bias crossing of the row in the gap between the tails and the pair
rect metal3 [expr {$gate_bias_x - 0.25}] [expr {$bias_bus - 0.25}] [expr {$gate_bias_x + 0.25}] [expr {-$bias_bus + 0.25}]
via2 $gate_bias_x $bias_bus
via2 $gate_bias_x [expr {-$bias_bus}]

proc resistor {name l x top flip} {
    set height [expr {$l + 4.16}]
    if {$flip} {
        place $x [expr {-$top}]
    } else {
        place $x [expr {$top - $height}]
    }
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx 1 guard 0
    lappend ::instances $name
}

# gate resistors under the gate_i riser, one on each side
set gate_res_x [expr {$pair_x1 + 3.0}]
resistor gate_res_i 11 $gate_res_x $res_top 0
resistor gate_res_q 11 $gate_res_x $res_top 1
set term_x [expr {$gate_res_x + 0.175}]
set gate_res_bottom [expr {$res_top - 15.16}]
pair metal3 [expr {$term_x - 0.25}] [expr {$res_top - 1.4}] [expr {$term_x + 0.25}] -2.8
pair metal3 [expr {$pair_x1 + 1.4}] -3.2 [expr {$term_x + 0.25}] -2.8
pair metal2 [expr {$term_x - 0.25}] [expr {$res_top - 1.4}] [expr {$term_x + 0.25}] [expr {$res_top - 0.6}]
# the foot jogs right to clear the head's via stack
pair metal2 [expr {$term_x - 0.13}] [expr {$gate_res_bottom + 0.6}] [expr {$term_x + 1.2}] [expr {$gate_res_bottom + 1.4}]
pair metal2 [expr {$term_x + 0.8}] [expr {$gate_res_bottom + 0.6}] [expr {$term_x + 1.2}] $bias_bus
foreach side {1 -1} {
    via1 $term_x [expr {$side * ($res_top - 1.0)}]
    via2 $term_x [expr {$side * ($res_top - 1.0)}]
    via1 $term_x [expr {$side * ($gate_res_bottom + 1.0)}]
}

# divider below the row: R3 vdd to cascode_gate, R5 cascode_gate to gate_bias, R4
# gate_bias to vss
set decap_x [expr {$tail_x0 + 2}]
set decap_w 21.86
set r3_x [expr {$decap_x + $decap_w + 3}]
set r5_x [expr {$r3_x + 3}]
set r4_x [expr {$r5_x + 3}]
resistor divider_top 2.3 $r3_x $res_top 0
resistor divider_mid 3.05 $r5_x $res_top 0
resistor divider_bottom 19.65 $r4_x $res_top 0
foreach {x bus} [list $r3_x $cascode_bus $r5_x $cascode_bus $r4_x $bias_bus] {
    set xc [expr {$x + 0.175}]
    rect metal1 [expr {$xc - 0.125}] [expr {$bus - 0.16}] [expr {$xc + 0.125}] [expr {$res_top - 0.5}]
    via1 $xc $bus
}
set r5_bottom [expr {$res_top - 3.05 - 4.16}]
set xc [expr {$r5_x + 0.175}]
rect metal2 [expr {$xc - 0.13}] [expr {$r5_bottom + 0.6}] [expr {$xc + 0.13}] $bias_bus
via1 $xc [expr {$r5_bottom + 1.0}]

# vdd on the foot of R3
set r3_bottom [expr {$res_top - 2.3 - 4.16}]
set xc [expr {$r3_x + 0.175}]
rect metal2 [expr {$xc - 0.25}] [expr {$r3_bottom - 3.0}] [expr {$xc + 0.25}] [expr {$r3_bottom + 1.2}]
via1 $xc [expr {$r3_bottom + 1.0}]
set vdd_box [list [expr {$xc - 0.25}] [expr {$r3_bottom - 3.0}] [expr {$xc + 0.25}] [expr {$r3_bottom - 2.0}]]

# vdd on metal3 below the I cascode, up a metal2 riser over both n-well taps
set vdd_y [expr {$r3_bottom - 2.5}]
rect metal3 [expr {$xc - 0.25}] [expr {$vdd_y - 0.25}] [expr {$well_tap_x + 0.25}] [expr {$vdd_y + 0.25}]
via2 $xc $vdd_y
via2 $well_tap_x $vdd_y
rect metal2 [expr {$well_tap_x - 0.25}] [expr {$vdd_y - 0.25}] [expr {$well_tap_x + 0.25}] [expr {-$deep_y0 - 1.0}]

# DECOUPLING
# C5 (gate_bias) below the row and C6 (cascode_gate) above it, bottom plates on vss.
set decap_top -14.6
mim decap_bias 20 $decap_x [expr {$decap_top - 20.4}] none
mim decap_cascode 20 $decap_x [expr {-$decap_top}] mirror
set plate_x [expr {$decap_x + 10}]
rect metal4 [expr {$plate_x - 0.25}] [expr {$decap_top - 0.6}] [expr {$plate_x + 0.25}] [expr {$bias_bus + 0.25}]
rect metal3 [expr {$plate_x - 0.25}] [expr {$bias_bus - 0.25}] [expr {$plate_x + 1.05}] [expr {$bias_bus + 0.25}]
via3 $plate_x $bias_bus
via2 [expr {$plate_x + 0.8}] $bias_bus
# C6 reaches past the Q gate_bias bus to the Q cascode_gate bus
rect metal4 [expr {$plate_x - 0.25}] [expr {-$cascode_bus - 0.25}] [expr {$plate_x + 0.25}] [expr {-$decap_top + 0.6}]
rect metal3 [expr {$plate_x - 0.25}] [expr {-$cascode_bus - 0.25}] [expr {$plate_x + 1.05}] [expr {-$cascode_bus + 0.25}]
via3 $plate_x [expr {-$cascode_bus}]
via2 [expr {$plate_x + 0.8}] [expr {-$cascode_bus}]

# decap bottom plates up to the vss strap, and R4 foot to the bottom plate
set vss_x [expr {$decap_x + 3}]
pair metal3 [expr {$vss_x - 0.25}] [expr {$decap_top - 0.5}] [expr {$vss_x + 0.25}] [expr {$tap_y + 0.25}]
pair metal2 [expr {$vss_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$vss_x + 0.9}] [expr {$tap_y + 0.3}]
foreach side {1 -1} {
    via2 $vss_x [expr {$side * $tap_y}]
    via1 [expr {$vss_x + 0.7}] [expr {$side * $tap_y}]
}
set r4_bottom [expr {$res_top - 19.65 - 4.16}]
set xc [expr {$r4_x + 0.175}]
rect metal2 [expr {$xc - 0.13}] [expr {$r4_bottom + 0.6}] [expr {$xc + 0.9}] [expr {$r4_bottom + 1.4}]
via1 $xc [expr {$r4_bottom + 1.0}]
rect metal3 [expr {$decap_x + $decap_w - 2}] [expr {$r4_bottom + 0.6}] [expr {$xc + 0.9}] [expr {$r4_bottom + 1.4}]
via2 [expr {$xc + 0.6}] [expr {$r4_bottom + 1.0}]

# PORTS
tag cs_i metal3 [expr {$gate_x1 - 1}] [expr {$t1_y + $lo}] $gate_x1 [expr {$t1_y + $hi}]
tag cs_q metal3 [expr {$gate_x1 - 1}] [expr {-$t1_y + $lo}] $gate_x1 [expr {-$t1_y + $hi}]
tag bias_c metal2 [expr {$bias_x - 0.2}] -0.5 [expr {$bias_x + 0.2}] 0.5
rect metal2 [expr {$bias_x - 1.3}] -0.5 [expr {$bias_x - 0.8}] 0.5
tag bias_v metal2 [expr {$bias_x - 1.3}] -0.5 [expr {$bias_x - 0.8}] 0.5
tag vdd metal2 {*}$vdd_box
tag vss metal1 [expr {$tail_x0}] -5.9 [expr {$tail_x0 + 2}] -5.15

# TURN
# A quarter turn clockwise puts the I half on the left, and the move brings the lower
# left corner to the origin. Instances must be selected by name, since select area
# takes only paint and labels here.
set half_height [expr {$row_edge + 2 * $gate_h + $gap}]
box -1um -50um [format %.3fum [expr {$gate_x1 + 1}]] 50um
select area *,labels
foreach name $instances {
    select more cell $name
}
clockwise 90
move n [format %.3fum $half_height]
select clear

# WRITE
save lq_couple
gds write lq_couple.gds
quit -noprompt
