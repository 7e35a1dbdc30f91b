* LUAR-QUAD common-source node of the driven pairs at tt: second harmonics and cs_i admittance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* scratch copies of the cells, written into the run folder by luar_quad.csnode
.include cells.spice

.param vdd=1.8
.param frequency=2.43e9 ac_frequency=4.88e9
.param amplitude_1=0.6 amplitude_2=0.9 amplitude_3=1.1 amplitude_4=1.3
.param t_stop=50n transient=1
.param cw_cs_i=15f cw_cs_q=15f cw_bias_t=30f cw_bias_c=20f cw_bias_v=40f
.csparam t_stop={t_stop}
.csparam transient={transient}
.csparam ac_frequency={ac_frequency}

* DRIVEN PAIRS
* Both cores' pairs, the coupling pair, the tails and the bias of the macro, with each tank
* driven about vdd through 1 ohm a side: I by amplitude*sin(w t), Q 90 degrees behind, both
* ramped in over 2 ns. The I pair is lq_pair_i, the copy that the admittance runs edit.
.subckt driven_set vdd en amplitude=1
iref vdd iref 100u
xbias iref en bias_t bias_c bias_v vdd 0 lq_bias
xpair_i tank_ip tank_in cs_i vdd 0 lq_pair_i
xpair_q tank_qp tank_qn cs_q vdd 0 lq_pair
xcouple cs_i cs_q bias_c bias_v vdd 0 lq_couple
xtails cs_i cs_q bias_t vdd 0 lq_tails

* wire loads of luar_quad between the leaves
cw_cs_i cs_i 0 {cw_cs_i}
cw_cs_q cs_q 0 {cw_cs_q}
cw_bias_t bias_t 0 {cw_bias_t}
cw_bias_c bias_c 0 {cw_bias_c}
cw_bias_v bias_v 0 {cw_bias_v}

* tank drive
bdrive_ip drive_ip 0 v = {vdd} + {amplitude/2}*min(time/2n, 1)*sin(2*pi*{frequency}*time)
bdrive_in drive_in 0 v = {vdd} - {amplitude/2}*min(time/2n, 1)*sin(2*pi*{frequency}*time)
bdrive_qp drive_qp 0 v = {vdd} + {amplitude/2}*min(time/2n, 1)*sin(2*pi*{frequency}*time - pi/2)
bdrive_qn drive_qn 0 v = {vdd} - {amplitude/2}*min(time/2n, 1)*sin(2*pi*{frequency}*time - pi/2)
rdrive_ip drive_ip tank_ip 1
rdrive_in drive_in tank_in 1
rdrive_qp drive_qp tank_qp 1
rdrive_qn drive_qn tank_qn 1
.ends driven_set

vsup vdd 0 {vdd}
ven en 0 {vdd}
x1 vdd en driven_set amplitude={amplitude_1}
x2 vdd en driven_set amplitude={amplitude_2}
x3 vdd en driven_set amplitude={amplitude_3}
x4 vdd en driven_set amplitude={amplitude_4}

* ADMITTANCE PROBE
* A unit AC current into the first set's cs_i. The drives hold every tank at vdd at the
* operating point and are AC grounds, so 1/v(x1.cs_i) is the node admittance.
iac_cs 0 x1.cs_i dc 0 ac 1

.control
* CS_I ADMITTANCE
op
let cs_i_dc_v = v(x1.cs_i)
let couple_dc_ma = 1e3 * i(v.x1.xcouple.vprobe_cs_i)
let tails_dc_ma = 1e3 * i(v.x1.xtails.vprobe_cs_i)
echo "cs_i_dc_v = $&cs_i_dc_v"
echo "couple_dc_ma = $&couple_dc_ma"
echo "tails_dc_ma = $&tails_dc_ma"
ac lin 1 $&ac_frequency $&ac_frequency
let admittance = 1 / v(x1.cs_i)
let admittance_re = real(admittance)
let admittance_im = imag(admittance)
echo "ac_frequency_hz = $&ac_frequency"
echo "admittance_re = $&admittance_re"
echo "admittance_im = $&admittance_im"

* SECOND HARMONICS OF THE DRIVEN SETS
if transient > 0
  save v(x1.tank_ip) v(x1.tank_in) v(x1.cs_i) i(v.x1.xcouple.vprobe_cs_i) i(v.x1.xtails.vprobe_cs_i)
  save v(x2.tank_ip) v(x2.tank_in) v(x2.cs_i) i(v.x2.xcouple.vprobe_cs_i) i(v.x2.xtails.vprobe_cs_i)
  save v(x3.tank_ip) v(x3.tank_in) v(x3.cs_i) i(v.x3.xcouple.vprobe_cs_i) i(v.x3.xtails.vprobe_cs_i)
  save v(x4.tank_ip) v(x4.tank_in) v(x4.cs_i) i(v.x4.xcouple.vprobe_cs_i) i(v.x4.xtails.vprobe_cs_i)
  tran 5p $&t_stop 0 5p
  foreach set 1 2 3 4
    let tank_i_{$set} = v(x{$set}.tank_ip) - v(x{$set}.tank_in)
    let cs_i_{$set} = v(x{$set}.cs_i)
    let couple_{$set} = i(v.x{$set}.xcouple.vprobe_cs_i)
    let tails_{$set} = i(v.x{$set}.xtails.vprobe_cs_i)
  end
  set wr_singlescale
  set wr_vecnames
  wrdata cs_node.dat tank_i_1 cs_i_1 couple_1 tails_1 tank_i_2 cs_i_2 couple_2 tails_2 tank_i_3 cs_i_3 couple_3 tails_3 tank_i_4 cs_i_4 couple_4 tails_4
end
.endc

.end
