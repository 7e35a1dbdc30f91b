lq_tails I against Q tail current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/lq_tails.spice
.param vdd=1.8 vcs=1.21

* DUT
* bias_t comes from the bias block's two-finger diode at 200 uA, as in the macro. Both
* common-source nodes sit at their mean voltage in the qvco run at tt.
Vdd vdd 0 {vdd}
Ibias vdd bias_t 200u
Xdiode bias_t bias_t 0 0 sky130_fd_pr__nfet_01v8 L=0.75 W=10 nf=2
+ ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
Vcs_i cs_i 0 {vcs}
Vcs_q cs_q 0 {vcs}
xdut cs_i cs_q bias_t vdd 0 lq_tails

.control
op
let tail_i_ma = -i(vcs_i) * 1000
let tail_q_ma = -i(vcs_q) * 1000
let mismatch_pct = 200 * abs(tail_i_ma - tail_q_ma) / (tail_i_ma + tail_q_ma)
print tail_i_ma tail_q_ma
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
