drc off
file delete -force lq_trim.mag
load lq_trim

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Rectangle in a cell's own frame, mirrored where s is -1 (tank_n side)
proc crect {layer cx s x1 y1 x2 y2} {
    set a [expr {$cx + $s * $x1}]
    set b [expr {$cx + $s * $x2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# Kit device placed by its origin (dx, dy from its drawn box to the origin)
proc device {gen name x y dx dy flip args} {
    set llx [expr {$x - $dx}]
    set lly [expr {$y - $dy}]
    box ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sky130::$gen $name {*}$args
    if {$flip} {sideways}
}

# met4 down to a met1 rail
proc via_stack {x y} {
    foreach layer {via3 via2} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# p-tap row with its met1 rail
proc tap_rail {x1 x2 y} {
    rect psubstratepdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psubstratepcontact [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.15}] [expr {$x2 - 0.12}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# FLOORPLAN
set pitch 6.4
set x0 3.0
set xc 118.0
set edge_l 0.3
set edge_r [expr {2 * $xc - $edge_l}]

set y_bottom -9.0
set y_rail_low -7.75
set y_dummy_low -4.6
set y_mim 0.0
set y_dummy_high 4.6
set y_rail_mid 7.75
set y_gate 8.15
set y_var 9.15
set y_head 10.45

# five legs of 50.73 um extract as a 250 um unit resistor
set unit_res_l 50.73
set y_res_top [expr {$y_head + $unit_res_l}]

# met2 buses above the resistors, lower edges
set y [expr {$y_res_top + 0.42}]
foreach name {tb vss 0 1 2 3} {
    set bus($name) $y
    set y [expr {$y + 1.0}]
}

# common-centroid order of the 15 units, with dummies in columns 0 and 16.
# The two end units sit next to a dummy and come out slightly smaller, so one end
# holds bit 3 and the other bit 2 to keep both deficits out of the 7 to 8 step.
set order {2 3 3 1 3 3 2 0 3 2 3 1 3 2 3}

# UNIT DEVICES
proc mim {name cx y s} {
    device sky130_fd_pr__cap_mim_m3_1 $name $cx $y 2.43 1.7 [expr {$s < 0}] w 3 l 3
}

# dummy MIM with the top plate shorted to the bottom plate contact
proc mim_dummy {name cx y s} {
    mim $name $cx $y $s
    crect metal4 $cx $s 0.4 [expr {$y - 0.5}] 2.1 [expr {$y + 0.5}]
}

proc varactor {name x y} {
    device sky130_fd_pr__nfet_01v8 $name $x $y 0.51 0.535 0 \
        w 0.5 l 0.44 nf 1 guard 0 topc 0 botc 1 full_metal 1
}

# near head at the lower end on the column's centre side, far head at the top
proc bias_resistor {name x y_low s} {
    global unit_res_l
    set half [expr {$unit_res_l / 2.0}]
    device sky130_fd_pr__res_high_po_0p35 $name $x [expr {$y_low + $half}] \
        1.835 $half [expr {$s > 0}] l $unit_res_l nx 5 snake 1 guard 0
}

# COLUMN
# Offsets from the MIM centre are 2.15 um for the tgate trunk, 3.6 um for the varactor
# and 0.49 um for the resistor, whose near head lies under the trunk.
proc column {side j s} {
    global x0 xc pitch order bus y_dummy_low y_mim y_dummy_high y_gate y_var y_head \
        y_res_top y_rail_low y_rail_mid
    set cx [expr {$s > 0 ? $x0 + $pitch * $j : 2 * $xc - $x0 - $pitch * $j}]
    set active [expr {$j >= 1 && $j <= 15}]

    # lower dummy row, tied down to the lower rail
    mim_dummy mim_${side}_low$j $cx $y_dummy_low $s
    crect metal4 $cx $s -1.75 [expr {$y_rail_low - 0.25}] -1.25 $y_dummy_low
    via_stack [expr {$cx + $s * -1.5}] $y_rail_low

    # upper dummy row, half a unit over so that each trunk rises between two dummies
    if {$j <= 15} {
        set cd [expr {$cx + $s * 5.35}]
        mim_dummy mim_${side}_high$j $cd $y_dummy_high $s
        crect metal4 $cd $s 0.3 $y_dummy_high 0.8 [expr {$y_rail_mid + 0.25}]
        via_stack [expr {$cd + $s * 0.55}] $y_rail_mid
    }

    varactor var_${side}$j [expr {$cx + $s * 3.6}] $y_var
    bias_resistor res_${side}$j [expr {$cx + $s * 0.49}] $y_head $s
    crect mcon $cx $s 1.975 [expr {$y_head + 0.1}] 2.325 [expr {$y_head + 0.5}]
    crect mcon $cx $s -1.345 [expr {$y_res_top - 0.5}] -0.995 [expr {$y_res_top - 0.1}]

    if {$active} {
        set bit [lindex $order [expr {$j - 1}]]
        mim mim_${side}$j $cx $y_mim $s

        # top plate to the tank bus through a tab in the gap on the outer side
        crect metal4 $cx $s -3.6 -0.6 -2.0 0.6
        crect via4 $cx $s -3.6 -0.6 -2.4 0.6

        # tgate: bottom plate, varactor gate and near resistor head
        crect metal4 $cx $s 1.95 1.0 2.35 [expr {$y_gate + 0.5}]
        crect via3 $cx $s 1.9 $y_gate 2.4 [expr {$y_gate + 0.5}]
        crect via2 $cx $s 1.9 $y_gate 2.4 [expr {$y_gate + 0.5}]
        crect metal2 $cx $s 1.9 $y_gate 3.8 [expr {$y_gate + 0.5}]
        crect via1 $cx $s 3.4 [expr {$y_gate + 0.05}] 3.8 [expr {$y_gate + 0.45}]
        crect metal1 $cx $s 3.4 [expr {$y_gate + 0.05}] 3.8 [expr {$y_var - 0.255}]
        crect metal3 $cx $s 1.95 $y_gate 2.35 [expr {$y_head + 0.6}]
        crect via1 $cx $s 1.945 [expr {$y_head + 0.1}] 2.355 [expr {$y_head + 0.6}]
        crect via2 $cx $s 1.9 [expr {$y_head + 0.1}] 2.4 [expr {$y_head + 0.6}]

        # source and drain up to the bit's drive bus
        crect metal1 $cx $s 3.12 [expr {$y_var + 0.35}] 4.08 [expr {$y_var + 0.75}]
        crect metal1 $cx $s 3.5 [expr {$y_var + 0.35}] 3.8 $bus($bit)
        crect metal1 $cx $s 3.45 $bus($bit) 3.85 [expr {$bus($bit) + 0.5}]
        crect via1 $cx $s 3.45 [expr {$bus($bit) + 0.05}] 3.85 [expr {$bus($bit) + 0.45}]

        # far head to trim_bias
        crect metal1 $cx $s -1.37 [expr {$y_res_top - 0.55}] -0.97 [expr {$bus(tb) + 0.5}]
        crect via1 $cx $s -1.37 [expr {$bus(tb) + 0.05}] -0.97 [expr {$bus(tb) + 0.45}]
    } else {
        mim_dummy mim_${side}$j $cx $y_mim $s
        crect metal4 $cx $s -2.0 [expr {$y_dummy_low + 1.2}] -1.0 -1.2

        # the last unit sees a tank tab on both sides, as every other unit does
        if {$j == 16} {
            crect via4 $cx $s -3.6 -0.6 -2.4 0.6
        }

        # varactor and near head on the middle rail
        set y_rail [expr {$y_rail_mid - 0.25}]
        crect metal1 $cx $s 2.6 $y_rail 3.8 [expr {$y_var - 0.255}]
        crect metal1 $cx $s 2.6 $y_rail 3.35 [expr {$y_var + 0.75}]
        crect metal1 $cx $s 3.12 [expr {$y_var + 0.35}] 4.08 [expr {$y_var + 0.75}]
        crect metal1 $cx $s 1.945 $y_rail 2.355 [expr {$y_head + 0.55}]

        # far head on the vss bus
        crect metal1 $cx $s -1.37 [expr {$y_res_top - 0.55}] -0.97 [expr {$bus(vss) + 0.5}]
        crect via1 $cx $s -1.37 [expr {$bus(vss) + 0.05}] -0.97 [expr {$bus(vss) + 0.45}]
    }
}

# UNIT ARRAYS
for {set j 0} {$j <= 16} {incr j} {
    column p $j 1
    column n $j -1
}

# TANK BUSES
set bus_end [expr {$x0 + $pitch * 16 - 1.95}]
rect metal5 $edge_l -0.95 $bus_end 0.95
rect metal5 [expr {2 * $xc - $bus_end}] -0.95 $edge_r 0.95
tag tank_p metal5 $edge_l -0.95 [expr {$edge_l + 1.9}] 0.95
tag tank_n metal5 [expr {$edge_r - 1.9}] -0.95 $edge_r 0.95

# VSS RAILS AND BUSES
set mid_end [expr {$x0 + $pitch * 16 + 4.4}]
tap_rail $edge_l $edge_r $y_rail_low
tap_rail $edge_l $mid_end $y_rail_mid
tap_rail [expr {2 * $xc - $mid_end}] $edge_r $y_rail_mid
foreach name {tb vss 0 1 2 3} {
    rect metal2 $edge_l $bus($name) $edge_r [expr {$bus($name) + 0.5}]
}
foreach x [list $edge_l [expr {$edge_r - 0.4}]] {
    rect metal1 $x [expr {$y_rail_low - 0.25}] [expr {$x + 0.4}] [expr {$bus(vss) + 0.5}]
    rect via1 $x [expr {$bus(vss) + 0.05}] [expr {$x + 0.4}] [expr {$bus(vss) + 0.45}]
}
tag vss metal1 [expr {$xc - 1.0}] [expr {$y_rail_low - 0.25}] [expr {$xc + 1.0}] [expr {$y_rail_low + 0.25}]

# BIT DRIVERS
# inverter k with its nfet below and its pfet in the vdd well above
set y_nfet -6.0
set y_pfet -3.5
set y_ntap -1.25
set x_supply [expr {$xc + 3.47}]
rect nwell [expr {$xc - 7.0}] -4.6 [expr {$xc + 4.0}] -0.5
rect nsubstratendiff [expr {$xc - 6.6}] [expr {$y_ntap - 0.3}] [expr {$xc + 3.7}] [expr {$y_ntap + 0.3}]
rect nsubstratencontact [expr {$xc - 6.48}] [expr {$y_ntap - 0.17}] [expr {$xc + 3.58}] [expr {$y_ntap + 0.17}]
rect metal2 [expr {$xc - 6.72}] [expr {$y_ntap - 0.25}] [expr {$x_supply + 0.2}] [expr {$y_ntap + 0.25}]
tag vdd metal2 [expr {$xc + 1.0}] [expr {$y_ntap - 0.25}] [expr {$xc + 3.0}] [expr {$y_ntap + 0.25}]

for {set k 0} {$k < 4} {incr k} {
    set xi [expr {$xc - 6.4 + 2.4 * $k}]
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
    rect metal1 [expr {$xi + 0.105}] [expr {$y_nfet - 0.365}] [expr {$xi + 0.9}] $y_nfet
    rect metal1 [expr {$xi + 0.105}] [expr {$y_pfet + 0.2}] [expr {$xi + 0.9}] [expr {$y_pfet + 0.6}]
    rect metal1 [expr {$xi + 0.6}] [expr {$y_nfet - 0.365}] [expr {$xi + 0.9}] [expr {$bus($k) + 0.5}]
    rect metal1 [expr {$xi + 0.55}] $bus($k) [expr {$xi + 0.95}] [expr {$bus($k) + 0.5}]
    rect via1 [expr {$xi + 0.55}] [expr {$bus($k) + 0.05}] [expr {$xi + 0.95}] [expr {$bus($k) + 0.45}]
}

# unused, kept as a port for the level above
rect metal2 [expr {$xc - 5.2}] $y_bottom [expr {$xc - 4.8}] [expr {$y_bottom + 0.4}]
tag bias_v metal2 [expr {$xc - 5.2}] $y_bottom [expr {$xc - 4.8}] [expr {$y_bottom + 0.4}]

# TRIM_BIAS LEVEL
# feed from vdd, three legs of 24.63 um extracting as 70 um
set x_feed [expr {$xc + 4.3}]
set y_feed 20.0
set feed_l 24.63
device sky130_fd_pr__res_high_po_0p35 feed $x_feed [expr {$y_feed + $feed_l / 2.0}] 1.005 [expr {$feed_l / 2.0}] 0 \
    l $feed_l nx 3 snake 1 guard 0
rect metal1 [expr {$x_supply - 0.2}] [expr {$y_ntap - 0.25}] [expr {$x_supply + 0.2}] [expr {$y_feed + 0.55}]
rect via1 [expr {$x_supply - 0.2}] [expr {$y_ntap - 0.2}] [expr {$x_supply + 0.2}] [expr {$y_ntap + 0.2}]
rect mcon [expr {$x_feed - 1.005}] [expr {$y_feed + 0.1}] [expr {$x_feed - 0.655}] [expr {$y_feed + 0.5}]
set y_feed_top [expr {$y_feed + $feed_l}]
rect mcon [expr {$x_feed + 0.655}] [expr {$y_feed_top - 0.5}] [expr {$x_feed + 1.005}] [expr {$y_feed_top - 0.1}]
rect metal1 [expr {$x_feed + 0.63}] [expr {$y_feed_top - 0.55}] [expr {$x_feed + 1.03}] [expr {$y_feed_top + 0.6}]
set x_bias [expr {$xc + 2.9}]
rect metal1 $x_bias [expr {$y_feed_top + 0.2}] [expr {$x_feed + 1.03}] [expr {$y_feed_top + 0.6}]
rect metal1 $x_bias [expr {$y_feed_top + 0.2}] [expr {$x_bias + 0.4}] [expr {$bus(tb) + 0.5}]
rect via1 $x_bias [expr {$bus(tb) + 0.05}] [expr {$x_bias + 0.4}] [expr {$bus(tb) + 0.45}]

# diode in a well of its own on trim_bias, gate and drain on vss
set x_diode [expr {$xc + 4.3}]
set y_diode [expr {$bus(tb) - 6.6}]
device sky130_fd_pr__pfet_01v8 diode $x_diode $y_diode 0.97 1.32 0 \
    w 2 l 1 nf 1 guard 0 topc 0 botc 1 full_metal 1
rect nwell [expr {$x_diode - 1.9}] [expr {$y_diode - 2.0}] [expr {$x_diode + 1.9}] [expr {$y_diode + 3.4}]
rect nsubstratendiff [expr {$x_diode - 1.5}] [expr {$y_diode + 2.0}] [expr {$x_diode + 1.5}] [expr {$y_diode + 2.6}]
rect nsubstratencontact [expr {$x_diode - 1.38}] [expr {$y_diode + 2.13}] [expr {$x_diode + 1.38}] [expr {$y_diode + 2.47}]
rect mcon [expr {$x_diode - 1.2}] [expr {$y_diode + 2.15}] [expr {$x_diode - 0.6}] [expr {$y_diode + 2.45}]
rect metal1 $x_bias [expr {$y_diode + 1.1}] [expr {$x_diode - 0.53}] [expr {$y_diode + 2.5}]
rect metal1 [expr {$x_diode + 0.3}] [expr {$y_diode - 1.255}] [expr {$x_diode + 0.76}] [expr {$y_diode - 0.82}]
rect metal1 [expr {$x_diode + 0.53}] [expr {$y_diode + 1.1}] [expr {$x_diode + 0.93}] [expr {$bus(vss) + 0.5}]
rect via1 [expr {$x_diode + 0.53}] [expr {$bus(vss) + 0.05}] [expr {$x_diode + 0.93}] [expr {$bus(vss) + 0.45}]

# OUTPUT
select top cell
save lq_trim
gds write lq_trim.gds
quit -noprompt
