# start from an empty cell, not from the last run's file
file delete -force lq_bank.mag
load lq_bank

# DRAWING HELPERS
# The tank_p half lies at negative x. Every twin piece is drawn there and
# mirrored about x = 0 for the tank_n half.

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Twin pieces are given in a frame moved by offset, so that a whole block
# can be placed in one step.
set offset {0 0}

proc twin {layer x1 y1 x2 y2} {
    lassign $::offset dx dy
    set x1 [expr {$x1+$dx}]; set x2 [expr {$x2+$dx}]
    set y1 [expr {$y1+$dy}]; set y2 [expr {$y2+$dy}]
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# Contact tile in the box, with its metals grown so that every enclosure holds
proc via {kind x1 y1 x2 y2} {
    set g 0.06
    set layers [dict get {
        mcon {metal1} via1 {metal1 metal2} via2 {metal2 metal3}
        via12 {metal1 metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}
    } $kind]
    if {$kind eq "via4"} { set g 0.32 }
    foreach layer $layers {
        rect $layer [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]
    }
    if {$kind eq "via12"} {
        rect via1 $x1 $y1 $x2 $y2
        rect via2 $x1 $y1 $x2 $y2
    } else {
        rect $kind $x1 $y1 $x2 $y2
    }
}

proc twinvia {kind x1 y1 x2 y2} {
    lassign $::offset dx dy
    set x1 [expr {$x1+$dx}]; set x2 [expr {$x2+$dx}]
    set y1 [expr {$y1+$dy}]; set y2 [expr {$y2+$dy}]
    via $kind $x1 $y1 $x2 $y2
    via $kind [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Device with the lower left corner of its bounding box at x y
proc device {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
}

# Device pair: NAME_p at x y and its mirror image NAME_n
proc twindevice {name type x y args} {
    lassign $::offset dx dy
    set x [expr {$x+$dx}]
    set y [expr {$y+$dy}]
    device ${name}_p $type $x $y {*}$args
    select cell ${name}_p
    lassign [box values] llx lly urx ury
    set scale [cif scale out]
    set x [expr {-$urx*$scale}]
    set y [expr {$lly*$scale}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type ${name}_n {*}$args
    select cell ${name}_n
    sideways
    select clear
}

# Dummy MIM pair at x y, size wide and length high (square unless length is
# given), top plate joined to the bottom plate contact strip. The strip faces
# the centre line, or the outer edge where side is outer. The plate is
# size+1.86 wide and length+0.4 high.
proc twindummy {name x y size {length {}} {side inner}} {
    if {$length eq {}} { set length $size }
    twindevice $name sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $length
    set h [expr {$y+$length/2.0}]
    set half [expr {min(1.25, $length/2.0)}]
    if {$side eq "outer"} {
        foreach cell [list ${name}_p ${name}_n] {
            select cell $cell
            sideways
        }
        select clear
        twin metal4 [expr {$x+0.02}] [expr {$h-$half}] [expr {$x+2.36}] [expr {$h+$half}]
    } else {
        twin metal4 [expr {$x+$size-0.5}] [expr {$h-$half}] [expr {$x+$size+1.84}] [expr {$h+$half}]
    }
}

# Single dummy MIM of the same kind, for a unit on the centre line
proc dummy {name x y size length} {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $size l $length
    set h [expr {$y+$length/2.0}]
    set half [expr {min(1.25, $length/2.0)}]
    rect metal4 [expr {$x+$size-0.5}] [expr {$h-$half}] [expr {$x+$size+1.84}] [expr {$h+$half}]
}

proc ptap {x1 y1 x2 y2} {
    rect psubstratepdiff $x1 $y1 $x2 $y2
    rect psubstratepcontact [expr {$x1+0.13}] [expr {$y1+0.13}] [expr {$x2-0.13}] [expr {$y2-0.13}]
    rect locali $x1 [expr {$y1+0.13}] $x2 [expr {$y2-0.13}]
    via mcon [expr {$x1+0.2}] [expr {$y1+0.13}] [expr {$x2-0.2}] [expr {$y2-0.13}]
}

proc ntap {x1 y1 x2 y2} {
    rect nwell [expr {$x1-0.4}] [expr {$y1-0.4}] [expr {$x2+0.4}] [expr {$y2+0.4}]
    rect nsubstratendiff $x1 $y1 $x2 $y2
    rect nsubstratencontact [expr {$x1+0.13}] [expr {$y1+0.13}] [expr {$x2-0.13}] [expr {$y2-0.13}]
    rect locali $x1 [expr {$y1+0.13}] $x2 [expr {$y2-0.13}]
    via mcon [expr {$x1+0.2}] [expr {$y1+0.13}] [expr {$x2-0.2}] [expr {$y2-0.13}]
}

proc port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# BAND COLUMN
# Rows 0 and 8 hold dummy units, and a dummy column runs along the outer
# side. Bits are placed 2 1 2 0 2 1 2 from the bottom, so each bit has its
# centroid on row 4.
set pitch 9.75
set bits {- 2 1 2 0 2 1 2 -}
set unit {w 8.15 l 8.15}
set count {0 0 0}
for {set row 0} {$row < 9} {incr row} {
    set y [expr {$row*$pitch}]
    set bit [lindex $bits $row]
    twindummy cbo$row -27.72 $y 8.15
    if {$row < 8} {
        twin metal3 -25.0 [expr {$y+8.0}] -21.0 [expr {$y+10.3}]
    }

    # Narrow dummies on the inner side, one below and one above the switch
    # line, which leaves no room for a full unit there
    twindummy cbi${row}l -5.3 $y 2 2.3
    twindummy cbi${row}u -5.3 [expr {$y+5.85}] 2 2.3

    if {$bit eq "-"} {
        twindevice cbd$row sky130_fd_pr__cap_mim_m3_1 -16.51 $y {*}$unit
        # dummy plates shorted and tied to vss
        twin metal3 -18.0 [expr {$y+3.0}] -16.2 [expr {$y+5.0}]
        twin metal4 -8.5 [expr {$y+3.0}] -6.8 [expr {$y+5.5}]
        rect metal3 -7.0 [expr {$y+3.9}] 7.0 [expr {$y+4.5}]
        via via2 3.97 [expr {$y+4.02}] 4.33 [expr {$y+4.38}]
        twinvia via3 -1.86 [expr {$y+4.04}] -1.54 [expr {$y+4.36}]
        continue
    }
    set k [lindex $count $bit]
    lset count $bit [expr {$k+1}]
    twindevice cb$bit$k sky130_fd_pr__cap_mim_m3_1 -16.51 $y {*}$unit

    # switch, turned so that its strips run across the centre line
    set sy [expr {$y+2.69}]
    device ms$bit$k sky130_fd_pr__nfet_01v8 -2.94 $sy w 5 l 0.15 nf 6 guard 0 topc 1 botc 0 full_metal 1
    select cell ms$bit$k
    clockwise 90
    select clear
    for {set s 0} {$s < 7} {incr s} {
        set c [expr {$sy+0.145+0.48*$s}]
        if {$s % 2 == 0} {
            via via1 -2.42 [expr {$c-0.13}] -2.10 [expr {$c+0.13}]
        } else {
            via via1 2.10 [expr {$c-0.13}] 2.42 [expr {$c+0.13}]
        }
    }
    twin metal2 -2.48 [expr {$sy-0.045}] -2.04 [expr {$sy+3.215}]
    twinvia via2 -2.44 [expr {$sy+1.405}] -2.08 [expr {$sy+1.765}]
    twin metal3 -7.0 [expr {$sy+1.285}] -2.02 [expr {$sy+1.885}]

    # gate loop and its bit line
    rect metal1 -3.25 [expr {$sy+0.72}] -2.66 [expr {$sy+3.75}]
    rect metal1 2.66 [expr {$sy+0.24}] 3.25 [expr {$sy+3.75}]
    set gx [expr {-3.91-0.62*$bit}]
    rect metal1 [expr {$gx-0.2}] [expr {$sy+3.45}] 3.25 [expr {$sy+3.75}]
    via via1 [expr {$gx-0.13}] [expr {$sy+3.44}] [expr {$gx+0.13}] [expr {$sy+3.76}]

    # substrate tap above the switch
    ptap -2.6 [expr {$sy+4.35}] 4.6 [expr {$sy+4.95}]
    via via1 4.0 [expr {$sy+4.49}] 4.3 [expr {$sy+4.81}]

    # Bias legs lie under the dummy column. Each feed runs in met2 under its
    # own plate and lands on the switch line, because the dummies leave no
    # room for a met3 tab at the outer edge.
    twindevice rb$bit$k sky130_fd_pr__res_high_po_0p35 -34.02 [expr {$y+0.3}] w 0.35 l 7.56 nx 20 snake 1 guard 0
    twinvia mcon -18.25 [expr {$y+0.8}] -17.9 [expr {$y+1.2}]
    twin metal1 -18.31 [expr {$y+0.74}] -16.89 [expr {$y+1.26}]
    twinvia via1 -17.35 [expr {$y+0.8}] -16.95 [expr {$y+1.2}]
    twin metal2 -17.41 [expr {$y+0.74}] -5.84 [expr {$y+1.26}]
    twin metal2 -6.26 [expr {$y+0.74}] -5.84 [expr {$y+4.5}]
    twinvia via2 -6.2 [expr {$y+4.12}] -5.9 [expr {$y+4.42}]
    twinvia mcon -34.02 [expr {$y+0.8}] -33.67 [expr {$y+1.2}]
    set bx [expr {-34.94-0.62*$bit}]
    twin metal1 [expr {$bx-0.2}] [expr {$y+0.74}] -33.61 [expr {$y+1.26}]
    twinvia via1 [expr {$bx-0.13}] [expr {$y+0.84}] [expr {$bx+0.13}] [expr {$y+1.16}]
}

# plate straps of the tank, inner dummies, gate lines, vss line, bias lines
twin metal4 -14.0 10.75 -10.5 75.75
twin metal4 -1.94 0.06 -1.46 [expr {8*$pitch+8.49}]
for {set bit 0} {$bit < 3} {incr bit} {
    set gx [expr {-3.91-0.62*$bit}]
    rect metal2 [expr {$gx-0.16}] 0 [expr {$gx+0.16}] [expr {68.25+2.69+3.76}]
    set bx [expr {-34.94-0.62*$bit}]
    twin metal2 [expr {$bx-0.16}] 0 [expr {$bx+0.16}] 70
}
rect metal2 3.75 0 4.55 89.0


# VARACTOR ARRAY
# Two columns of 20.5 um units: group b in the upper two rows, group c in
# the lower left three, the 16.75 um group a unit in the last slot. Each
# varactor lies under its own coupling units, so its gate wire is a via stack.
# The array is drawn in its own frame, moved out and up by one unit so that
# its dummy ring clears the band column and the channel.
set outer -83.46
set inner -59.86
set big {w 20.5 l 20.5}
set array {-15.02 22.1}
set base -22.1
set offset $array
foreach row {2 3} {
    twindevice ccb${row}o sky130_fd_pr__cap_mim_m3_1 $outer [expr {22.1*$row}] {*}$big
    twindevice ccb${row}i sky130_fd_pr__cap_mim_m3_1 $inner [expr {22.1*$row}] {*}$big
}
twindevice ccc0o sky130_fd_pr__cap_mim_m3_1 $outer 0 {*}$big
twindevice ccc0i sky130_fd_pr__cap_mim_m3_1 $inner 0 {*}$big
twindevice ccc1i sky130_fd_pr__cap_mim_m3_1 $inner 22.1 {*}$big
twindevice cca sky130_fd_pr__cap_mim_m3_1 [expr {$outer+1.875}] 23.975 w 16.75 l 16.75

# bottom plates of each group
twin metal3 -61.2 44.6 -59.76 86.8
twin metal3 -83.0 65.0 -38.5 66.4
twin metal3 -61.2 0.5 -59.76 20.4
twin metal3 -59.5 20.8 -38.5 22.2

# top plates
twin metal4 -75.46 5.0 -69.46 86.0
twin metal4 -51.86 5.0 -45.86 86.0

# group b
twindevice mvb sky130_fd_pr__nfet_01v8 -72.4 56.0 w 4.94 l 0.4 nf 34 guard 0 topc 1 botc 0 full_metal 1
twin metal1 -74.6 61.23 -48.96 61.75
twin metal1 -85.2 55.65 -48.68 56.3
twinvia via1 -62.4 61.3 -62.0 61.7
twinvia via2 -62.4 62.0 -62.0 62.4
twin metal2 -62.46 61.24 -61.94 62.46
twindevice rvb sky130_fd_pr__res_high_po_0p35 -74.5 44.5 w 0.35 l 4.35 guard 0
twinvia via1 -74.455 52.3 -74.195 52.62
twin metal2 -74.55 52.2 -74.1 61.7
twinvia via1 -74.455 61.33 -74.195 61.65
twin metal1 -86.8 45.0 -74.2 45.6
twinvia via1 -86.73 45.14 -86.47 45.46
twinvia via1 -85.13 55.81 -84.87 56.13

twin psubstratepdiff -72.4 54.4 -48.65 55.0
twin psubstratepcontact -72.27 54.53 -48.78 54.87
twin locali -72.4 54.53 -48.65 54.87
twinvia mcon -72.2 54.53 -48.85 54.87
twin metal1 -88.9 54.45 -72.4 54.95

# group c
twindevice mvc sky130_fd_pr__nfet_01v8 -69.5 13.5 w 5.04 l 0.4 nf 25 guard 0 topc 1 botc 0 full_metal 1
twin metal1 -72.2 18.83 -52.27 19.35
twin metal1 -86.0 13.15 -51.99 13.8
twinvia via1 -62.4 18.9 -62.0 19.3
twinvia via2 -62.4 19.6 -62.0 20.0
twin metal2 -62.46 18.84 -61.94 20.06
twindevice rvc sky130_fd_pr__res_high_po_0p35 -72.0 1.0 w 0.35 l 6.05 guard 0
twinvia via1 -71.955 10.5 -71.695 10.82
twin metal2 -72.05 10.4 -71.6 19.3
twinvia via1 -71.955 18.93 -71.695 19.25
twin metal1 -86.8 1.5 -71.7 2.1
twinvia via1 -86.73 1.64 -86.47 1.96
twinvia via1 -85.93 13.31 -85.67 13.63

twin psubstratepdiff -69.5 11.9 -51.96 12.5
twin psubstratepcontact -69.37 12.03 -52.09 12.37
twin locali -69.5 12.03 -51.96 12.37
twinvia mcon -69.3 12.03 -52.16 12.37
twin metal1 -88.9 11.95 -69.5 12.45

# group a
twindevice mva sky130_fd_pr__nfet_01v8 -70.0 30.0 w 5 l 0.4 nf 6 guard 0 topc 1 botc 0 full_metal 1
twin metal1 -73.57 35.29 -63.99 35.81
twin metal1 -85.2 29.65 -65.6 30.3
twinvia via1 -64.45 35.35 -64.05 35.75
twinvia via2 -64.45 36.05 -64.05 36.45
twin metal2 -64.51 35.29 -63.99 36.51
twindevice rva sky130_fd_pr__res_high_po_0p35 -76.0 31.0 w 0.35 l 8.355 nx 4 snake 1 guard 0
twinvia mcon -73.51 31.5 -73.16 32.0
twin metal1 -73.57 31.44 -73.1 35.81
twinvia mcon -76.0 31.5 -75.65 32.0
twin metal1 -87.6 31.44 -75.59 32.06
twinvia via1 -87.53 31.59 -87.27 31.91
twinvia via1 -85.13 29.81 -84.87 30.13

twin psubstratepdiff -70.0 28.4 -65.57 29.0
twin psubstratepcontact -69.87 28.53 -65.7 28.87
twin locali -70.0 28.53 -65.57 28.87
twinvia mcon -69.8 28.53 -65.77 28.87
twin metal1 -88.9 28.45 -70.0 28.95

# tune, bias and substrate lines along the outer edge, under the ring
twin metal2 -85.2 $base -84.8 56.3
twin metal2 -86.0 $base -85.6 13.8
twin metal2 -86.8 $base -86.4 45.6
twin metal2 -87.6 $base -87.2 32.06
twin metal2 -88.9 $base -87.9 88.4
for {set y 0} {$y < 60} {incr y 12} {
    twin psubstratepdiff -88.9 $y -87.9 [expr {$y+10}]
    twin psubstratepcontact -88.77 [expr {$y+0.13}] -88.03 [expr {$y+9.87}]
    twin locali -88.77 [expr {$y+0.13}] -88.03 [expr {$y+9.87}]
    twinvia mcon -88.7 [expr {$y+0.2}] -88.1 [expr {$y+9.8}]
    twinvia via1 -88.6 [expr {$y+4.7}] -88.2 [expr {$y+5.3}]
}

# dummy ring, joined in met3 and tied to the vss line at the outer edge
set columns [list [expr {$outer-23.6}] [expr {$inner+23.6}]]
for {set row -1} {$row < 5} {incr row} {
    set y [expr {22.1*$row}]
    foreach x $columns side {o i} {
        twindummy ccd$side[expr {$row+1}] $x $y 20.5
        if {$row < 4} {
            twin metal3 [expr {$x+6.0}] [expr {$y+20.0}] [expr {$x+10.0}] [expr {$y+23.0}]
        }
    }
    if {$row == -1 || $row == 4} {
        set end [expr {$row < 0 ? "b" : "t"}]
        twindummy ccd${end}o $outer $y 20.5
        twindummy ccd${end}i $inner $y 20.5
        foreach x [list [expr {$outer-23.6}] $outer $inner] {
            twin metal3 [expr {$x+21.5}] [expr {$y+8.0}] [expr {$x+24.5}] [expr {$y+12.0}]
        }
    }
}
foreach y {-1.2 87.2} {
    twin metal3 -89.2 [expr {$y-0.3}] -87.6 [expr {$y+1.5}]
    twinvia via2 -88.56 [expr {$y+0.44}] -88.24 [expr {$y+0.76}]
}

# Via4 can't sit over the top plate contacts, so the tank vias stand in
# the gaps between units
twinvia via4 -73.06 65.1 -71.86 66.3
twinvia via4 -49.46 65.1 -48.26 66.3
twin metal5 -76.0 64.5 -45.0 86.0
set offset {0 0}

# ring joined to the band dummy column
twin metal3 -29.2 3.0 -27.4 6.0

# FIXED CAPACITOR AND TANK BUS
# The fixed unit sits above the band column with a dummy of its own size
# above it. Its bottom plates meet at the centre line, where they drop to
# the vss line.
set fixed 22.55
set cfy 87.75
set plate [expr {$fixed+1.86}]
set high [expr {$fixed+0.4}]
twindevice cf sky130_fd_pr__cap_mim_m3_1 [expr {-0.6-$plate}] $cfy w $fixed l $fixed
twindummy cfd [expr {-0.6-$plate}] [expr {$cfy+$high+1.2}] $fixed
rect metal3 -0.8 [expr {$cfy+0.3}] 0.8 [expr {$cfy+2.0}]
rect metal3 -0.8 [expr {$cfy+$high+1.5}] 0.8 [expr {$cfy+$high+3.2}]
twin metal3 -10.0 [expr {$cfy+$high-0.3}] -6.0 [expr {$cfy+$high+1.5}]
rect metal2 -0.3 [expr {$cfy+0.65}] 4.55 [expr {$cfy+1.25}]
via via2 -0.16 [expr {$cfy+0.79}] 0.16 [expr {$cfy+1.11}]

# tank bus on met5, narrow where it crosses the dummy columns
set busy 96.0
twin metal4 [expr {-2.4-$plate}] [expr {$busy-0.2}] [expr {0.2-$plate}] [expr {$busy+2.2}]
twinvia via4 [expr {-2.08-$plate}] [expr {$busy+0.4}] [expr {-0.88-$plate}] [expr {$busy+1.6}]
twinvia via4 -12.85 67.05 -11.65 68.25
twin metal5 -14.5 66.5 -10.0 [expr {$busy+2.0}]
twin metal5 -122.08 $busy -10.0 [expr {$busy+2.0}]

# Narrow dummies on the outer side of the fixed unit and its dummy, plate
# side in, their contact strips merged with the varactor ring's. A full unit
# does not fit before the ring. They break where the tank feed comes in.
set strip [expr {-0.6-$plate-1.2-3.86}]
set ring -28.92
foreach {name y length} [list \
        cfs0 $cfy [expr {$busy-0.6-$cfy-0.4}] \
        cfs1 [expr {$busy+2.6}] [expr {$cfy+$fixed-$busy-2.6}] \
        cfs2 [expr {$cfy+$high+1.2}] $fixed] {
    twindummy $name $strip $y 2 $length outer
    twin metal4 [expr {$strip+0.02}] [expr {$y+0.06}] [expr {$ring-0.02}] [expr {$y+$length+0.34}]
}

# The lowest strip also joins the ring unit below it, whose plate would
# otherwise sit too close to unrelated met3.
twin metal3 $strip [expr {$cfy-0.75}] $ring [expr {$cfy+0.2}]


# CHANNEL
# One met3 line per net below the arrays. Lines from above land on them
# in met2, devices below reach them in met2 (first row) or met4.
# tune sits beside tune_local and away from the band lines: a tune step coupled through
# 20 fF of line onto a band input lifted its inverter gate to 2.03 V at ff_cold
set nets {vss bias_local bias_low tune tune_local tune_low bias0 bias1 bias2
          gate0 gate1 gate2 vdd gate0_n gate1_n gate2_n band0 band1 band2}
set index 0
foreach net $nets {
    set line($net) [expr {-2.2-0.9*$index}]
    rect metal3 -122.08 [expr {$line($net)-0.2}] 119.5 [expr {$line($net)+0.2}]
    incr index
}

# met2 from y to the line of net, with its via
proc drop2 {net x y} {
    set top [expr {$::line($net)}]
    rect metal2 [expr {$x-0.2}] $y [expr {$x+0.2}] [expr {$top+0.2}]
    via via2 [expr {$x-0.14}] [expr {$top-0.14}] [expr {$x+0.14}] [expr {$top+0.14}]
}

# met1 at x y up to met4, then met4 to the line of net
proc drop4 {net x y} {
    via via1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    via via2 [expr {$x-0.16}] [expr {$y+0.34}] [expr {$x+0.16}] [expr {$y+0.66}]
    via via3 [expr {$x-0.16}] [expr {$y+0.84}] [expr {$x+0.16}] [expr {$y+1.16}]
    rect metal2 [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.72}]
    rect metal3 [expr {$x-0.22}] [expr {$y+0.28}] [expr {$x+0.22}] [expr {$y+1.22}]
    set top $::line($net)
    rect metal4 [expr {$x-0.22}] [expr {$y+0.78}] [expr {$x+0.22}] [expr {$top+0.22}]
    via via3 [expr {$x-0.16}] [expr {$top-0.16}] [expr {$x+0.16}] [expr {$top+0.16}]
}

# lines from above
set shift [lindex $array 0]
foreach {x net} {-85.0 tune_local -85.8 tune_low -86.6 bias_local -87.4 bias_low} {
    set x [expr {$x+$shift}]
    rect metal2 [expr {$x-0.2}] 0.5 [expr {$x+0.2}] -0.5
    drop2 $net $x -0.5
    rect metal2 [expr {-$x-0.2}] 0.5 [expr {-$x+0.2}] -0.5
    drop2 $net [expr {-$x}] -0.5
}
foreach x [list [expr {-88.4+$shift}] [expr {88.4-$shift}] 4.15] {
    rect metal2 [expr {$x-0.4}] 0.5 [expr {$x+0.4}] -0.5
    drop2 vss $x -0.5
}
for {set bit 0} {$bit < 3} {incr bit} {
    set bx [expr {-34.94-0.62*$bit}]
    foreach x [list $bx [expr {-$bx}]] {
        rect metal2 [expr {$x-0.16}] 0.5 [expr {$x+0.16}] -0.5
        drop2 bias$bit $x -0.5
    }
    set gx [expr {-3.91-0.62*$bit}]
    rect metal2 [expr {$gx-0.16}] 0.5 [expr {$gx+0.16}] -0.5
    drop2 gate$bit $gx -0.5
}

# FIRST ROW: BIAS, TUNE FOLLOWER, BIT DRIVERS
set rowy -28.0

# Multi-finger device with l 0.5: even strips, odd strips and gates each
# joined in met2 or met1 and taken up to their lines.
proc fingers {name type x y w nf even odd gate} {
    device $name sky130_fd_pr__${type}_01v8 $x $y w $w l 0.5 nf $nf guard 0 topc 1 botc 0 full_metal 1
    if {$type eq "nfet"} { set x0 0.03; set ys 0.13; set pad 0.29; set pad0 0.31 } \
    else { set x0 0.21; set ys 0.31; set pad 0.515; set pad0 0.49 }
    set p 0.79
    set ys [expr {$y+$ys}]
    set pady [expr {$y+$w+$pad}]
    set first [expr {$x+$x0+0.115}]
    set last [expr {$first+$p*$nf}]
    rect metal1 [expr {$x+$pad0}] $pady [expr {$x+$pad0+$p*($nf-1)+0.46}] [expr {$pady+0.43}]
    set ye [expr {$ys+0.66*$w}]
    set yo [expr {$ys+0.26*$w}]
    for {set i 0} {$i <= $nf} {incr i} {
        set c [expr {$first+$p*$i}]
        set yv [expr {$i % 2 ? $yo : $ye}]
        via via1 [expr {$c-0.13}] [expr {$yv-0.16}] [expr {$c+0.13}] [expr {$yv+0.16}]
    }
    rect metal2 [expr {$x-0.8}] [expr {$ye-0.22}] [expr {$last+0.19}] [expr {$ye+0.22}]
    rect metal2 [expr {$first+$p-0.19}] [expr {$yo-0.22}] [expr {$last+0.8}] [expr {$yo+0.22}]
    drop2 $even [expr {$x-0.6}] [expr {$ye-0.22}]
    drop2 $odd [expr {$last+0.6}] [expr {$yo-0.22}]
    set gx [expr {$x+$pad0+0.23+$p*($nf/2)}]
    via via1 [expr {$gx-0.13}] [expr {$pady+0.05}] [expr {$gx+0.13}] [expr {$pady+0.37}]
    drop2 $gate $gx $pady
    return [list $ys $last]
}

# diode-connected pfet in its own well, well and source on bias_local
fingers mbp pfet -33.8 $rowy 5 16 bias_local vss vss
rect nwell -34.0 [expr {$rowy-1.6}] -20.31 [expr {$rowy+5.81}]
ntap -33.6 [expr {$rowy-1.3}] -20.8 [expr {$rowy-0.7}]
via via1 -33.55 [expr {$rowy-1.16}] -33.29 [expr {$rowy-0.84}]
rect metal1 -34.8 [expr {$rowy-1.23}] -33.4 [expr {$rowy-0.77}]
via via1 -34.53 [expr {$rowy-1.16}] -34.27 [expr {$rowy-0.84}]
rect metal2 -34.6 [expr {$rowy-1.3}] -34.2 [expr {$rowy+4}]

# followers for bias_low and tune_low over one substrate tap
fingers mbn nfet -18.3 $rowy 5 4 bias_low vdd bias_local
fingers mtn nfet -13.0 $rowy 5 8 tune_low vdd tune_local
ptap -18.3 [expr {$rowy-1.3}] -6.4 [expr {$rowy-0.7}]
rect metal1 -6.6 [expr {$rowy-1.23}] -2.8 [expr {$rowy-0.77}]
via via1 -3.13 [expr {$rowy-1.16}] -2.87 [expr {$rowy-0.84}]
drop2 vss -3.0 [expr {$rowy-1.2}]

# Single-finger driver device: source strip down to its tap row, drain
# and gate up to their lines.
proc driver {name type x y w drain gate tapy} {
    device $name sky130_fd_pr__${type}_01v8 $x $y w $w l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1
    if {$type eq "nfet"} { set x0 0.03; set ys 0.13; set pad 0.29; set pad0 0.22; set width 0.73 } \
    else { set x0 0.21; set ys 0.31; set pad 0.515; set pad0 0.40; set width 1.09 }
    set pady [expr {$y+$w+$pad}]
    set s0 [expr {$x+$x0}]
    set s1 [expr {$s0+0.44}]
    rect metal1 $s0 $tapy [expr {$s0+0.23}] [expr {$y+$ys+0.1}]
    set xd [expr {$x+$width+0.4}]
    rect metal1 $s1 [expr {$y-0.55}] [expr {$s1+0.23}] [expr {$y+$ys+0.1}]
    rect metal1 $s1 [expr {$y-0.55}] $xd [expr {$y-0.25}]
    via via1 [expr {$xd-0.13}] [expr {$y-0.56}] [expr {$xd+0.13}] [expr {$y-0.24}]
    drop2 $drain $xd [expr {$y-0.6}]
    set gx [expr {$x+$pad0+0.145}]
    rect metal1 [expr {$x+$pad0}] $pady [expr {$x+$pad0+0.29}] [expr {$pady+0.75}]
    via via1 [expr {$gx-0.13}] [expr {$pady+0.35}] [expr {$gx+0.13}] [expr {$pady+0.67}]
    drop2 $gate $gx [expr {$pady+0.3}]
}

set tapy [expr {$rowy-1.4}]
for {set bit 0} {$bit < 3} {incr bit} {
    set x [expr {6.0+4.4*$bit}]
    driver mp${bit}a pfet $x $rowy 0.84 gate${bit}_n band$bit $tapy
    driver mp${bit}b pfet [expr {$x+2.2}] $rowy 2 gate$bit gate${bit}_n $tapy
    set x [expr {21.5+4.0*$bit}]
    driver mn${bit}a nfet $x $rowy 0.42 gate${bit}_n band$bit $tapy
    driver mn${bit}b nfet [expr {$x+2.0}] $rowy 1 gate$bit gate${bit}_n $tapy
}
rect nwell 5.2 [expr {$rowy-2.3}] 19.6 [expr {$rowy+3.3}]
ntap 5.6 [expr {$rowy-1.9}] 19.2 [expr {$rowy-1.3}]
rect metal1 4.8 [expr {$rowy-1.83}] 6.0 [expr {$rowy-1.37}]
via via1 5.07 [expr {$rowy-1.76}] 5.33 [expr {$rowy-1.44}]
drop2 vdd 5.2 [expr {$rowy-1.8}]
ptap 21.2 [expr {$rowy-1.9}] 33.2 [expr {$rowy-1.3}]
rect metal1 32.9 [expr {$rowy-1.83}] 33.8 [expr {$rowy-1.37}]
via via1 33.37 [expr {$rowy-1.76}] 33.63 [expr {$rowy-1.44}]
drop2 vss 33.5 [expr {$rowy-1.8}]

# SECOND ROW: DIVIDERS, BIAS AND TUNE RESISTORS
# Both heads of every snake are at its bottom, each lifted to met4.
set resy -43.0
proc snake {name x y type l nx w left right} {
    device $name sky130_fd_pr__res_high_po_$type $x $y w $w l $l nx $nx snake 1 guard 0
    select cell $name
    lassign [box values] llx lly urx ury
    set scale [cif scale out]
    set x2 [expr {$x+($urx-$llx)*$scale}]
    foreach {hx net} [list $x $left [expr {$x2-$w}] $right] {
        via mcon $hx [expr {$y+0.2}] [expr {$hx+$w}] [expr {$y+1.9}]
        drop4 $net [expr {$hx+$w/2.0}] [expr {$y+0.9}]
    }
}
set x -34.0
for {set bit 0} {$bit < 3} {incr bit} {
    snake rd${bit}h $x $resy 0p35 10.3 10 0.35 gate${bit}_n bias$bit
    snake rd${bit}l [expr {$x+9.4}] $resy 0p35 10.3 10 0.35 bias$bit vss
    set x [expr {$x+18.8}]
}
snake rbn 22.5 $resy 0p35 11.0 2 0.35 bias_low vss
snake rtn 25.0 $resy 0p35 8.0 2 0.35 tune_low vss
snake rtune 27.5 $resy 0p35 3.01 2 0.35 tune tune_local
snake rbp 30.0 $resy 1p41 5.785 2 1.41 vdd bias_local

# DECOUPLING
# The tune_local units are stacked beside the first rows with a dummy on
# each side, the tune_low unit sits below with a dummy on each side. Rows of
# narrow dummies run above and below both. A full unit above would meet the
# channel and one below would add its own height to the cell. The strip above
# each unit breaks where its top plate strap rises to the channel.
set x -99.02
set upper -44.5
set lower -66.1
twindevice ct0 sky130_fd_pr__cap_mim_m3_1 $x $upper w 20 l 20
twindevice ct1 sky130_fd_pr__cap_mim_m3_1 $x $lower w 20 l 20
twin metal4 [expr {$x+8.0}] [expr {$lower+1.6}] [expr {$x+11.0}] [expr {$line(tune_local)+0.22}]
twinvia via3 [expr {$x+9.0}] [expr {$line(tune_local)-0.16}] [expr {$x+9.32}] [expr {$line(tune_local)+0.16}]
twin metal4 [expr {$x+21.36}] [expr {$lower+0.1}] [expr {$x+21.84}] [expr {$line(vss)+0.3}]
twinvia via3 [expr {$x+21.44}] [expr {$line(vss)-0.16}] [expr {$x+21.76}] [expr {$line(vss)+0.16}]
foreach y [list $upper $lower] side {0 1} {
    twindummy ctdo$side [expr {$x-23.06}] $y 20
    twindummy ctdi$side [expr {$x+23.06}] $y 20
    twin metal3 [expr {$x-1.5}] [expr {$y+8.0}] [expr {$x+0.3}] [expr {$y+12.0}]
    twin metal3 [expr {$x+21.56}] [expr {$y+8.0}] [expr {$x+23.36}] [expr {$y+12.0}]
}

# Strips of the tune_local units, tied across the gap to the unit beside
# them, or by the vss riser for the piece it crosses. The upper row keeps its
# capacitor 1.34 um from the bias_v pin under the channel (capm.11).
set above [expr {$upper+21.6}]
set below [expr {$lower-3.6}]
foreach left [list [expr {$x-23.06}] $x [expr {$x+23.06}]] side {o c i} {
    twindummy ctsb$side $left $below 20 2
    twin metal3 [expr {$left+6.0}] [expr {$below+2.0}] [expr {$left+10.0}] [expr {$below+4.0}]
    if {$side ne "c"} {
        twindummy ctsa$side $left $above 20 2
        twin metal3 [expr {$left+6.0}] [expr {$above-1.6}] [expr {$left+10.0}] [expr {$above+0.4}]
    }
}
twindummy ctsal $x $above 5.74 2
twindummy ctsar [expr {$x+11.4}] $above 8.6 2
twin metal3 [expr {$x+2.0}] [expr {$above-1.6}] [expr {$x+5.0}] [expr {$above+0.4}]

# tune_low unit
set low -63.0
device ctl sky130_fd_pr__cap_mim_m3_1 -8.93 $low w 16 l 16
twindummy ctld -27.99 $low 16
twin metal3 -10.4 [expr {$low+6.0}] -8.6 [expr {$low+10.0}]
rect metal4 -3.0 [expr {$low+15.8}] -1.0 [expr {$line(tune_low)+0.22}]
via via3 -2.16 [expr {$line(tune_low)-0.16}] -1.84 [expr {$line(tune_low)+0.16}]
rect metal4 8.43 [expr {$low+16.0}] 8.91 [expr {$line(vss)+0.3}]
via via3 8.51 [expr {$line(vss)-0.16}] 8.83 [expr {$line(vss)+0.16}]

# Strips of the tune_low unit, tied the same way. The upper row keeps its
# capacitor 1.34 um from the met3 of the resistor heads.
set above [expr {$low+17.6}]
set below [expr {$low-3.6}]
foreach y [list $above $below] side {a b} {
    twindummy ctls$side -27.99 $y 16 2
}
twin metal3 -21.99 [expr {$above-1.6}] -17.99 [expr {$above+0.4}]
twin metal3 -21.99 [expr {$below+2.0}] -17.99 [expr {$below+4.0}]
dummy ctlsal -8.93 $above 3.67 2
dummy ctlsar -0.6 $above 7.67 2
dummy ctlsb -8.93 $below 16 2
rect metal3 -7.0 [expr {$above-1.6}] -5.0 [expr {$above+0.4}]
rect metal3 -2.0 [expr {$below+2.0}] 2.0 [expr {$below+4.0}]

# PORTS
port tank_p metal5 -122.08 $busy -120.08 [expr {$busy+2.0}]
port tank_n metal5 120.08 $busy 122.08 [expr {$busy+2.0}]
port tune metal3 -122.08 [expr {$line(tune)-0.2}] -121.08 [expr {$line(tune)+0.2}]
port band\[2\] metal3 -122.08 [expr {$line(band2)-0.2}] -121.08 [expr {$line(band2)+0.2}]
port band\[1\] metal3 -122.08 [expr {$line(band1)-0.2}] -121.08 [expr {$line(band1)+0.2}]
port band\[0\] metal3 -122.08 [expr {$line(band0)-0.2}] -121.08 [expr {$line(band0)+0.2}]
rect metal3 -122.08 -19.3 -120.08 -18.9
port bias_v metal3 -122.08 -19.3 -120.08 -18.9
port vdd metal3 -122.08 [expr {$line(vdd)-0.2}] -121.08 [expr {$line(vdd)+0.2}]
port vss metal3 -122.08 [expr {$line(vss)-0.2}] -121.08 [expr {$line(vss)+0.2}]

save lq_bank
gds write lq_bank.gds
quit -noprompt
