lq_buffer pair delay and output swing from a differential tank drive
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/lq_buffer.spice
.param vdd=1.8
.param freq=2.44g
.param peak=0.52
.param t_start=15n
.param cycles=20
.param source=230
.csparam freq={freq}
.csparam supply={vdd}
.csparam source={source}

* TANK DRIVE
Vdd vdd 0 {vdd}
Vtank_p tank_p 0 sin({vdd} {peak} {freq})
Vtank_n tank_n 0 sin({vdd} {-peak} {freq})
Rtank_p tank_p in_p {source}
Rtank_n tank_n in_n {source}

* BUFFER PAIR
* each buffer inverts, so out_p comes from the buffer on in_n
xbuf_p in_n out_p vdd 0 lq_buffer
xbuf_n in_p out_n vdd 0 lq_buffer
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1

* The saved window is a whole number of cycles, taken after the self-bias has settled.
.tran 0.1p {t_start + cycles/freq} {t_start} 1p
.save v(tank_p) v(in_p) v(in_n) v(out_p) v(out_n) i(Vdd)
+ v(xbuf_p.bias) v(xbuf_p.stage1) v(xbuf_p.stage2) v(xbuf_n.bias) v(xbuf_n.stage1) v(xbuf_n.stage2)

.control
run
linearize
let period = 1/freq
let input = 2*(v(in_p) gt v(in_n)) - 1
let ahead = 2*(deriv(v(in_p) - v(in_n)) gt 0) - 1
let output = 2*(v(out_p) gt v(out_n)) - 1

* DELAY
* Input and output disagree in sign for the rising plus the falling delay of every cycle,
* so the mean of the two delays is a quarter period times the disagreement. The sign against
* the input a quarter period ahead tells a delay beyond half a period.
let delay = period*(1 - mean(input*output))/4
if mean(ahead*output) > 0
  let delay = period - delay
end
let buffer_delay_ps = delay*1e12
print buffer_delay_ps

* SWING
let swing_p = vecmax(v(out_p)) - vecmin(v(out_p))
let swing_n = vecmax(v(out_n)) - vecmin(v(out_n))
let buffer_swing_v = swing_p
if swing_n < swing_p
  let buffer_swing_v = swing_n
end
print buffer_swing_v

* DEVICE STRESS
* every node of both buffers against either rail, and each drain against its gate
let buffer_peak_v = 0
foreach node xbuf_p.bias xbuf_p.stage1 xbuf_p.stage2 out_p xbuf_n.bias xbuf_n.stage1 xbuf_n.stage2 out_n
  let level = vecmax(abs(v($node)))
  if vecmax(abs(supply - v($node))) > level
    let level = vecmax(abs(supply - v($node)))
  end
  if level > buffer_peak_v
    let buffer_peak_v = level
  end
end
let stage1_p = vecmax(abs(v(xbuf_p.stage1) - v(xbuf_p.bias)))
let stage2_p = vecmax(abs(v(xbuf_p.stage2) - v(xbuf_p.stage1)))
let stage3_p = vecmax(abs(v(out_p) - v(xbuf_p.stage2)))
let stage1_n = vecmax(abs(v(xbuf_n.stage1) - v(xbuf_n.bias)))
let stage2_n = vecmax(abs(v(xbuf_n.stage2) - v(xbuf_n.stage1)))
let stage3_n = vecmax(abs(v(out_n) - v(xbuf_n.stage2)))
foreach level stage1_p stage2_p stage3_p stage1_n stage2_n stage3_n
  if $level > buffer_peak_v
    let buffer_peak_v = $level
  end
end
print buffer_peak_v

* INPUT LOAD
* capacitance that one buffer adds to its tank node at the fundamental
let omega = 2*pi*freq
let drive = v(in_p) - supply
let current = (v(tank_p) - v(in_p))/source
let drive_re = mean(drive*cos(omega*time))
let drive_im = -mean(drive*sin(omega*time))
let current_re = mean(current*cos(omega*time))
let current_im = -mean(current*sin(omega*time))
let admittance_im = (current_im*drive_re - current_re*drive_im)/(drive_re^2 + drive_im^2)
let buffer_load_ff = admittance_im/omega*1e15
print buffer_load_ff

* POWER
let buffer_power_mw = -supply*mean(i(Vdd))/2*1e3
print buffer_power_mw
.endc
.end
