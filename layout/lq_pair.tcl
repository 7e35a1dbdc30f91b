# Cross-coupled pair: twenty 6 um fingers a side in one row, ABBA order, a dummy at each end.
# A fingers (drain tank_p, gate tank_n) have their gate contact on top and B fingers
# (drain tank_n, gate tank_p) at the bottom, so each tank net has one gate track and one
# drain track, and the two nets are drawn as the same shapes turned half a turn.
# The row sits in a p-well of its own on cs inside a deep n-well on vdd, because the tank
# peaks at 2.3 V and a body on vss would put that across gate and drain junctions.

cellname rename (UNNAMED) lq_pair
load lq_pair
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

# ROW
set finger 6.0
set pitch 1.1
set order [concat D [lrepeat 10 A B B A] D]
set units [llength $order]
set width [expr {($units - 1) * $pitch + 0.73}]
set centre [expr {$width / 2.0}]

# tracks, y extents
set top [expr {$finger + 0.13}]
# cs runs narrow and about 1.8 um from both drain tracks, because capacitance on cs weakens
# the coupling at the second harmonic. It leaves at the centre of the row, so each half of
# the track carries half the core current.
set gate_n [list [expr {$top + 1.3}] [expr {$top + 1.9}]]
set drain_p [list [expr {$top - 0.87}] [expr {$top - 0.07}]]
set source [list [expr {$top / 2.0 - 0.32}] [expr {$top / 2.0 + 0.32}]]
set drain_n {0.20 1.00}
set gate_p {-1.70 -1.10}
set left -4.0
set right [expr {2 * $centre + 4.0}]

# one via1 from a 0.23 um met1 strip starting at x to the middle of a track
proc via_on {x track} {
    set middle [expr {([lindex $track 0] + [lindex $track 1]) / 2.0}]
    rect via1 [expr {$x - 0.015}] [expr {$middle - 0.16}] [expr {$x + 0.245}] [expr {$middle + 0.16}]
}

# FINGERS
# B fingers are placed 0.31 um lower, so every diffusion spans y 0.13 to $top
for {set u 0} {$u < $units} {incr u} {
    set kind [lindex $order $u]
    set x [expr {$u * $pitch}]
    if {$kind eq "B"} {
        box ${x}um -0.31um ${x}um -0.31um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 M$u w $finger l 0.15 nf 1 guard 0 topc 0 botc 1 full_metal 1
    } else {
        box ${x}um 0um ${x}um 0um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 M$u w $finger l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1
    }

    # strips
    # Odd fingers have their drain on the right and even ones on the left, so neighbouring
    # fingers face drain to drain or source to source. A source strip beside a drain strip
    # put about 13 fF of sidewall between cs and each tank net.
    set strip_left [expr {$x + 0.03}]
    set strip_right [expr {$x + 0.47}]
    if {$u % 2} {
        set drain $strip_right
        set src $strip_left
    } else {
        set drain $strip_left
        set src $strip_right
    }
    set pad [expr {$x + 0.22}]

    switch $kind {
        D {
            # dummy: source, drain and gate joined on met1 and taken to the well tap
            rect metal1 [expr {$x + 0.03}] 0.13 [expr {$x + 0.70}] [expr {$top + 0.39}]
            if {$u == 0} {
                rect metal1 -0.4 1.0 [expr {$x + 0.03}] 1.6
            } else {
                rect metal1 [expr {$x + 0.70}] 1.0 [expr {$width + 0.4}] 1.6
            }
        }
        A {
            via_on $drain $drain_p
            via_on $src $source
            rect metal1 $pad [expr {$top + 0.16}] [expr {$pad + 0.29}] [lindex $gate_n 1]
            via_on [expr {$pad + 0.03}] $gate_n
        }
        B {
            via_on $drain $drain_n
            via_on $src $source
            rect metal1 $pad [lindex $gate_p 0] [expr {$pad + 0.29}] -0.03
            via_on [expr {$pad + 0.03}] $gate_p
        }
    }
}

# TRACKS
foreach track [list $gate_n $drain_p $drain_n $gate_p] {
    rect metal2 $left [lindex $track 0] $right [lindex $track 1]
}
rect metal2 -1.0 [lindex $source 0] [expr {$width + 1.0}] [lindex $source 1]

# TANK VERTICALS
# One far and one near vertical per net, so both nets carry the same metal. Each is wide
# enough for the tank's circulating current, in case the coil and the bank join there, and
# lands on each track with a via2 array.
set vertical_width 1.3
proc vertical {x bottom top} {
    global vertical_width
    rect metal3 $x [lindex $bottom 0] [expr {$x + $vertical_width}] [lindex $top 1]
    foreach track [list $bottom $top] {
        rect via2 [expr {$x + 0.05}] [expr {[lindex $track 0] + 0.02}] [expr {$x + $vertical_width - 0.05}] [expr {[lindex $track 1] - 0.02}]
    }
}
vertical $left $drain_n $gate_n
vertical [expr {$left + $vertical_width + 0.3}] $gate_p $drain_p
vertical [expr {$right - $vertical_width}] $gate_p $drain_p
vertical [expr {$right - 2 * $vertical_width - 0.3}] $drain_n $gate_n

# CS EXIT
# A via2 array at the centre of the cs track and one met3 line straight down to the port
set exit_pad [list [expr {$centre - 0.8}] [expr {$centre + 0.8}]]
set exit_y [list [expr {$top / 2.0 - 0.38}] [expr {$top / 2.0 + 0.38}]]
rect metal2 [lindex $exit_pad 0] [lindex $exit_y 0] [lindex $exit_pad 1] [lindex $exit_y 1]
rect via2 [lindex $exit_pad 0] [lindex $exit_y 0] [lindex $exit_pad 1] [lindex $exit_y 1]
rect metal3 [lindex $exit_pad 0] [lindex $exit_y 0] [lindex $exit_pad 1] [lindex $exit_y 1]

# WELL TAP ON CS
proc tap {x1 y1 x2 y2} {
    rect psubstratepdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect psubstratepcontact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
# The ring hugs the row so the p-well, whose junction to the deep n-well loads cs, stays
# small. Its top and bottom sides carry no met1, so the gate stubs cross them.
proc well_tap {x1 y1 x2 y2} {
    rect psubstratepdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect psubstratepcontact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
set ring_left -1.0
set ring_right [expr {$width + 1.0}]
set ring_bottom -0.95
set ring_top [expr {$top + 0.62}]
well_tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.42}]
well_tap $ring_left $ring_top $ring_right [expr {$ring_top + 0.42}]
tap $ring_left $ring_bottom [expr {$ring_left + 0.6}] [expr {$ring_top + 0.42}]
tap [expr {$ring_right - 0.6}] $ring_bottom $ring_right [expr {$ring_top + 0.42}]
rect via1 $ring_left [lindex $source 0] [expr {$ring_left + 0.6}] [lindex $source 1]
rect via1 [expr {$ring_right - 0.6}] [lindex $source 0] $ring_right [lindex $source 1]

# DEEP N-WELL ON VDD
# The kit's generator draws the n-well ring and its li tap around the box
set deep [list [expr {$ring_left - 1.6}] [expr {$ring_bottom - 1.6}] [expr {$ring_right + 1.6}] [expr {$ring_top + 2.0}]]
box [lindex $deep 0]um [lindex $deep 1]um [lindex $deep 2]um [lindex $deep 3]um
sky130::deep_nwell_draw
set tap_y [expr {[lindex $deep 1] - 0.03}]
rect metal1 [expr {[lindex $deep 0] + 1.0}] [expr {$tap_y - 0.145}] [expr {[lindex $deep 2] - 1.0}] [expr {$tap_y + 0.145}]
rect mcon [expr {[lindex $deep 0] + 1.1}] [expr {$tap_y - 0.085}] [expr {[lindex $deep 2] - 1.1}] [expr {$tap_y + 0.085}]

# SUBSTRATE TAP ON VSS
set outer [list [expr {[lindex $deep 0] - 0.9}] [expr {[lindex $deep 1] - 0.9}] [expr {[lindex $deep 2] + 0.9}] [expr {[lindex $deep 3] + 0.9}]]
lassign $outer x1 y1 x2 y2
tap [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] $y1
tap [expr {$x1 - 0.6}] $y2 [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
tap [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] $x1 [expr {$y2 + 0.6}]
tap $x2 [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]

# cs line from the exit down to the port
rect metal3 [expr {$centre - 0.3}] [expr {$y1 - 0.6}] [expr {$centre + 0.3}] [lindex $exit_y 1]

# PORTS
set near [expr {$left + $vertical_width + 0.3}]
pin tank_p metal3 $near [lindex $gate_p 0] [expr {$near + $vertical_width}] [lindex $gate_p 1]
pin tank_n metal3 $left [lindex $gate_n 0] [expr {$left + $vertical_width}] [lindex $gate_n 1]
pin cs metal3 [expr {$centre - 0.3}] [expr {$y1 - 0.6}] [expr {$centre + 0.3}] $y1
pin vdd metal1 [expr {[lindex $deep 0] + 1.0}] [expr {$tap_y - 0.145}] [expr {[lindex $deep 0] + 1.6}] [expr {$tap_y + 0.145}]
pin vss metal1 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] $x1 $y1

save lq_pair
gds write lq_pair.gds
quit -noprompt
