lq_buffer self-bias settling after the supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/lq_buffer.spice
.param vdd=1.8

* DUT
Vdd vdd 0 pwl(0 0 10n {vdd})
Rtank vdd in 230
xdut in out vdd 0 lq_buffer
XCload out 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1

.control
save v(xdut.bias)
tran 20p 600n 0 50p

* SETTLING
meas tran final avg v(xdut.bias) from=550n to=600n
let error = abs(v(xdut.bias) - final)
meas tran last_exit when error=0.02 cross=last
let settle_ns = (last_exit - 10n)*1e9
if settle_ns < 0
  let settle_ns = 0
end
print settle_ns
.endc
.end
