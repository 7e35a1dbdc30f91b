lq_pair transconductance of one device at balance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/lq_pair.spice
.param vdd=1.8

* DUT
* Both drains sit at vdd, as the tank holds them at DC, and the common source is pulled by the
* core's 2.8 mA (tail plus coupling share), 1.4 mA a device. The source is held at AC ground, so
* the drain current of M1 over its gate drive is its own gm.
Vdd vdd 0 {vdd}
Vp tank_p_drive 0 {vdd}
Vn tank_n_drive 0 {vdd} ac 1m
Rp tank_p_drive tank_p 1m
Rn tank_n_drive tank_n 1m
xdut tank_p tank_n cs vdd 0 lq_pair
Icore cs 0 2.8m
Ccs cs 0 10u

.control
op
print v(cs)
let core_ma = (-i(vp) - i(vn)) * 1000
print core_ma
ac lin 1 1meg 1meg
let gm_ms = abs(i(vp)) / 1m * 1000
echo "gm_ms = $&gm_ms"
.endc
.end
