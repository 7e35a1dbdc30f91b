* LUAR-QUAD superharmonic-coupled quadrature VCO

.subckt luar_quad vdd vss en iref tune band[2] band[1] band[0] trim[3] trim[2] trim[1] trim[0]
+ out_ip out_in out_qp out_qn

* I CORE
xind_i tank_ip tank_in vdd lq_inductor
xpair_i tank_ip tank_in cs_i vdd vss lq_pair
xbank_i tank_ip tank_in tune band[2] band[1] band[0] bias_v vdd vss lq_bank
* fixed trim copy at mid code 1000
xtrim_i tank_ip tank_in vdd vss vss vss bias_v vdd vss lq_trim

* Q CORE
xind_q tank_qp tank_qn vdd lq_inductor
xpair_q tank_qp tank_qn cs_q vdd vss lq_pair
xbank_q tank_qp tank_qn tune band[2] band[1] band[0] bias_v vdd vss lq_bank
xtrim_q tank_qp tank_qn trim[3] trim[2] trim[1] trim[0] bias_v vdd vss lq_trim

* COMMON-SOURCE RESONATORS
* Each cs node resonates with its coil near twice the oscillation frequency, so the coupling
* pair's second-harmonic current meets a high impedance there and the superharmonic pull is
* strong. Without them the node's own capacitance shunts that current, and the cores lock in
* phase at the top of the band. Ten 30 um MIM units hold the coil's far end at ground at 2f0
* (1.8 ohm against the coil's 49 ohm) and keep DC off it.
xcsl_i cs_i csb_i vss lq_cs_inductor
xcsl_q cs_q csb_q vss lq_cs_inductor
xcsb_i0 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_i1 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_i2 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_i3 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_i4 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_i5 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_i6 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_i7 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_i8 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_i9 csb_i vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q0 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q1 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q2 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q3 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q4 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q5 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q6 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q7 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q8 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xcsb_q9 csb_q vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* COUPLING, TAILS, BIAS
xcouple cs_i cs_q bias_c bias_v vdd vss lq_couple
xtails cs_i cs_q bias_t vdd vss lq_tails
xbias iref en bias_t bias_c bias_v vdd vss lq_bias

* BUFFERS
* each buffer inverts, so out_ip follows tank_ip through the buffer on tank_in
xbuf_ip tank_in out_ip vdd vss lq_buffer
xbuf_in tank_ip out_in vdd vss lq_buffer
xbuf_qp tank_qn out_qp vdd vss lq_buffer
xbuf_qn tank_qp out_qn vdd vss lq_buffer

* SUPPLY DECOUPLING
* 18 pF of MIM keeps the buffers' second-harmonic supply current off the tank centre taps,
* where it would pull both cores' second harmonics into phase
xdecap0 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap1 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap2 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap3 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap4 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap5 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap6 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap7 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap8 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap9 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* ESTIMATED WIRE LOADS
* tank runs from the core to the coil and the four buffers
cw_ip tank_ip vss 25f
cw_in tank_in vss 25f
cw_qp tank_qp vss 25f
cw_qn tank_qn vss 25f
* common-source runs between the cores, tails and coupling pair
cw_cs_i cs_i vss 15f
cw_cs_q cs_q vss 15f
* bias lines across the core
cw_bias_t bias_t vss 30f
cw_bias_c bias_c vss 20f
cw_bias_v bias_v vss 40f
cw_tune tune vss 40f
.ends luar_quad
