# Tails: both 40/0.75 tail sources as eight 5 um fingers each in one ABBA row, a dummy at
# each end. The 20/0.15 cascodes sit above in two mirrored deep n-wells, each p-well on its
# own tail node, because cs rises to 2.05 V at the tank peaks. The cascode gate divider and
# its MIM sit above them.

cellname rename (UNNAMED) lq_tails
load lq_tails
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# one via1 from a 0.23 um met1 strip starting at x to the middle of a track
proc via_on {x track} {
    set middle [expr {([lindex $track 0] + [lindex $track 1]) / 2.0}]
    rect via1 [expr {$x - 0.015}] [expr {$middle - 0.16}] [expr {$x + 0.245}] [expr {$middle + 0.16}]
}

# met3 from one met2 track to another, with a via2 array on each
proc vertical {x from to {width 0.6}} {
    set bottom [expr {min([lindex $from 0], [lindex $to 0])}]
    set top [expr {max([lindex $from 1], [lindex $to 1])}]
    rect metal3 $x $bottom [expr {$x + $width}] $top
    foreach track [list $from $to] {
        rect via2 [expr {$x + 0.05}] [expr {[lindex $track 0] + 0.05}] [expr {$x + $width - 0.05}] [expr {[lindex $track 1] - 0.05}]
    }
}

proc tap {x1 y1 x2 y2} {
    rect psubstratepdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect psubstratepcontact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc ring {x1 y1 x2 y2} {
    tap $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# a row of single-finger nfets with their gate contact on top; kinds D (dummy), A, B
# returns the x of each finger
proc fingers {prefix x0 y0 pitch order w l} {
    set places {}
    set u 0
    foreach kind $order {
        set x [expr {$x0 + $u * $pitch}]
        box ${x}um ${y0}um ${x}um ${y0}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $prefix$u w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1
        lappend places $x
        incr u
    }
    return $places
}

# TAIL ROW
set tail_pitch 1.7
set tail_order [concat D [lrepeat 4 A B B A] D]
set tail_x [fingers T 0 0 $tail_pitch $tail_order 5 0.75]
set tail_width [expr {[lindex $tail_x end] + 1.33}]
set centre [expr {$tail_width / 2.0}]
set left -3.0
set right [expr {$tail_width + 3.0}]

set ground {0.70 1.50}
set tail_i {2.20 2.80}
set tail_q {3.50 4.10}
foreach track [list $tail_i $tail_q] {
    rect metal2 $left [lindex $track 0] $right [lindex $track 1]
}
rect metal2 0 [lindex $ground 0] $tail_width [lindex $ground 1]

foreach kind $tail_order x $tail_x {
    if {$x + 0.665 < $centre} {
        set drain [expr {$x + 1.07}]
        set src [expr {$x + 0.03}]
    } else {
        set drain [expr {$x + 0.03}]
        set src [expr {$x + 1.07}]
    }
    switch $kind {
        D {
            rect metal1 [expr {$x + 0.03}] 0.13 [expr {$x + 1.30}] 5.52
        }
        A {
            via_on $drain $tail_i
            via_on $src $ground
        }
        B {
            via_on $drain $tail_q
            via_on $src $ground
        }
    }
}

# gate bar on bias_t, dummies left off it
set gate_left [expr {[lindex $tail_x 1] + 0.31}]
set gate_right [expr {[lindex $tail_x end-1] + 1.02}]
rect metal1 $gate_left 5.29 $gate_right 5.75

# substrate ring on vss with the dummies tied to it
set tail_ring [list -1.6 -1.2 [expr {$tail_width + 1.6}] 6.9]
ring {*}$tail_ring
rect metal1 -1.0 2.0 0.03 3.0
rect metal1 [expr {$tail_width - 0.03}] 2.0 [expr {$tail_width + 1.0}] 3.0

# VSS EXIT
# Both tails' current leaves the ground track at the centre through a via2 array and one met3
# line down to the port, so each half of the track carries one tail. The ring is tied to the
# line at that one place only, to keep the tail current out of its 0.6 um metal1.
rect metal2 [expr {$centre - 0.6}] [lindex $ground 0] [expr {$centre + 0.6}] [lindex $ground 1]
rect via2 [expr {$centre - 0.6}] [expr {[lindex $ground 0] + 0.02}] [expr {$centre + 0.6}] [expr {[lindex $ground 1] - 0.02}]
rect metal3 [expr {$centre - 0.6}] [lindex $ground 0] [expr {$centre + 0.6}] [lindex $ground 1]
rect metal3 [expr {$centre - 0.3}] -1.2 [expr {$centre + 0.3}] [lindex $ground 1]
rect metal2 [expr {$centre - 0.3}] -1.2 [expr {$centre + 0.3}] -0.6
rect via1 [expr {$centre - 0.2}] -1.15 [expr {$centre + 0.2}] -0.65
rect via2 [expr {$centre - 0.3}] -1.2 [expr {$centre + 0.3}] -0.6

# CASCODES
# Four 5 um fingers and two dummies per side; the Q block mirrors the I block
set cascode_pitch 1.1
set cascode_order [concat D [lrepeat 4 A] D]
set cascode_width [expr {5 * $cascode_pitch + 0.73}]
set cascode_y 13.0
set source_track [list [expr {$cascode_y + 0.9}] [expr {$cascode_y + 1.5}]]
set drain_track [list [expr {$cascode_y + 3.5}] [expr {$cascode_y + 4.1}]]
set gate_bus {24.0 24.6}

proc cascode {side x0 mirrored} {
    global cascode_pitch cascode_order cascode_width cascode_y source_track drain_track gate_bus left right
    set places [fingers C$side $x0 $cascode_y $cascode_pitch $cascode_order 5 0.15]
    set x1 [expr {$x0 + $cascode_width}]

    # tracks: source on the tail node, drain on cs
    if {$mirrored} {
        set track_left [expr {$x0 - 2.0}]
        set track_right $right
    } else {
        set track_left $left
        set track_right [expr {$x1 + 2.0}]
    }
    rect metal2 $track_left [lindex $source_track 0] $track_right [lindex $source_track 1]
    rect metal2 [expr {$x0 - 2.0}] [lindex $drain_track 0] [expr {$x1 + 2.0}] [lindex $drain_track 1]

    foreach kind $cascode_order x $places {
        if {$mirrored} {
            set drain [expr {$x + 0.03}]
            set src [expr {$x + 0.47}]
        } else {
            set drain [expr {$x + 0.47}]
            set src [expr {$x + 0.03}]
        }
        if {$kind eq "D"} {
            rect metal1 [expr {$x + 0.03}] [expr {$cascode_y + 0.13}] [expr {$x + 0.70}] [expr {$cascode_y + 5.52}]
            via_on [expr {$x + 0.03}] $source_track
        } else {
            via_on $drain $drain_track
            via_on $src $source_track
        }
    }

    # gate bar, lifted to the cascode gate bus on met3 at the middle
    set gate_left [expr {[lindex $places 1] + 0.22}]
    set gate_right [expr {[lindex $places end-1] + 0.51}]
    set top [expr {$cascode_y + 5.13}]
    rect metal1 $gate_left [expr {$top + 0.16}] $gate_right [expr {$top + 0.62}]
    set middle [expr {($x0 + $x1) / 2.0}]
    rect metal1 [expr {$middle - 0.3}] [expr {$top + 0.16}] [expr {$middle + 0.3}] [expr {$top + 1.5}]
    rect metal2 [expr {$middle - 0.3}] [expr {$top + 0.9}] [expr {$middle + 0.3}] [expr {$top + 1.5}]
    rect via1 [expr {$middle - 0.2}] [expr {$top + 0.95}] [expr {$middle + 0.2}] [expr {$top + 1.45}]
    vertical [expr {$middle - 0.3}] [list [expr {$top + 0.9}] [expr {$top + 1.5}]] $gate_bus

    # p-well tap on the tail node, joined to the source track
    set ring_box [list [expr {$x0 - 1.6}] [expr {$cascode_y - 1.2}] [expr {$x1 + 1.6}] [expr {$top + 2.4}]]
    ring {*}$ring_box
    rect via1 [lindex $ring_box 0] [lindex $source_track 0] [expr {[lindex $ring_box 0] + 0.6}] [lindex $source_track 1]
    rect via1 [expr {[lindex $ring_box 2] - 0.6}] [lindex $source_track 0] [lindex $ring_box 2] [lindex $source_track 1]

    # deep n-well on vdd; the kit's generator draws its n-well ring and li tap
    set deep [list [expr {[lindex $ring_box 0] - 1.6}] [expr {[lindex $ring_box 1] - 1.6}] \
                  [expr {[lindex $ring_box 2] + 1.6}] [expr {[lindex $ring_box 3] + 1.6}]]
    box [lindex $deep 0]um [lindex $deep 1]um [lindex $deep 2]um [lindex $deep 3]um
    sky130::deep_nwell_draw
    set tap_y [expr {[lindex $deep 3] + 0.03}]
    rect metal1 [expr {[lindex $deep 0] + 1.0}] [expr {$tap_y - 0.2}] [expr {[lindex $deep 2] - 1.0}] [expr {$tap_y + 0.2}]
    rect mcon [expr {[lindex $deep 0] + 1.1}] [expr {$tap_y - 0.085}] [expr {[lindex $deep 2] - 1.1}] [expr {$tap_y + 0.085}]
    rect via1 [expr {[lindex $deep 0] + 1.1}] [expr {$tap_y - 0.16}] [expr {[lindex $deep 2] - 1.1}] [expr {$tap_y + 0.16}]
    return $tap_y
}

set cascode_i [cascode I 0 0]
set cascode_q [cascode Q [expr {$tail_width - $cascode_width}] 1]

# tail nodes up to the cascode sources, one at each end
vertical $left $tail_i $source_track 1.3
vertical [expr {$right - 1.3}] $tail_q $source_track 1.3

# cascode gate bus
rect metal3 $left [lindex $gate_bus 0] $right [lindex $gate_bus 1]

# GATE DIVIDER AND MIM
# R1 (30 um) from vdd and R2 (150 um) to vss set the cascode gate at 5/6 of vdd. R2's vss
# line drops between the two cascode wells.
set divider_x 1.0
set divider_y 28.0
set mim_x [expr {$divider_x + 13.0}]
box ${divider_x}um ${divider_y}um ${divider_x}um ${divider_y}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R1 l 17.015 nx 2 snake 1 guard 0
box [expr {$divider_x + 4.0}]um ${divider_y}um [expr {$divider_x + 4.0}]um ${divider_y}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R2 l 15.299 nx 10 snake 1 guard 0
box ${mim_x}um ${divider_y}um ${mim_x}um ${divider_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 20 l 20

# heads: li pads 0.35 x 2.16 at the bottom corners of each snake
proc head {x y} {
    rect metal1 $x $y [expr {$x + 0.35}] [expr {$y + 2.16}]
    rect mcon [expr {$x + 0.09}] [expr {$y + 0.2}] [expr {$x + 0.26}] [expr {$y + 1.96}]
}
set r1 [list $divider_x [expr {$divider_x + 0.83}]]
set r2 [list [expr {$divider_x + 4.0}] [expr {$divider_x + 11.47}]]
foreach x [concat $r1 $r2] {
    head $x $divider_y
}

# vdd: R1 and both deep n-well taps on a met2 bar
set vdd_bar [list [expr {$cascode_q - 0.25}] [expr {$cascode_q + 0.25}]]
rect metal2 -2.2 [lindex $vdd_bar 0] [expr {$tail_width + 2.2}] [lindex $vdd_bar 1]
rect metal1 [lindex $r1 0] [lindex $vdd_bar 0] [expr {[lindex $r1 0] + 0.35}] $divider_y
rect via1 [expr {[lindex $r1 0] + 0.045}] [expr {$cascode_q - 0.16}] [expr {[lindex $r1 0] + 0.305}] [expr {$cascode_q + 0.16}]

# cascode gate: R1 to R2, down to the bus
set link [expr {$divider_x + 2.8}]
rect metal1 [lindex $r1 1] $divider_y [expr {[lindex $r2 0] + 0.35}] [expr {$divider_y + 0.6}]
rect metal1 $link [lindex $gate_bus 0] [expr {$link + 0.6}] [expr {$divider_y + 0.6}]
rect metal2 $link [lindex $gate_bus 0] [expr {$link + 0.6}] [expr {[lindex $gate_bus 1] + 1.2}]
rect via1 [expr {$link + 0.1}] [expr {[lindex $gate_bus 1] + 0.5}] [expr {$link + 0.5}] [expr {[lindex $gate_bus 1] + 1.1}]
rect via2 [expr {$link + 0.1}] [expr {[lindex $gate_bus 0] + 0.1}] [expr {$link + 0.5}] [expr {[lindex $gate_bus 1] - 0.1}]

# vss: R2 straight down to the tail ring, and the MIM's bottom plate on a met3 bus
set vss_bus {26.0 26.6}
set r2_end [expr {[lindex $r2 1] + 0.35}]
set mim_right [expr {$mim_x + 21.86}]
rect metal1 [expr {$r2_end - 0.62}] [expr {[lindex $tail_ring 3] - 0.6}] $r2_end $divider_y
rect metal2 [expr {$r2_end - 0.62}] [expr {[lindex $vss_bus 0] - 1.2}] $r2_end [lindex $vss_bus 1]
rect via1 [expr {$r2_end - 0.52}] [expr {[lindex $vss_bus 0] - 1.1}] [expr {$r2_end - 0.1}] [expr {[lindex $vss_bus 0] - 0.5}]
rect via2 [expr {$r2_end - 0.52}] [expr {[lindex $vss_bus 0] + 0.1}] [expr {$r2_end - 0.1}] [expr {[lindex $vss_bus 1] - 0.1}]
rect metal3 [expr {$r2_end - 0.62}] [lindex $vss_bus 0] $mim_right [lindex $vss_bus 1]
rect metal3 [expr {$mim_right - 5.86}] [lindex $vss_bus 0] $mim_right [expr {$divider_y + 0.2}]

# MIM top plate down to the cascode gate bus
rect metal4 [expr {$mim_x + 2.0}] [lindex $gate_bus 0] [expr {$mim_x + 4.0}] [expr {$divider_y + 1.0}]
rect via3 [expr {$mim_x + 2.1}] [expr {[lindex $gate_bus 0] + 0.1}] [expr {$mim_x + 3.9}] [expr {[lindex $gate_bus 1] - 0.1}]

# PORTS
pin cs_i metal2 -1.9 [lindex $drain_track 0] -1.3 [lindex $drain_track 1]
pin cs_q metal2 [expr {$tail_width + 1.3}] [lindex $drain_track 0] [expr {$tail_width + 1.9}] [lindex $drain_track 1]
pin bias_t metal1 $gate_left 5.29 [expr {$gate_left + 0.6}] 5.75
pin vdd metal2 -2.2 [lindex $vdd_bar 0] -1.6 [lindex $vdd_bar 1]
pin vss metal3 [expr {$centre - 0.3}] -1.2 [expr {$centre + 0.3}] -0.6

save lq_tails
gds write lq_tails.gds
quit -noprompt
