* LUAR-QUAD split of the DC core currents between I and Q, tails and coupling pair
.include ../build/xschem/lq_tails.spice
.include ../build/xschem/lq_couple.spice
.include ../build/xschem/lq_bias.spice

.param vdd=1.8
* mean of cs_i and cs_q over the settled qvco run at tt
.param vcs=1.21

* SUPPLY, REFERENCE AND ENABLE
vsup vdd 0 {vdd}
vref_sup ref_src 0 {vdd}
iref ref_src iref 100u
rref ref_src iref 1meg
ven en_src 0 {vdd}
ren en_src en 1k

* BIAS, TAILS AND COUPLING PAIR
* Each block drives its own copy of cs_i and cs_q, so the sources read the tail and
* coupling currents apart.
xbias iref en bias_t bias_c bias_v vdd 0 lq_bias
xtails tail_i tail_q bias_t vdd 0 lq_tails
xcouple couple_i couple_q bias_c bias_v vdd 0 lq_couple
vtail_i tail_i 0 {vcs}
vtail_q tail_q 0 {vcs}
vcouple_i couple_i 0 {vcs}
vcouple_q couple_q 0 {vcs}

.control
op
let tail_i = -i(vtail_i)
let tail_q = -i(vtail_q)
let core_i = tail_i - i(vcouple_i)
let core_q = tail_q - i(vcouple_q)
* core_split_pct keeps its sign because its spread over seeds is judged. tail_split_pct is
* held in every seed, so it is printed as a magnitude.
let core_split_pct = 200 * (core_i - core_q) / (core_i + core_q)
let tail_split_pct = abs(200 * (tail_i - tail_q) / (tail_i + tail_q))
let core_i_ma = core_i * 1e3
let core_q_ma = core_q * 1e3
let tail_i_ma = tail_i * 1e3
let tail_q_ma = tail_q * 1e3
echo "core_split_pct = $&core_split_pct"
echo "tail_split_pct = $&tail_split_pct"
echo "core_i_ma = $&core_i_ma"
echo "core_q_ma = $&core_q_ma"
echo "tail_i_ma = $&tail_i_ma"
echo "tail_q_ma = $&tail_q_ma"
.endc
.end
