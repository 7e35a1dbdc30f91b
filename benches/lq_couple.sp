* LUAR-QUAD coupling pair, phase symmetry of the 4.88 GHz drain currents
.include ../build/xschem/lq_couple.spice

.param vdd=1.8
* second harmonic of cs_i and cs_q in the settled qvco run at tt
.param vcs=0.97
.param vh2=0.060
.param fh2=4.88e9

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vbias_v bias_v 0 1.15
* bias_c as lq_bias makes it, the doubled 200 uA reference into two 5/0.75 units
iref vdd bias_c 200u
xmdc bias_c bias_c 0 0 sky130_fd_pr__nfet_01v8 L=0.75 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* COMMON-SOURCE DRIVE
vcs_i cs_i 0 sin({vcs} {vh2} {fh2} 0 0 0)
vcs_q cs_q 0 sin({vcs} {vh2} {fh2} 0 0 180)

xdut cs_i cs_q bias_c bias_v vdd 0 lq_couple

.control
save v(cs_i) i(vcs_i) i(vcs_q)
* The step is exactly a 200th of a 4.88 GHz period, so the sums below see whole cycles.
tran 1.02459016p 6.14754098n 0 1.02459016p
linearize v(cs_i) i(vcs_i) i(vcs_q)

* FOURIER SUM
* The transient starts from the operating point, so ten cycles settle the gate coupling
* and the last 20 cycles are taken.
let f = 4.88e9
let w = 2 * pi * f
let window = time gt (10.0025 / f)
let n = mean(window)
let idrain_i = -i(vcs_i)
let idrain_q = -i(vcs_q)
let cos_i = 2 * mean(window * idrain_i * cos(w * time)) / n
let sin_i = 2 * mean(window * idrain_i * sin(w * time)) / n
let cos_q = 2 * mean(window * idrain_q * cos(w * time)) / n
let sin_q = 2 * mean(window * idrain_q * sin(w * time)) / n
let cos_v = 2 * mean(window * v(cs_i) * cos(w * time)) / n
let sin_v = 2 * mean(window * v(cs_i) * sin(w * time)) / n

* PHASE, CURRENT AND TRANSCONDUCTANCE
* The product of the I phasor and the conjugate Q phasor points near 180 degrees.
let re = cos_i * cos_q + sin_i * sin_q
let im = sin_i * cos_q - cos_i * sin_q
let asymmetry_deg = abs(atan(im / re)) * 180 / pi
if re > 0
  let asymmetry_deg = 180 - asymmetry_deg
end
let drive = sqrt(cos_v^2 + sin_v^2)
let idc_i_ma = 1e3 * mean(window * idrain_i) / n
let idc_q_ma = 1e3 * mean(window * idrain_q) / n
let gm_i_ms = 1e3 * sqrt(cos_i^2 + sin_i^2) / drive
let gm_q_ms = 1e3 * sqrt(cos_q^2 + sin_q^2) / drive
echo "asymmetry_deg = $&asymmetry_deg"
echo "idc_i_ma = $&idc_i_ma"
echo "idc_q_ma = $&idc_q_ma"
echo "gm_i_ms = $&gm_i_ms"
echo "gm_q_ms = $&gm_q_ms"
.endc
.end
