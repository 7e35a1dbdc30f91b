lq_buffer self-bias loop gain and phase margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/lq_buffer.spice
.param vdd=1.8

* DUT
Vdd vdd 0 {vdd}
Rtank vdd in 230
xdut in out vdd 0 lq_buffer
XCload out 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

* The feedback resistor sits inside the cell, so the loop is not cut. Currents are injected at
* the two ends of the loop instead, and the return ratio of the first inverter's transconductance
* is taken from the two-node admittance matrix. The bias point is left untouched.
Ibias 0 xdut.bias dc 0 ac 1
Istage 0 xdut.stage1 dc 0 ac 0

.control
save v(xdut.bias) v(xdut.stage1)
ac dec 40 1k 100g
set bias_plot = "$curplot"
alter Ibias acmag=0
alter Istage acmag=1
ac dec 40 1k 100g
set stage_plot = "$curplot"

* ADMITTANCE MATRIX
let z11 = {$bias_plot}.v(xdut.bias)
let z21 = {$bias_plot}.v(xdut.stage1)
let z12 = {$stage_plot}.v(xdut.bias)
let z22 = {$stage_plot}.v(xdut.stage1)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det

* RETURN RATIO
let gm = y21 - y12
let loop = -gm*y12/(y11*y22 - y12*y12)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi

* A loop gain that never reaches unity leaves unity_freq undefined and voids the run.
meas ac unity_freq when loop_mag=1 fall=1
meas ac unity_phase find loop_phase at=unity_freq
let phase_margin_deg = 180 + unity_phase
print phase_margin_deg
.endc
.end
