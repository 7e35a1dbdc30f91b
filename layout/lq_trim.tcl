drc off
file delete -force lq_trim.mag
load lq_trim

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Rectangle given in a column's own frame: s = 1 on the tank_p side, -1 mirrored
proc crect {layer cx s x1 y1 x2 y2} {
    set a [expr {$cx + $s * $x1}]
    set b [expr {$cx + $s * $x2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# Kit device whose origin lands on (x, y); dx dy from its drawn box to its origin
proc device {gen name x y dx dy flip args} {
    set llx [expr {$x - $dx}]
    set lly [expr {$y - $dy}]
    box ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sky130::$gen $name {*}$args
    if {$flip} {sideways}
}

# FLOORPLAN
set pitch 6.4
set x0 3.0
set xc 117.5
set edge_l 0.3
set edge_r [expr {2 * $xc - $edge_l}]

set y_dummy_low -5.6
set y_mim 0.0
set y_dummy_high 4.6
set y_rail_low -8.75
set y_rail_mid 7.75
set y_var 9.15
set y_bottom -10.2

# met2 buses across the whole cell, lower edges
set y 10.35
foreach name {vss 0 1 2 3 tb} {
    set bus($name) $y
    set y [expr {$y + 1.0}]
}
set y_head [expr {$bus(tb) + 0.9}]

# common-centroid order of the 15 units, column 0 and 16 are dummies
set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}

# unit resistor: 6 legs of 42.252 extract as 250 um
set unit_res_l 42.252
set res_half [expr {$unit_res_l / 2.0}]

# UNIT DEVICES
proc mim {name cx y s} {
    device sky130_fd_pr__cap_mim_m3_1 $name $cx $y 2.43 1.7 [expr {$s < 0}] w 3 l 3
}

# dummy MIM: top plate shorted to the bottom plate
proc mim_dummy {name cx y s} {
    mim $name $cx $y $s
    crect metal4 $cx $s 0.4 [expr {$y - 0.5}] 2.1 [expr {$y + 0.5}]
}

proc varactor {name x y} {
    device sky130_fd_pr__nfet_01v8 $name $x $y 0.51 0.535 0 \
        w 0.5 l 0.44 nf 1 guard 0 topc 0 botc 1 full_metal 1
}

proc bias_resistor {name x y_bottom} {
    global res_half unit_res_l
    device sky130_fd_pr__res_high_po_0p35 $name $x [expr {$y_bottom + $res_half}] \
        2.25 $res_half 0 l $unit_res_l nx 6 snake 1 guard 0
}

# stacked mcon, via1 and via2 on a resistor head
proc head_to_met3 {x1 x2 y} {
    rect mcon $x1 $y $x2 [expr {$y + 0.5}]
    rect via1 [expr {$x1 - 0.03}] $y [expr {$x2 + 0.03}] [expr {$y + 0.5}]
    rect via2 [expr {$x1 - 0.08}] $y [expr {$x2 + 0.08}] [expr {$y + 0.5}]
}

# met4 down to a met1 rail
proc via_stack {x y} {
    foreach layer {via3 via2} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# COLUMN
# MIM at the column centre, varactor 2 um and resistor 1.13 um to the centre's side,
# tgate trunk in met3 in the gap at 3.2 um
proc column {side j s} {
    global x0 xc pitch order bus y_dummy_low y_mim y_dummy_high y_var y_head y_rail_low y_rail_mid
    set cx [expr {$s > 0 ? $x0 + $pitch * $j : 2 * $xc - $x0 - $pitch * $j}]
    set active [expr {$j >= 1 && $j <= 15}]
    set xv [expr {$cx + $s * 2.0}]
    set xr [expr {$cx + $s * 1.13}]

    # dummy rows of the MIM array, each tied down to its vss rail in met4
    mim_dummy mim_${side}_low$j $cx $y_dummy_low $s
    crect metal4 $cx $s -1.75 [expr {$y_rail_low - 0.25}] -1.25 $y_dummy_low
    via_stack [expr {$cx + $s * -1.5}] $y_rail_low
    mim_dummy mim_${side}_high$j $cx $y_dummy_high $s
    crect metal4 $cx $s -1.75 $y_dummy_high -1.25 [expr {$y_rail_mid + 0.25}]
    via_stack [expr {$cx + $s * -1.5}] $y_rail_mid

    varactor var_${side}$j $xv $y_var
    bias_resistor res_${side}$j $xr $y_head

    if {$active} {
        set bit [lindex $order [expr {$j - 1}]]
        mim mim_${side}$j $cx $y_mim $s

        # top plate down to the tank bus
        crect metal4 $cx $s -1.5 -2.0 0.0 -1.2

        # tgate trunk from the bottom plate contact past the varactor gate to the resistor head
        set y_gate [expr {$y_var - 1.0}]
        crect metal4 $cx $s 2.0 1.2 3.4 1.64
        crect metal4 $cx $s 3.0 1.2 3.4 [expr {$y_gate + 0.5}]
        crect via3 $cx $s 2.95 $y_gate 3.45 [expr {$y_gate + 0.5}]
        crect via2 $cx $s 2.95 $y_gate 3.45 [expr {$y_gate + 0.5}]
        crect metal3 $cx $s 3.0 $y_gate 3.4 [expr {$y_head + 0.6}]
        crect metal2 $cx $s 1.8 $y_gate 3.45 [expr {$y_gate + 0.5}]
        crect via1 $cx $s 1.8 [expr {$y_gate + 0.05}] 2.2 [expr {$y_gate + 0.45}]
        crect metal1 $cx $s 1.8 [expr {$y_gate + 0.05}] 2.2 [expr {$y_var - 0.255}]
        head_to_met3 [expr {min($cx + $s * 3.03, $cx + $s * 3.38)}] \
            [expr {max($cx + $s * 3.03, $cx + $s * 3.38)}] [expr {$y_head + 0.1}]

        # source and drain to the bit's drive bus
        crect metal1 $cx $s 1.52 [expr {$y_var + 0.35}] 2.48 [expr {$y_var + 0.75}]
        crect metal1 $cx $s 1.8 [expr {$y_var + 0.35}] 2.2 [expr {$bus($bit) + 0.5}]
        crect via1 $cx $s 1.8 [expr {$bus($bit) + 0.05}] 2.2 [expr {$bus($bit) + 0.45}]

        # far resistor head to trim_bias
        crect mcon $cx $s -1.12 [expr {$y_head + 0.1}] -0.77 [expr {$y_head + 0.5}]
        crect metal1 $cx $s -1.15 $bus(tb) -0.75 [expr {$y_head + 0.5}]
        crect via1 $cx $s -1.15 [expr {$bus(tb) + 0.05}] -0.75 [expr {$bus(tb) + 0.45}]
    } else {
        mim_dummy mim_${side}$j $cx $y_mim $s
        crect metal4 $cx $s -2.0 1.2 -1.0 [expr {$y_dummy_high - 1.2}]

        # varactor gate, source and drain on vss
        set y_rail [expr {$y_rail_mid - 0.25}]
        crect metal1 $cx $s 1.0 $y_rail 2.2 [expr {$y_var - 0.255}]
        crect metal1 $cx $s 1.0 $y_rail 1.75 [expr {$y_var + 0.75}]
        crect metal1 $cx $s 1.52 [expr {$y_var + 0.35}] 2.48 [expr {$y_var + 0.75}]
        crect metal1 $cx $s 1.8 [expr {$y_var + 0.35}] 2.2 [expr {$bus(vss) + 0.5}]
        crect via1 $cx $s 1.8 [expr {$bus(vss) + 0.05}] 2.2 [expr {$bus(vss) + 0.45}]

        # both resistor heads on vss
        foreach {a b} {-1.12 -0.77 3.03 3.38} {
            crect mcon $cx $s $a [expr {$y_head + 0.1}] $b [expr {$y_head + 0.5}]
            crect metal1 $cx $s [expr {$a - 0.03}] $bus(vss) [expr {$b + 0.03}] [expr {$y_head + 0.5}]
            crect via1 $cx $s [expr {$a - 0.03}] [expr {$bus(vss) + 0.05}] [expr {$b + 0.03}] [expr {$bus(vss) + 0.45}]
        }
    }
}

# p-tap row with its met1 rail
proc tap_rail {x1 x2 y} {
    rect psubstratepdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psubstratepcontact [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.15}] [expr {$x2 - 0.12}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# UNIT ARRAYS
for {set j 0} {$j <= 16} {incr j} {
    column p $j 1
    column n $j -1
}

# TANK BUSES
set bus_end [expr {$x0 + $pitch * 15 + 0.2}]
rect metal4 $edge_l -3.6 $bus_end -2.0
rect metal4 [expr {2 * $xc - $bus_end}] -3.6 $edge_r -2.0
tag tank_p metal4 $edge_l -3.6 [expr {$edge_l + 1.6}] -2.0
tag tank_n metal4 [expr {$edge_r - 1.6}] -3.6 $edge_r -2.0

# VSS RAILS AND BUSES
set mid_end 109.2
tap_rail $edge_l $edge_r $y_rail_low
tap_rail $edge_l $mid_end $y_rail_mid
tap_rail [expr {2 * $xc - $mid_end}] $edge_r $y_rail_mid
foreach x [list $edge_l [expr {$edge_r - 0.4}]] {
    rect metal1 $x [expr {$y_rail_low - 0.25}] [expr {$x + 0.4}] [expr {$y_rail_mid + 0.25}]
}
foreach name {vss 0 1 2 3 tb} {
    rect metal2 $edge_l $bus($name) $edge_r [expr {$bus($name) + 0.5}]
}
tag vss metal1 [expr {$xc - 1.0}] [expr {$y_rail_low - 0.25}] [expr {$xc + 1.0}] [expr {$y_rail_low + 0.25}]

# BIT DRIVERS
# inverter k at xi: nfet below, pfet above in the vdd well, output up on met1
set y_nfet -6.0
set y_pfet -3.5
set y_ntap -1.25
rect nwell [expr {$xc - 6.9}] -4.6 [expr {$xc + 6.4}] -0.5
rect nsubstratendiff [expr {$xc - 6.6}] [expr {$y_ntap - 0.3}] [expr {$xc + 6.1}] [expr {$y_ntap + 0.3}]
rect nsubstratencontact [expr {$xc - 6.48}] [expr {$y_ntap - 0.17}] [expr {$xc + 5.98}] [expr {$y_ntap + 0.17}]
rect metal2 [expr {$xc - 6.72}] [expr {$y_ntap - 0.25}] [expr {$xc + 6.1}] [expr {$y_ntap + 0.25}]
tag vdd metal2 [expr {$xc + 4.0}] [expr {$y_ntap - 0.25}] [expr {$xc + 6.1}] [expr {$y_ntap + 0.25}]

for {set k 0} {$k < 4} {incr k} {
    set xi [expr {$xc - 4.8 + 3.2 * $k}]
    device sky130_fd_pr__nfet_01v8 drv_n$k $xi $y_nfet 0.365 0.495 0 \
        w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1
    device sky130_fd_pr__pfet_01v8 drv_p$k $xi $y_pfet 0.545 0.74 0 \
        w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1 full_metal 1

    # sources
    rect metal1 [expr {$xi - 0.335}] $y_rail_low [expr {$xi - 0.105}] $y_nfet
    rect metal1 [expr {$xi - 0.335}] [expr {$y_pfet - 0.24}] [expr {$xi - 0.105}] [expr {$y_ntap + 0.25}]
    rect mcon [expr {$xi - 0.4}] [expr {$y_ntap - 0.15}] [expr {$xi - 0.05}] [expr {$y_ntap + 0.15}]
    rect metal1 [expr {$xi - 0.4}] [expr {$y_ntap - 0.2}] [expr {$xi - 0.05}] [expr {$y_ntap + 0.25}]
    rect via1 [expr {$xi - 0.4}] [expr {$y_ntap - 0.2}] [expr {$xi - 0.05}] [expr {$y_ntap + 0.2}]

    # gates, input from the lower edge on met2
    rect metal1 [expr {$xi - 0.145}] [expr {$y_nfet + 0.215}] [expr {$xi + 0.145}] [expr {$y_pfet - 0.445}]
    rect metal1 [expr {$xi - 0.2}] [expr {$y_nfet + 0.215}] [expr {$xi + 0.2}] [expr {$y_nfet + 0.7}]
    rect via1 [expr {$xi - 0.2}] [expr {$y_nfet + 0.3}] [expr {$xi + 0.2}] [expr {$y_nfet + 0.7}]
    rect metal2 [expr {$xi - 0.2}] $y_bottom [expr {$xi + 0.2}] [expr {$y_nfet + 0.7}]
    tag trim\[$k\] metal2 [expr {$xi - 0.2}] $y_bottom [expr {$xi + 0.2}] [expr {$y_bottom + 0.4}]

    # drains up to the drive bus
    rect metal1 [expr {$xi + 0.105}] [expr {$y_nfet - 0.365}] [expr {$xi + 0.9}] [expr {$y_nfet}]
    rect metal1 [expr {$xi + 0.105}] [expr {$y_pfet + 0.2}] [expr {$xi + 0.9}] [expr {$y_pfet + 0.6}]
    rect metal1 [expr {$xi + 0.6}] [expr {$y_nfet - 0.365}] [expr {$xi + 0.9}] [expr {$bus($k) + 0.5}]
    rect metal1 [expr {$xi + 0.55}] $bus($k) [expr {$xi + 0.95}] [expr {$bus($k) + 0.5}]
    rect via1 [expr {$xi + 0.55}] [expr {$bus($k) + 0.05}] [expr {$xi + 0.95}] [expr {$bus($k) + 0.45}]
}

# unused, kept as a port for the level above
tag bias_v metal2 [expr {$xc - 6.0}] $y_bottom [expr {$xc - 5.6}] [expr {$y_bottom + 0.4}]
rect metal2 [expr {$xc - 6.0}] $y_bottom [expr {$xc - 5.6}] [expr {$y_bottom + 0.4}]

# TRIM_BIAS LEVEL
# 70 um feed from vdd: two legs of 37.015 extract as 70 um
set x_feed [expr {$xc - 6.1}]
device sky130_fd_pr__res_high_po_0p35 feed $x_feed [expr {$y_head + 18.5075}] 0.59 18.5075 0 \
    l 37.015 nx 2 snake 1 guard 0
rect metal1 [expr {$x_feed - 0.62}] [expr {$y_ntap - 0.25}] [expr {$x_feed - 0.22}] [expr {$y_head + 0.5}]
rect via1 [expr {$x_feed - 0.62}] [expr {$y_ntap - 0.2}] [expr {$x_feed - 0.22}] [expr {$y_ntap + 0.2}]
rect mcon [expr {$x_feed - 0.59}] [expr {$y_head + 0.1}] [expr {$x_feed - 0.24}] [expr {$y_head + 0.5}]
rect mcon [expr {$x_feed + 0.24}] [expr {$y_head + 0.1}] [expr {$x_feed + 0.59}] [expr {$y_head + 0.5}]
rect metal1 [expr {$x_feed + 0.22}] $bus(tb) [expr {$x_feed + 0.62}] [expr {$y_head + 0.5}]
rect via1 [expr {$x_feed + 0.22}] [expr {$bus(tb) + 0.05}] [expr {$x_feed + 0.62}] [expr {$bus(tb) + 0.45}]

# diode in a well of its own on trim_bias, gate and drain on vss
set y_diode 18.0
device sky130_fd_pr__pfet_01v8 diode $xc $y_diode 0.97 1.32 0 \
    w 2 l 1 nf 1 guard 0 topc 0 botc 1 full_metal 1
rect nwell [expr {$xc - 1.9}] 16.0 [expr {$xc + 1.9}] 21.4
rect nsubstratendiff [expr {$xc - 1.5}] 20.0 [expr {$xc + 1.5}] 20.6
rect nsubstratencontact [expr {$xc - 1.38}] 20.13 [expr {$xc + 1.38}] 20.47
rect mcon [expr {$xc - 1.2}] 20.15 [expr {$xc - 0.6}] 20.45
rect metal1 [expr {$xc - 1.25}] 19.1 [expr {$xc - 0.53}] 20.5
rect metal1 [expr {$xc - 1.3}] [expr {$y_diode - 0.82}] [expr {$xc - 0.53}] [expr {$y_diode - 0.4}]
rect metal1 [expr {$xc - 1.3}] $bus(tb) [expr {$xc - 0.9}] [expr {$y_diode - 0.4}]
rect via1 [expr {$xc - 1.3}] [expr {$bus(tb) + 0.05}] [expr {$xc - 0.9}] [expr {$bus(tb) + 0.45}]
rect metal1 [expr {$xc + 0.3}] [expr {$y_diode - 1.255}] [expr {$xc + 0.76}] [expr {$y_diode - 0.82}]
rect metal1 [expr {$xc + 0.3}] $bus(vss) [expr {$xc + 0.7}] [expr {$y_diode - 1.025}]
rect via1 [expr {$xc + 0.3}] [expr {$bus(vss) + 0.05}] [expr {$xc + 0.7}] [expr {$bus(vss) + 0.45}]

# OUTPUT
select top cell
save lq_trim
gds write lq_trim.gds
quit -noprompt
