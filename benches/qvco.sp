* LUAR-QUAD quadrature start-up at mid codes, 250 ns from the enable edge, and its pull-in run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lq_inductor.spice
.include ../spice/lq_cs_inductor.spice
.include ../spice/luar_quad.spice
.include ../build/xschem/lq_pair.spice
.include ../build/xschem/lq_tails.spice
.include ../build/xschem/lq_couple.spice
.include ../build/xschem/lq_bank.spice
.include ../build/xschem/lq_trim.spice
.include ../build/xschem/lq_bias.spice
.include ../build/xschem/lq_buffer.spice
.include ../build/stress/luar_quad.save

.param vdd=1.8
.param t_en=5n
.param t_stop=250n
.csparam t_stop={t_stop}
.csparam t_en={t_en}
.param noise_pair=0 noise_delay=0
.csparam noise_pair={noise_pair}
.csparam noise_delay={noise_delay}
.param pullin_run=1 t_pullin=300n pullin_delay=11.4f
.csparam pullin_run={pullin_run}
.csparam t_pullin={t_pullin}
.csparam pullin_delay={pullin_delay}

* SUPPLY AND REFERENCE
* An on-chip regulator senses the macro's pins and integrates the error with a 10 MHz loop, so
* its DC drop and the routing's are made up and the mean pin voltage is the corner's. Above the
* loop bandwidth it looks like r_reg, and each rail adds its routing.
.param r_reg=1 l_route=0.5n r_route=0.2
vsup vdd_src 0 {vdd}
breg 0 reg_int i = 62.8m * (v(vdd_src) - v(vdd, vss))
creg reg_int 0 1n
ereg reg_out 0 reg_int 0 1
rreg reg_out reg_a {r_reg}
lvdd reg_a vdd_b {l_route}
rvdd vdd_b vdd_c {r_route}
vpin vdd_c vdd 0
lvss vss vss_b {l_route}
rvss vss_b 0 {r_route}
vref_sup ref_src 0 {vdd}
iref ref_src iref 100u
rref ref_src iref 1meg

* ENABLE, TUNE AND CODES
.param band_code=4 trim_code=8
.param tune_a=0.9 tune_b=0.9 tune_c=0.9 t_b=1u t_c=2u t_ramp=100p
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren en_src en 1k
vtune tune_src 0 pwl(0 {tune_a} {t_b} {tune_a} {t_b+t_ramp} {tune_b} {t_c} {tune_b} {t_c+t_ramp} {tune_c})
rtune tune_src tune 1k
vb2 b2_src 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vb1 b1_src 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vb0 b0_src 0 {vdd*(band_code - 2*floor(band_code/2))}
vt3 t3_src 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
vt2 t2_src 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vt1 t1_src 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vt0 t0_src 0 {vdd*(trim_code - 2*floor(trim_code/2))}
rb2 b2_src b2 1k
rb1 b1_src b1 1k
rb0 b0_src b0 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

xdut vdd vss en iref tune b2 b1 b0 t3 t2 t1 t0 out_ip out_in out_qp out_qn luar_quad

* MIXER GATE LOADS
xload_ip out_ip vss sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1
xload_in out_in vss sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1
xload_qp out_qp vss sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1
xload_qn out_qn vss sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3 MF=1

* MEASURED VECTORS
.save i(vpin) i(vref_sup) v(vdd) v(vss) v(en) inoise_spectrum onoise_spectrum

* START-UP NOISE
* Devices are silent in transient, so seeded Gaussian current noise at the tank nodes stands
* for their thermal noise during the 20 ns after the enable edge. The control block sizes it
* from a .noise run of the idle tank and draws each source's PWL from the run's seed, so the
* sources hold zero after those 20 ns and set no breakpoints in the rest of the run.
iprobe xdut.tank_ip xdut.tank_in dc 0 ac 1
in_ip 0 xdut.tank_ip pwl(0 0 1 0)
in_in 0 xdut.tank_in pwl(0 0 1 0)
in_qp 0 xdut.tank_qp pwl(0 0 1 0)
in_qn 0 xdut.tank_qn pwl(0 0 1 0)

.control
* tank current noise: input-referred density across the idle tank, per node sqrt(2) times
* that, as held samples of 50 ps
noise v(xdut.tank_ip,xdut.tank_in) iprobe lin 1 2.44g 2.44g
setplot noise1
let density = inoise_spectrum
let noise_step = 50p
let sigma = sqrt(2) * density / sqrt(2 * noise_step)
let density_pa = density * 1e12
echo "noise_density_pa = $&density_pa"

* 400 steps keep each PWL under the 1000 values that alter takes
let steps = 400
let times = $&t_en + noise_step * vector(steps + 1)
foreach node ip in qp qn
  let draw_{$node} = sigma * sgauss(vector(steps + 1))
  let times_{$node} = times
end

* near-in-phase start: Q takes the I noise, later by noise_delay
if noise_pair > 0
  let draw_qp = draw_ip
  let draw_qn = draw_in
  let times_qp = times + noise_delay
  let times_qn = times + noise_delay
end

let pwl = vector(2 * steps + 2)
foreach node ip in qp qn
  let draw = draw_{$node}
  let draw[0] = 0
  let draw[steps] = 0
  let k = 0
  while k <= steps
    let pwl[2 * k] = times_{$node}[k]
    let pwl[2 * k + 1] = draw[k]
    let k = k + 1
  end
  alter @in_{$node}[pwl] = [ $&pwl ]
end
setplot const

tran 2p $&t_stop 0 4p
let tank_ip = v(xdut.tank_ip)
let tank_in = v(xdut.tank_in)
let tank_qp = v(xdut.tank_qp)
let tank_qn = v(xdut.tank_qn)
let i_vdd = i(vpin)
let i_ref = -i(vref_sup)
let v_vdd = v(vdd) - v(vss)
set wr_singlescale
set wr_vecnames
wrdata qvco.dat tank_ip tank_in tank_qp tank_qn out_ip out_in out_qp out_qn i_vdd i_ref v_vdd
.include ../build/stress/luar_quad.ctl

* PULL-IN RUN
* A start from noise can reach quadrature while the swing still grows, which leaves nothing
* to fit once it holds. This run starts 0.01 degree from in phase (the Q tank takes the I
* noise pullin_delay later), so e leaves the in-phase point after the swing holds and its
* decay gives the pull-in time constant. Each run prints its own peak_device_v and every
* printed value is judged, so the stress row holds the larger of the two.
if pullin_run > 0
  setplot noise1
  let draw_qp = draw_ip
  let draw_qn = draw_in
  let times_qp = times + pullin_delay
  let times_qn = times + pullin_delay
  foreach node qp qn
    let draw = draw_{$node}
    let draw[0] = 0
    let draw[steps] = 0
    let k = 0
    while k <= steps
      let pwl[2 * k] = times_{$node}[k]
      let pwl[2 * k + 1] = draw[k]
      let k = k + 1
    end
    alter @in_{$node}[pwl] = [ $&pwl ]
  end
  setplot const

  tran 2p $&t_pullin 0 4p
  let tank_ip = v(xdut.tank_ip)
  let tank_in = v(xdut.tank_in)
  let tank_qp = v(xdut.tank_qp)
  let tank_qn = v(xdut.tank_qn)
  let i_vdd = i(vpin)
  let i_ref = -i(vref_sup)
  let v_vdd = v(vdd) - v(vss)
  wrdata pullin.dat tank_ip tank_in tank_qp tank_qn out_ip out_in out_qp out_qn i_vdd i_ref v_vdd
.include ../build/stress/luar_quad.ctl
end
.endc
.end
