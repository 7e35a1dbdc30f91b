# A stale lq_couple.mag from an earlier run names generated cells that were never saved.
file delete -force lq_couple.mag
load lq_couple
set instances {}

# The I half is drawn below y = 0 and the Q half above it. The cell is turned by a
# quarter turn at the end, so that I lies left of the vertical centre line.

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

# via pads with their metal around a centre; via1 is tall for the 0.23 um strips and
# wide (via1_wide) for the 0.23 um gate bars
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via1_wide {x y} {
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc flip {name how} {
    select cell $name
    foreach step $how {
        $step
    }
    select clear
}

# MOS UNITS
# One generator cell of nf fingers, 5 um each, centred on (x, y), with gate contacts at
# both ends. The generator places its diffusion and poly, not its outline, at the box.
# Strip k (0 to nf) sits at strip_x. With an even nf the odd strips are the inner ones,
# which neighbouring fingers share, and the even strips are the generator's drains.
# Strips keep their li full length, but metal1 only covers the fifth where via1 lands:
# "+20" is the bottom fifth, "-20" the top one and 20 the middle (100 gives full strips).
# Short metal1 halves the sidewall capacitance between neighbouring strips.
proc pitch {l} {
    if {$l < 0.26} {
        return 0.48
    }
    return [expr {$l + 0.29}]
}

proc half_width {l nf} {
    return [expr {$nf * [pitch $l] / 2 + 0.27}]
}

proc strip_x {l nf x k} {
    return [expr {$x - $nf * [pitch $l] / 2 + $k * [pitch $l]}]
}

proc mos {name l nf x y {how {}} {drain 100} {source 100} {gate 100}} {
    place [expr {$x - [half_width $l $nf] + 0.125}] [expr {$y - 2.94}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 5 l $l nf $nf guard 0 \
        topc 1 botc 1 full_metal 1 viadrn $drain viasrc $source viagate $gate
    lappend ::instances $name
    if {$how ne {}} {
        flip $name $how
    }
}

# dummy, every strip and gate under one metal1 plate
proc mos_dummy {name l x y} {
    mos $name $l 2 $x $y
    set half [half_width $l 2]
    rect metal1 [expr {$x - $half}] [expr {$y - 2.96}] [expr {$x + $half}] [expr {$y + 2.96}]
}

proc tap {x1 y1 x2 y2} {
    rect psubstratepdiff $x1 $y1 $x2 $y2
    rect psubstratepcontact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

# MIM UNITS
# A unit's cell is (s + 1.86) x (s + 0.4) um. Its top plate metal4 stops 0.395 um short
# of the cell's top and bottom and leaves the right 1.86 um to the bottom plate contact
# strip, which ends 0.06 um short. Turned units have the strip on the left.
proc mim {name size x y {how {}}} {
    place $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size nx 1 ny 1
    lappend ::instances $name
    if {$how ne {}} {
        flip $name $how
    }
}

# dummy: top plate joined to the bottom plate contact strip
proc mim_dummy {name size x y {how {}}} {
    mim $name $size $x $y $how
    set y_mid [expr {$y + ($size + 0.4) / 2}]
    if {[lsearch $how sideways] >= 0} {
        rect metal4 [expr {$x + 0.3}] [expr {$y_mid - 1}] [expr {$x + 2.2}] [expr {$y_mid + 1}]
    } else {
        rect metal4 [expr {$x + $size - 0.2}] [expr {$y_mid - 1}] [expr {$x + $size + 1.5}] [expr {$y_mid + 1}]
    }
}

# ARRAY GRID
set gap 1.5
set row_edge 4.5

set couple_size 16
set couple_w [expr {$couple_size + 1.86}]
set couple_h [expr {$couple_size + 0.4}]
set couple_pitch [expr {$couple_w + $gap}]
set couple_x1 [expr {5 * $couple_pitch + $couple_w}]
set inner_row [expr {-$row_edge - $couple_h}]
set outer_row [expr {$inner_row - $gap - $couple_h}]

proc column {c} {
    return [expr {$c * $::couple_pitch}]
}

# TAIL ROW
# XM5 (A) and XM6 (B) in ABBA order, ten fingers a unit, l = 0.75, with a two-finger
# dummy at each end. The even strips are vss, the inner odd ones the unit's
# common-source node. Both vss straps run the length of the row in metal2.
set tail_l 0.75
set tail_nf 10
set tail_half [half_width $tail_l $tail_nf]
set tail_step [expr {2 * $tail_half + 1.0}]
set tap_left 17.0
set tail_dummy_left [expr {$tap_left + 0.6 + 0.3 + 1.185}]
set tail_first [expr {$tail_dummy_left + 1.31 + 1.2 + $tail_half}]
set tail_centres {}
for {set i 0} {$i < 4} {incr i} {
    lappend tail_centres [expr {$tail_first + $i * $tail_step}]
}
set tail_last [lindex $tail_centres 3]
set tail_dummy_right [expr {$tail_last + $tail_half + 1.2 + 1.31}]

tap $tap_left -2.5 [expr {$tap_left + 0.6}] 2.5
rect metal1 $tap_left -2.96 [expr {$tail_dummy_left - 1.0}] 2.96
mos_dummy tail_dummy_0 $tail_l $tail_dummy_left 0
mos_dummy tail_dummy_1 $tail_l $tail_dummy_right 0

set units {A B B A}
for {set i 0} {$i < 4} {incr i} {
    set x [lindex $tail_centres $i]
    if {[lindex $units $i] eq "A"} {
        set side -1
        mos tail_$i $tail_l $tail_nf $x 0 {} +20 20
    } else {
        set side 1
        mos tail_$i $tail_l $tail_nf $x 0 upsidedown +20 20
    }
    for {set k 0} {$k <= $tail_nf} {incr k 2} {
        via1 [strip_x $tail_l $tail_nf $x $k] [expr {$side * 2.2}]
    }
    for {set k 1} {$k < $tail_nf} {incr k 2} {
        via1 [strip_x $tail_l $tail_nf $x $k] 0
    }
    rect metal2 [expr {[strip_x $tail_l $tail_nf $x 1] - 0.13}] -0.25 \
        [expr {[strip_x $tail_l $tail_nf $x [expr {$tail_nf - 1}]] + 0.13}] 0.25
}
pair metal2 [expr {$tail_dummy_left - 1.31}] 1.95 [expr {$tail_dummy_right + 1.31}] 2.45

# Each half's 2.3 mA runs to the left end on a met3 strap over its vss strap, joined to it by
# a via2 row, and drops to the dummy ring there. A 0.5 um met2 strap alone would carry
# 4.6 mA/um.
set vss_start [expr {$tail_dummy_left - 0.5}]
set vss_end [expr {$tail_last + $tail_half}]
pair via2 $vss_start 1.97 $vss_end 2.43
pair metal3 [expr {$tap_left - 0.9}] 1.95 $vss_end 2.75
pair metal3 [expr {$tap_left - 0.9}] 1.95 [expr {$tap_left - 0.2}] [expr {$row_edge + 0.3}]

# taps between the units, tied to the vss straps, so no diffusion is 15 um from one
for {set i 0} {$i < 3} {incr i} {
    set x [expr {[lindex $tail_centres $i] + $tail_step / 2}]
    tap [expr {$x - 0.205}] -2.5 [expr {$x + 0.205}] 2.5
    via1 $x 2.2
    via1 $x -2.2
}
foreach x [list $tail_dummy_left $tail_dummy_right] {
    foreach y {-2.2 2.2} {
        via1 [expr {$x - 0.5}] $y
        via1 [expr {$x + 0.5}] $y
    }
}

# bias_c gate bars on both sides, joined through every poly finger
set bias_x0 [expr {$tail_first - $tail_half + 0.4}]
set bias_x1 [expr {$tail_last + $tail_half - 0.4}]
pair metal1 $bias_x0 2.66 $bias_x1 2.89

# PAIR ROW
# XM1 (A) and XM2 (B) in ABBA order, eight fingers a unit. The even strips are the drain
# (mid) and the inner odd ones the source (src). At l = 0.15 the fingers are contacted at
# alternate ends, so a metal1 link on the right of each unit joins its two gate bars.
set pair_l 0.15
set pair_nf 8
set pair_half [half_width $pair_l $pair_nf]
set pair_step 4.8
set tap_middle [expr {$tail_dummy_right + 1.185 + 0.3}]
set pair_dummy_left [expr {$tap_middle + 0.6 + 0.3 + 0.625}]
set pair_first [expr {$pair_dummy_left + 3.1}]
set pair_centres {}
for {set i 0} {$i < 4} {incr i} {
    lappend pair_centres [expr {$pair_first + $i * $pair_step}]
}
set pair_last [lindex $pair_centres 3]
set pair_dummy_right [expr {$pair_last + 3.4}]
set tap_right [expr {$pair_dummy_right + 0.625 + 0.3}]

tap $tap_middle -2.5 [expr {$tap_middle + 0.6}] 2.5
rect metal1 [expr {$tail_dummy_right + 1.0}] -2.5 [expr {$pair_dummy_left - 0.5}] 2.5
tap $tap_right -2.5 [expr {$tap_right + 0.6}] 2.5
rect metal1 [expr {$pair_dummy_right + 0.5}] -2.96 [expr {$tap_right + 0.6}] 2.96
mos_dummy pair_dummy_0 $pair_l $pair_dummy_left 0
mos_dummy pair_dummy_1 $pair_l $pair_dummy_right 0

for {set i 0} {$i < 4} {incr i} {
    set x [lindex $pair_centres $i]
    if {[lindex $units $i] eq "A"} {
        set side -1
        mos pair_$i $pair_l $pair_nf $x 0 {} +20 20
    } else {
        set side 1
        mos pair_$i $pair_l $pair_nf $x 0 upsidedown +20 20
    }
    for {set k 0} {$k <= $pair_nf} {incr k 2} {
        set xs [strip_x $pair_l $pair_nf $x $k]
        set y [expr {$side * 2.12}]
        rect via1 [expr {$xs - 0.13}] [expr {$y - 0.32}] [expr {$xs + 0.13}] [expr {$y + 0.32}]
    }
    # Every inner strip carries two fingers' current, a quarter of the unit's 1.15 mA, so
    # its via1 has two cuts.
    for {set k 1} {$k < $pair_nf} {incr k 2} {
        set xs [strip_x $pair_l $pair_nf $x $k]
        rect via1 [expr {$xs - 0.13}] -0.32 [expr {$xs + 0.13}] 0.32
    }
    rect metal2 [expr {[strip_x $pair_l $pair_nf $x 1] - 0.13}] -0.38 \
        [expr {[strip_x $pair_l $pair_nf $x [expr {$pair_nf - 1}]] + 0.13}] 0.38

    # gate bars, the link and its way up to the gate line
    set link [expr {$x + 2.33}]
    pair metal1 [expr {$x - 1.825}] 2.66 [expr {$link + 0.13}] 2.89
    rect metal1 [expr {$link - 0.13}] -2.89 [expr {$link + 0.13}] 2.89
    via1 $link [expr {$side * 1.45}]
    rect metal2 [expr {$link - 0.2}] [expr {$side * 1.61}] [expr {$link + 0.2}] [expr {$side * 0.8}]
    via2 $link [expr {$side * 1.0}]
}

# mid straps along the row and out to the cascodes past the ring
# The met2 strap joins the two units of each half, and the half's 2.3 mA rises through a via2
# row at its unit nearer the cascode (the last A unit, the second B unit) onto met3, which
# runs to the cascode. Both met3 lines start at the second unit, so they stay mirror images.
set cascode_x [expr {$couple_x1 + 9.14}]
set mid_end [expr {$cascode_x - 5.25}]
set mid_first [expr {[strip_x $pair_l $pair_nf $pair_first 0] - 0.13}]
set mid_last [expr {[strip_x $pair_l $pair_nf $pair_last $pair_nf] + 0.13}]
set inner_unit [lindex $pair_centres 2]
set mid_b0 [expr {[strip_x $pair_l $pair_nf $inner_unit 0] - 0.13}]
set mid_b1 [expr {[strip_x $pair_l $pair_nf $inner_unit $pair_nf] + 0.13}]
set mid_a0 [expr {[strip_x $pair_l $pair_nf $pair_last 0] - 0.13}]
pair metal2 $mid_first 1.76 $mid_last 2.55
rect via2 $mid_a0 -2.43 $mid_last -1.97
rect via2 $mid_b0 1.97 $mid_b1 2.43
pair metal3 $mid_b0 1.95 $mid_end 2.45

# SOURCE STUBS
# Each unit's source strap goes up through via2 and via3 and drops on metal4 onto the top
# plate of the coupling unit beside it: A units onto XC3 below, B units onto XC4 above.
# x is kept where the drop meets a top plate and clears the crossings.
# Each stub carries one unit's 1.15 mA, so it has four via2 and four via3 cuts.
proc stub {x side} {
    rect metal2 [expr {$x - 0.66}] -0.44 [expr {$x + 0.26}] 0.44
    rect via2 [expr {$x - 0.54}] -0.34 [expr {$x + 0.14}] 0.34
    rect metal3 [expr {$x - 0.66}] -0.44 [expr {$x + 1.25}] 0.44
    rect via3 [expr {$x + 0.39}] -0.36 [expr {$x + 1.11}] 0.36
    set reach [expr {$side * ($::row_edge + 0.7)}]
    rect metal4 [expr {$x + 0.35}] [expr {min(-0.38, $reach)}] [expr {$x + 1.15}] [expr {max(0.38, $reach)}]
}

foreach x $tail_centres kind $units {
    if {$kind eq "A"} {
        stub [expr {$x - 0.6}] -1
    } else {
        stub [expr {$x + 1.4}] 1
    }
}
foreach x $pair_centres kind $units {
    if {$kind eq "A"} {
        stub [expr {$x + 0.6}] -1
    } else {
        stub [expr {$x - 0.4}] 1
    }
}

# COUPLING ARRAY
# XC3 in the four inner units below the rows and XC4 turned by half a turn above them,
# inside a ring of dummies. XC3's top plates and XC4's bottom plates are src_i. The top
# plates of each row are strapped on metal5 over the units, the bottom plates by metal3
# bridges, and each net crosses the rows once on metal4.
for {set c 0} {$c < 6} {incr c} {
    set x [column $c]
    if {$c == 0 || $c == 5} {
        mim_dummy couple_dummy_i$c $couple_size $x $inner_row
        mim_dummy couple_dummy_q$c $couple_size $x $row_edge {upsidedown sideways}
    } else {
        mim couple_i$c $couple_size $x $inner_row
        mim couple_q$c $couple_size $x $row_edge {upsidedown sideways}
    }
    mim_dummy couple_dummy_bottom$c $couple_size $x $outer_row
    mim_dummy couple_dummy_top$c $couple_size $x [expr {$row_edge + $couple_h + $gap}] {upsidedown sideways}
}

# Via4 may not sit on the generator's via3, so each top plate gets a metal4 tab into the
# gap on its outer side, and a metal5 riser from the strap meets it there.
set plate_y [expr {$inner_row + $couple_h / 2}]
set tab_y [expr {$inner_row - 0.45}]
pair metal5 [expr {[column 1] + 1.0}] [expr {$plate_y - 0.8}] [expr {[column 4] + 15.0}] [expr {$plate_y + 0.8}]
for {set c 1} {$c < 5} {incr c} {
    foreach x [list [expr {[column $c] + 8.0}] [expr {[column $c] + 9.86}]] side {-1 1} {
        set y [expr {-$side * $tab_y}]
        rect metal4 [expr {$x - 0.8}] [expr {$y - 1.35 * $side}] [expr {$x + 0.8}] [expr {$y + 0.79 * $side}]
        rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        rect metal5 [expr {$x - 0.8}] [expr {$y + 0.8 * $side}] [expr {$x + 0.8}] [expr {-$side * ($plate_y - 0.8)}]
    }
    if {$c < 4} {
        pair metal3 [expr {[column $c] + $couple_w - 0.1}] [expr {$plate_y - 2}] [expr {[column [expr {$c + 1}]] + 0.1}] [expr {$plate_y + 2}]
    }
}

# crossings: XC3's strip in column 2 up to XC4's top plate (src_q), and XC4's strip in
# column 3 down to XC3's top plate (src_i)
set cross_q [expr {[column 2] + 16.95}]
rect metal4 $cross_q [expr {-$row_edge - 0.3}] [expr {$cross_q + 0.96}] [expr {$row_edge + 0.7}]
set cross_i [expr {$couple_x1 - $cross_q - 0.96}]
rect metal4 $cross_i [expr {-$row_edge - 0.7}] [expr {$cross_i + 0.96}] [expr {$row_edge + 0.3}]

# dummy ring on metal3 to vss
for {set c 0} {$c < 5} {incr c} {
    pair metal3 [expr {[column $c] + $couple_w - 0.1}] [expr {$outer_row + 2}] [expr {[column [expr {$c + 1}]] + 0.1}] [expr {$outer_row + 4}]
}
foreach c {0 5} {
    set x [expr {[column $c] + 2}]
    pair metal3 $x [expr {$inner_row - $gap - 0.1}] [expr {$x + 2}] [expr {$inner_row + 0.1}]
}

# ring to the row's taps, each tie turned away from the active units. The left tap reaches
# the ring through the dummy and the vss strap, so no tie there runs beside the met3 drop.
foreach x [list [expr {$tap_right + 0.3}]] dir {1} {
    pair metal1 [expr {$x - 0.3}] -3.85 [expr {$x + 0.3}] -2.4
    pair metal2 [expr {$x - 0.3 * $dir}] -3.85 [expr {$x + 1.1 * $dir}] -3.35
    foreach side {-1 1} {
        via1_wide $x [expr {$side * 3.6}]
        via2 [expr {$x + 0.8 * $dir}] [expr {$side * 3.6}]
    }
    pair metal3 [expr {$x + 0.5 * $dir}] [expr {-$row_edge - 0.3}] [expr {$x + 1.2 * $dir}] -3.35
}

# The Q half's tail current crosses to the I half's bus, which holds the vss port.
rect metal3 6.0 [expr {-$row_edge - 0.1}] 10.0 [expr {$row_edge + 0.1}]

# CASCODES
# XM3 below the centre line and XM4 above it as its mirror image, twenty fingers in one
# cell with mid on the inner strips. Each sits in its own p-well on mid inside a deep
# n-well on vdd, because cs reaches 2.05 V at the ff_cold tank peaks and a body on vss
# would put all of it across the drain junction.
set cascode_l 0.15
set cascode_nf 20
set cascode_y -7.2
mos cascode_i $cascode_l $cascode_nf $cascode_x $cascode_y {} +20 -20
mos cascode_q $cascode_l $cascode_nf $cascode_x [expr {-$cascode_y}] upsidedown +20 -20

for {set k 0} {$k <= $cascode_nf} {incr k} {
    set xs [strip_x $cascode_l $cascode_nf $cascode_x $k]
    if {$k % 2} {
        pair via1 [expr {$xs - 0.13}] [expr {$cascode_y + 2.04}] [expr {$xs + 0.13}] [expr {$cascode_y + 2.36}]
    } else {
        pair via1 [expr {$xs - 0.13}] [expr {$cascode_y - 2.36}] [expr {$xs + 0.13}] [expr {$cascode_y - 2.04}]
    }
}

# end dummies
# Two fingers at each row end on their own diffusion, 0.27 um from the row, joined on li
# and tied to the body. The body is mid here, and any diffusion in this p-well faces mid
# across its junction, so only a tie to mid itself keeps that capacitance off the node.
# The gate contacts carry no metal1, so the gate bars can cross the right dummy.
set dummy_offset [expr {4.945 + 0.27 + 0.625}]
set dummy_grow [expr {0.27 + 1.25}]
foreach name {i q} y [list $cascode_y [expr {-$cascode_y}]] how {{} upsidedown} {
    mos cascode_dummy_${name}0 $cascode_l 2 [expr {$cascode_x - $dummy_offset}] $y $how -20 -20 0
    mos cascode_dummy_${name}1 $cascode_l 2 [expr {$cascode_x + $dummy_offset}] $y $how -20 -20 0
}
set body_x [expr {$cascode_x - 4.945 - $dummy_grow - 0.3 - 0.5}]
foreach side {-1 1} {
    set x [expr {$cascode_x + $side * $dummy_offset}]
    if {$side < 0} {
        set li_x0 $body_x
    } else {
        set li_x0 [expr {$x - 0.565}]
    }
    pair locali $li_x0 [expr {$cascode_y - 2.86}] [expr {$x + 0.565}] [expr {$cascode_y + 2.86}]
    foreach k {-1 0 1} {
        set xs [expr {$x + $k * [pitch $cascode_l]}]
        pair via1 [expr {$xs - 0.13}] [expr {$cascode_y + 2.04}] [expr {$xs + 0.13}] [expr {$cascode_y + 2.36}]
    }
}

# mid strap, body tap on the left and the mid line down to it
set mid_strap_x1 [expr {$cascode_x + $dummy_offset + [pitch $cascode_l] + 0.13}]
pair metal2 $body_x [expr {$cascode_y + 1.95}] $mid_strap_x1 [expr {$cascode_y + 2.45}]
pair psubstratepdiff $body_x [expr {$cascode_y - 2.5}] [expr {$body_x + 0.5}] [expr {$cascode_y + 2.5}]
pair psubstratepcontact [expr {$body_x + 0.12}] [expr {$cascode_y - 2.38}] [expr {$body_x + 0.38}] [expr {$cascode_y + 2.38}]
pair locali $body_x [expr {$cascode_y - 2.5}] [expr {$body_x + 0.5}] [expr {$cascode_y + 2.5}]
pair mcon [expr {$body_x + 0.12}] [expr {$cascode_y - 2.38}] [expr {$body_x + 0.38}] [expr {$cascode_y + 2.38}]
pair metal1 $body_x [expr {$cascode_y - 2.5}] [expr {$body_x + 0.5}] [expr {$cascode_y + 2.5}]
pair via1 [expr {$body_x + 0.12}] [expr {$cascode_y + 1.84}] [expr {$body_x + 0.38}] [expr {$cascode_y + 2.16}]
pair metal3 [expr {$mid_end - 0.5}] [expr {$cascode_y + 1.95}] $mid_end -1.95
set cascode_first [expr {[strip_x $cascode_l $cascode_nf $cascode_x 1] - 0.13}]
set cascode_last [expr {[strip_x $cascode_l $cascode_nf $cascode_x [expr {$cascode_nf - 1}]] + 0.13}]
pair via2 $cascode_first [expr {$cascode_y + 1.97}] $cascode_last [expr {$cascode_y + 2.43}]
pair metal3 [expr {$mid_end - 0.5}] [expr {$cascode_y + 1.95}] $cascode_last [expr {$cascode_y + 2.45}]

# gate bars joined on the right past the dummy, cascode_gate out on metal2
set cascode_link [expr {$cascode_x + 5.25 + $dummy_grow}]
pair metal1 [expr {$cascode_x - 4.705}] [expr {$cascode_y + 2.66}] [expr {$cascode_link + 0.13}] [expr {$cascode_y + 2.89}]
pair metal1 [expr {$cascode_x - 4.705}] [expr {$cascode_y - 2.89}] [expr {$cascode_link + 0.13}] [expr {$cascode_y - 2.66}]
pair metal1 [expr {$cascode_link - 0.13}] [expr {$cascode_y - 2.89}] [expr {$cascode_link + 0.13}] [expr {$cascode_y + 2.89}]
pair via1 [expr {$cascode_link - 0.13}] [expr {$cascode_y - 0.16}] [expr {$cascode_link + 0.13}] [expr {$cascode_y + 0.16}]

# cs strap, out to the right on metal3
set cs_via [expr {$cascode_x + 5.9}]
pair metal2 [expr {$cascode_x - 4.93}] [expr {$cascode_y - 2.45}] [expr {$cs_via + 0.2}] [expr {$cascode_y - 1.95}]
pair via2 [expr {$cascode_x - 4.9}] [expr {$cascode_y - 2.43}] [expr {$cs_via + 0.18}] [expr {$cascode_y - 1.97}]
pair metal3 [expr {$cascode_x - 4.93}] [expr {$cascode_y - 2.45}] [expr {$cs_via + 0.2}] [expr {$cascode_y - 1.95}]

# p-well and deep n-well; the kit's generator paints the n-well ring and its li tap
set well_x0 [expr {$body_x - 0.34 - 1.03}]
set well_x1 [expr {$cascode_x + 4.945 + $dummy_grow + 0.34 + 1.03}]
set well_y0 [expr {$cascode_y - 3.0 - 1.03}]
set well_y1 [expr {$cascode_y + 3.0 + 1.03}]
box ${well_x0}um ${well_y0}um ${well_x1}um ${well_y1}um
sky130::deep_nwell_draw
box ${well_x0}um [expr {-$well_y1}]um ${well_x1}um [expr {-$well_y0}]um
sky130::deep_nwell_draw

# vdd on the far side of each n-well ring
set vdd_y [expr {$well_y0 - 0.03}]
pair metal1 [expr {$well_x0 + 1.0}] [expr {$vdd_y - 0.2}] [expr {$well_x1 - 1.0}] [expr {$vdd_y + 0.2}]
pair mcon [expr {$well_x0 + 1.1}] [expr {$vdd_y - 0.085}] [expr {$well_x1 - 1.1}] [expr {$vdd_y + 0.085}]
pair via1 [expr {$well_x0 + 1.1}] [expr {$vdd_y - 0.13}] [expr {$well_x1 - 1.1}] [expr {$vdd_y + 0.13}]

# DECOUPLING
# C5 (gate_bias) below the I cascode and C6 (cascode_gate) above the Q cascode, bottom
# plates on vss. Each top plate is reached from the edge that faces the centre line.
set decap_size 20
set decap_x [expr {$couple_x1 + 1.625}]
set decap_y 14.5
mim decap_bias $decap_size $decap_x [expr {-$decap_y - $decap_size - 0.4}]
mim decap_cascode $decap_size $decap_x $decap_y upsidedown
set gate_bias_y -12.6
set decap_tab [expr {$decap_x + 10}]
foreach side {-1 1} {
    rect metal4 [expr {$decap_tab - 0.25}] [expr {$side * ($decap_y + 0.7)}] [expr {$decap_tab + 0.25}] [expr {$side * 12.35}]
    via3 $decap_tab [expr {$side * 12.6}]
}

# RESISTORS
# Cells stand upright, placed by their poly; a terminal's metal1 runs from 0.23 to
# 2.335 um inside the cell's end. R1 and R2 hang from the gate lines, R4, R5 and R3 stand below the I cascode.
proc resistor {name l x top} {
    place [expr {$x - 0.175}] [expr {$top - $l - 4.36}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx 1 guard 0
    lappend ::instances $name
}

set gate_res_x 140.5
set gate_res_l 11
resistor gate_res_i $gate_res_l $gate_res_x -2.6
resistor gate_res_q $gate_res_l $gate_res_x [expr {2.6 + $gate_res_l + 4.56}]
set gate_res_far [expr {2.6 + $gate_res_l + 4.56 - 1.4}]
set bias_spine 142.1
foreach side {-1 1} {
    # near end to the gate line
    via1 $gate_res_x [expr {$side * 3.2}]
    rect metal2 [expr {$gate_res_x - 0.2}] [expr {$side * 3.4}] [expr {$gate_res_x + 0.2}] [expr {$side * 0.8}]
    via2 $gate_res_x [expr {$side * 1.0}]
    # far end to the gate_bias spine
    set y [expr {$side * $gate_res_far}]
    via1 $gate_res_x $y
    rect metal2 [expr {$gate_res_x - 0.13}] [expr {$y - 0.2}] [expr {$bias_spine - 0.4}] [expr {$y + 0.2}]
    via2 [expr {$bias_spine - 0.6}] $y
    rect metal3 [expr {$bias_spine - 0.8}] [expr {$y - 0.2}] [expr {$bias_spine + 0.2}] [expr {$y + 0.2}]
    via3 $bias_spine $y
}
rect metal4 [expr {$bias_spine - 0.25}] [expr {-$gate_res_far - 0.25}] [expr {$bias_spine + 0.25}] [expr {$gate_res_far + 0.25}]
via3 $bias_spine $gate_bias_y

# divider: R3 vdd to cascode_gate, R5 cascode_gate to gate_bias, R4 gate_bias to vss
set divider_mid_x 147.5
set divider_top_x 150.5
set divider_bottom_x 144.5
resistor divider_mid 3.05 $divider_mid_x -6.3
resistor divider_top 2.3 $divider_top_x -6.3
resistor divider_bottom 19.65 $divider_bottom_x -11.0
foreach x [list $divider_mid_x $divider_top_x] {
    via1 $x $cascode_y
}
foreach x [list $divider_mid_x $divider_bottom_x] {
    via1 $x -12.3
    rect metal2 [expr {$x - 0.2}] -13.0 [expr {$x + 0.2}] -12.14
    via2 $x -12.8
}
rect metal3 [expr {$decap_tab - 0.25}] [expr {$gate_bias_y - 0.25}] [expr {$divider_mid_x + 0.2}] [expr {$gate_bias_y + 0.25}]

# CASCODE_GATE
# Both cascode links out on metal2, joined by a riser beside the n-wells that also meets C6.
set cascode_riser 134.0
rect metal2 $cascode_link [expr {$cascode_y - 0.25}] [expr {$divider_top_x + 0.2}] [expr {$cascode_y + 0.25}]
rect metal2 $cascode_link [expr {-$cascode_y - 0.25}] [expr {$cascode_riser + 0.25}] [expr {-$cascode_y + 0.25}]
rect metal2 [expr {$cascode_riser - 0.25}] [expr {$cascode_y - 0.25}] [expr {$cascode_riser + 0.25}] 12.05
via2 $cascode_riser 11.85
rect metal3 [expr {$decap_tab - 0.25}] 12.35 [expr {$cascode_riser + 0.2}] 12.85
rect metal3 [expr {$cascode_riser - 0.2}] 11.65 [expr {$cascode_riser + 0.2}] 12.85

# VDD
# The I ring's strip runs on to R3. The Q ring's strip joins it on a metal4 riser.
set vdd_riser 131.8
rect metal2 [expr {$well_x0 + 1.1}] [expr {$vdd_y - 0.2}] [expr {$divider_top_x + 0.2}] [expr {$vdd_y + 0.2}]
rect metal2 [expr {$well_x0 + 1.1}] [expr {-$vdd_y - 0.2}] [expr {$vdd_riser - 0.4}] [expr {-$vdd_y + 0.2}]
foreach side {-1 1} {
    set y [expr {$side * -$vdd_y}]
    via2 [expr {$vdd_riser - 0.6}] $y
    rect metal3 [expr {$vdd_riser - 0.8}] [expr {$y - 0.2}] [expr {$vdd_riser + 0.2}] [expr {$y + 0.2}]
    via3 $vdd_riser $y
}
rect metal4 [expr {$vdd_riser - 0.25}] [expr {$vdd_y - 0.2}] [expr {$vdd_riser + 0.25}] [expr {-$vdd_y + 0.2}]
via1 $divider_top_x $vdd_y

# GATE ARRAY
# XC1 below the centre line and XC2 above as its mirror image, in a ring of dummies.
# cs comes in on metal3 to the top plate, and the gate line meets the bottom plate strip.
set gate_size 17
set gate_w [expr {$gate_size + 1.86}]
set gate_h [expr {$gate_size + 0.4}]
set gate_pitch [expr {$gate_w + $gap}]
set gate_x0 155.0
set gate_x1 [expr {$gate_x0 + 2 * $gate_pitch + $gate_w}]
set gate_inner [expr {-$row_edge - $gate_h}]
set gate_outer [expr {$gate_inner - $gap - $gate_h}]
for {set c 0} {$c < 3} {incr c} {
    set x [expr {$gate_x0 + $c * $gate_pitch}]
    if {$c == 1} {
        mim gate_i $gate_size $x $gate_inner
        mim gate_q $gate_size $x $row_edge upsidedown
    } else {
        mim_dummy gate_dummy_i$c $gate_size $x $gate_inner
        mim_dummy gate_dummy_q$c $gate_size $x $row_edge upsidedown
    }
    mim_dummy gate_dummy_bottom$c $gate_size $x $gate_outer
    mim_dummy gate_dummy_top$c $gate_size $x [expr {$row_edge + $gate_h + $gap}] upsidedown
}

set cs_turn 152.5
set gate_centre [expr {$gate_x0 + $gate_pitch}]
set cs_tab [expr {$gate_centre + $gate_size / 2.0}]
set gate_strip [expr {$gate_centre + $gate_size + 1.6}]
pair metal3 [expr {$pair_first + 2.13}] 0.75 [expr {$gate_strip + 0.25}] 1.25
pair metal3 $cs_via [expr {$cascode_y - 2.45}] [expr {$cs_turn + 0.25}] [expr {$cascode_y - 1.95}]
pair metal3 [expr {$cs_turn - 0.25}] [expr {$cascode_y - 2.45}] [expr {$cs_turn + 0.25}] -2.75
pair metal3 [expr {$cs_turn - 0.25}] -3.25 [expr {$cs_tab + 0.25}] -2.75
pair metal4 [expr {$cs_tab - 0.25}] [expr {-$row_edge - 0.7}] [expr {$cs_tab + 0.25}] -2.8
pair metal4 [expr {$gate_strip - 0.25}] [expr {-$row_edge - 0.45}] [expr {$gate_strip + 0.25}] -0.8
foreach side {-1 1} {
    via3 $cs_tab [expr {$side * 3.0}]
    via3 $gate_strip [expr {$side * 1.0}]
}

# gate ring on metal3
for {set c 0} {$c < 2} {incr c} {
    set x [expr {$gate_x0 + $c * $gate_pitch + $gate_w}]
    pair metal3 [expr {$x - 0.1}] [expr {$gate_outer + 2}] [expr {$x + $gap + 0.1}] [expr {$gate_outer + 4}]
}
foreach c {0 2} {
    set x [expr {$gate_x0 + $c * $gate_pitch + 2}]
    pair metal3 $x [expr {$gate_inner - $gap - 0.1}] [expr {$x + 2}] [expr {$gate_inner + 0.1}]
}

# VSS
# A metal3 bus along each long side meets both dummy rings, C5 and C6 and the foot of R4.
set bus_y -42.8
pair metal3 0 $bus_y $gate_x1 [expr {$bus_y + 0.8}]
rect metal3 0 $bus_y 4 [expr {$bus_y + 1.5}]
pair metal3 2 [expr {$bus_y + 0.5}] 4 [expr {$outer_row + 0.1}]
pair metal3 [expr {$gate_x0 + 2}] [expr {$bus_y + 0.5}] [expr {$gate_x0 + 4}] [expr {$gate_outer + 0.1}]
pair metal3 [expr {$decap_x + 1}] [expr {$bus_y + 0.5}] [expr {$decap_x + 3}] [expr {-$decap_y - $decap_size - 0.3}]
set r4_foot [expr {-11.0 - 19.65 - 4.56 + 1.2}]
via1 $divider_bottom_x $r4_foot
rect metal2 [expr {$divider_bottom_x - 0.2}] [expr {$bus_y + 0.2}] [expr {$divider_bottom_x + 0.2}] [expr {$r4_foot + 0.2}]
via2 $divider_bottom_x [expr {$bus_y + 0.4}]

# BIAS_C
# The lower gate bar leaves on metal2 under the tail dummy to the cell edge.
set bias_via [expr {$bias_x0 + 0.2}]
via1_wide $bias_via -2.775
rect metal2 0 -2.905 [expr {$bias_via + 0.16}] -2.645

# PORTS
tag cs_i metal3 [expr {$cs_turn - 0.25}] -3.25 [expr {$cs_turn + 0.75}] -2.75
tag cs_q metal3 [expr {$cs_turn - 0.25}] 2.75 [expr {$cs_turn + 0.75}] 3.25
tag bias_c metal2 0 -2.905 1 -2.645
rect metal2 0 -0.25 1 0.25
tag bias_v metal2 0 -0.25 1 0.25
tag vdd metal2 [expr {$divider_top_x - 1.2}] [expr {$vdd_y - 0.2}] [expr {$divider_top_x - 0.2}] [expr {$vdd_y + 0.2}]
tag vss metal3 0 $bus_y 2 [expr {$bus_y + 0.8}]

# TURN
# A quarter turn clockwise about the lower left corner puts the I half on the left, and
# the move brings that corner back to the origin. Instances must be selected by name,
# since select area takes only paint and labels here.
box -1um [format %.3fum [expr {$bus_y - 1}]] [format %.3fum [expr {$gate_x1 + 1}]] [format %.3fum [expr {1 - $bus_y}]]
select area *,labels
foreach name $instances {
    select more cell $name
}
clockwise 90
move n [format %.3fum [expr {-$bus_y}]]
select clear

# WRITE
save lq_couple
gds write lq_couple.gds
quit -noprompt
