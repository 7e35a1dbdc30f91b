# LUAR-QUAD

LUAR-QUAD is a 2.4 GHz quadrature LC VCO hard macro on SKY130 at 1.8 V, built as the local
oscillator of a Bluetooth Low Energy receiver. Two NMOS cross-coupled LC oscillators (I and Q)
are joined at their common-source nodes by a coupling pair. The common-source nodes carry
each core's second harmonic, and the coupling pair forces the two second harmonics into
anti-phase, so the fundamentals settle 90 degrees apart (superharmonic coupling, after "Low
Noise Phase CMOS Quadrature VCO with Superharmonic Coupling Using Cross-Couple Pair",
Section 4). A 3-bit MIM band bank and inversion-mode varactors tune each tank, a 4-bit
switched-varactor trim in the Q tank nulls the quadrature error of each part, and four
self-biased buffers drive the mixer switch gates.

The coupling pair is source-coupled, each device on a mirrored 2 mA tail of its own with the
two sources joined by MIM, and each gate is driven from its own core's common-source node.
Each common-source node carries a 1.6 nH coil to an 18 pF MIM bypass, which makes the node
resonant near twice the oscillation frequency, so the coupling pair's second-harmonic current
meets a high impedance there and pulls the cores into quadrature in a few nanoseconds.
The cross-coupled forms that the specification names settled in phase or ran away at the
corners in our runs (doc/failures.rst), so this departure is on the open list for review.

The cores, tails, coupling pair, band banks and trim are drawn in Magic (layout/, one script
a cell), pass DRC and LVS, and every bench of the macro simulates them from their extraction.
The inductors, the bias block and the buffers stay schematic. doc/layout.rst describes the
drawn cells and what extraction moved.

```
              vdd                                      vdd
               |  centre tap                            |  centre tap
        lq_inductor (3 nH, Q 10)                 lq_inductor (3 nH, Q 10)
        tank_ip          tank_in                 tank_qp          tank_qn
          |  lq_bank, lq_trim at 1000  |           |  lq_bank, lq_trim at trim[3:0] |
          +--------- lq_pair ----------+           +---------- lq_pair -----------+
                        cs_i                                     cs_q
                         +------ lq_couple (split tails) ----------+
                         +-------- lq_tails (cascoded) ------------+
                         +- lq_cs_inductor (1.6 nH) to 18 pF MIM --+   (one a node)
                                     | bias_t, bias_c
                                  lq_bias  <-  iref, en
   tank_ip, tank_in, tank_qp, tank_qn  ->  4 x lq_buffer  ->  out_ip, out_in, out_qp, out_qn
```

Each core draws 0.8 mA from its tail and 2 mA from its half of the coupling pair. The tail
current bounds the tank swing below the range where the superharmonic coupling collapses, and
the coupling pair carries most of the core current, because its share sets the strength of the
pull (Design failures, "Swing ceiling at the top of the band"). The tails, the coupling tails
and the bias diodes share one 5/0.75 um unit, and lq_bias doubles the 100 uA reference to
charge the mirror gates quickly. Each bank tunes with three varactor groups whose C-V steps lie
about 0.7 V apart in tune, and biases their gates from low-impedance levels of its own, so
every gate settles in about 20 ns. The trim unit is a 0.5 x 0.44 um varactor. doc/mismatch.rst
gives the matching and the trim.

A Verilog-A model (model/luar_quad.va, compiled by OpenVAF in the build) describes each core by
its tank voltage and coil current, with tank charge and loss, a limited negative conductance
for pair and tail, and a second-harmonic coupling term. The model bench fits it at each corner
from block runs of the drawn cells and compares its frequency with a transistor run of the
macro (model_agreement). doc/datasheet.rst is the datasheet, with the curves of the record
targets below and the model's equations.

## Results

Every row of the specification, as the sign-off configuration holds it, with the worst value
over its corners, from one `signoff run signoff/luar_quad.toml` by `.ci/run` in a clean clone
at commit 5d9be75. The five drawn cells (both pairs, banks and trims, the tails and the
coupling pair) are simulated from their extracted layout, capacitance only, with parallel
fingers merged (doc/layout.rst); the coils, the bias block and the buffers are schematic, so
the buffer benches are marked "schematic buffer". Every whole-circuit bench feeds the macro
through the supply network of the datasheet's Supply section. The trimmed rows are open,
because no trim code has been searched on this core yet, so the trimmed bench stops at its
stored-code check. `signoff/pending` lists every part that is not met or not built, with its
reason.

| Row | Limit | Value | Corner | Run |
|---|---|---|---|---|
| quadrature_tt | at most 1.0 deg | 0.027 deg | tt | qvco, extracted |
| quadrature | at most 1.0 deg | 0.029 deg worst of four corners | ss_hot | qvco, extracted |
| quadrature_band | at most 1.0 deg | 0.030 deg worst of the picked code's 0.2 and 1.6 V runs | tt | band, extracted |
| band_low | at most 2.38 GHz | 2.353 GHz worst | ss_cold | band, extracted |
| band_high | at least 2.50 GHz | 2.527 GHz worst | ss_hot | band, extracted |
| phase_error_trimmed | at most 1.0 deg | open: no codes stored for this core (untrimmed: sigma 0.40 deg, worst 1.09 deg of seeds 1 to 30, make untrimmed_spread) | tt | trimmed, extracted |
| amplitude_imbalance | at most 0.5 dB | open: no codes stored for this core | tt | trimmed, extracted |
| startup | at most 150 ns | 47.9 ns worst (tt 21.4 ns) | ss_hot | qvco, extracted |
| buffer_swing | at least 1.4 V | 1.428 Vpp worst | ss_cold | band, extracted |
| power | at most 30 mW | 21.3 mW (24.9 mW at ff_cold) | tt | qvco, extracted |
| buffer_stability | at least 60 deg | 115.3 deg worst | ff_cold | buffer_loop, schematic buffer |
| buffer_startup | at most 150 ns | 11.9 ns worst | ss_cold | buffer_start, schematic buffer |
| model_agreement | at most 1 % | 0.24% worst (tt 0.03%) | ff_cold | model, extracted and the model |
| sequence | record | +1 at ss_cold, -1 at tt, ss_hot and ff_cold | | qvco, extracted |
| sequence_mismatch | record | not measured: the trimmed bench stops at its stored-code check | | trimmed |
| phase_noise (stretch) | at most -110 dBc/Hz | -117.9 dBc/Hz worst, an estimate from .noise and Leeson's equation | ss_hot | noise, extracted |
| device_stress | at most 1.95 V | 1.941 V worst | ff_cold | qvco, extracted |
| device_stress_band | at most 1.95 V | 1.940 V worst | ff_cold | band, extracted |
| buffer_delay_spread | at most 0.40 ps sigma | 0.281 ps | tt, 10 seeds | buffer_match, schematic buffer |
| core_split | at most 0.3% sigma | 0.19% | tt, 10 seeds | couple_split, extracted |
| tail_split | at most 1.0% | 0.60% worst | tt, seed 9 | couple_split, extracted |

quadrature_band and the last five rows are the project's own. The band procedure picks code 2
at tt, 0 at ss_cold (code 1 also covers the window there, with 25 MHz to spare), 1 at ss_hot
and 4 at ff_cold. Both planted circuit faults are caught: the reversed trim copy leaves 2.51
degrees at tt (quadrature_tt), and the exchanged band bits put the model 3.9 to 4.3% off the
transistors at every corner (model_agreement).

The pull-in time constant, from the qvco bench's run that starts the cores 0.01 degree from in
phase, and from the band record at the ends of the tune range:

| Point | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| band 4, 0.2 V (make band_quadrature) | 3.92 ns | 4.45 ns | 5.74 ns | 2.88 ns |
| band 4, 0.9 V (qvco in CI) | 3.41 ns | 3.74 ns | 4.76 ns | 2.70 ns |
| band 4, 1.6 V (make band_quadrature) | 3.24 ns | 3.29 ns | 4.24 ns | 2.84 ns |
| largest deviation from the mean of the three | 11% | 16% | 17% | 4% |
| worst point of the band record | 4.92 ns (band 7, 0.2 V) | 6.31 ns (band 7, 0.2 V) | 7.83 ns (band 7, 0.2 V) | 4.85 ns (band 0, 1.6 V) |

So each target is met: at most 10 ns at tt, band 4, 0.9 V (3.41 ns), at most 15 ns at every
point of the band record (7.83 ns worst), and within 30% of the mean across tune at band 4 at
every corner (17% worst). All 256 points of the band record settle in quadrature with |e| at
most 0.056 degree (doc/band_quadrature.rst). The start from near in phase reaches quadrature
in 52.0, 54.0, 80.1 and 40.4 ns at tt, ss_cold, ss_hot and ff_cold (near_startup_ns of qvco),
inside the 150 ns of the start-up row.

Run times: a qvco bench at tt (a 250 ns run from a noise start and a 300 ns run from near in
phase) takes about 7 minutes on one core on the extracted core. The whole of `.ci/run` took
24 min 3 s of wall time and 108 core-minutes (user time) on 8 cores in a clean clone at
commit 5d9be75, with a four-process record sharing the machine for its first 15 minutes. Of
that, the macro's rows took 14.8 minutes, its two planted faults 7.1 minutes and the five drawn
cells' sign-offs 1.3 minutes (signoff's own check times), and the packages, the build and the
Python tests about a minute. The trimmed bench stops at its code lookup.

## Drawn cells

| Cell | Size (um) | Area (um2) | Block row, worst corner on the extracted cell |
|---|---|---|---|
| lq_pair | 54.3 x 14.6 | 790 | pair_gm 16.9 mS at ss_hot (at least 16 mS) |
| lq_tails | 39.5 x 49.7 | 1,962 | tail_matching 0.87% in the worst of 10 samples (at most 1.0%) |
| lq_couple | 85.6 x 214.6 | 18,368 | coupling_symmetry 0.056 deg at ff_cold (at most 0.2 deg) |
| lq_bank | 244.2 x 204.6 | 49,943 | bank_steps 0.84% at ff_cold (at most 10%) |
| lq_trim | 235.7 x 76.1 | 17,933 | trim_steps 1.84% at ff_cold (at most 20%) |

Each cell has its own configuration of kind analog in signoff/ (DRC, LVS, extraction and its
block row at the four corners), and `signoff run signoff/lq_pair.toml` also plants the layout
fault (two crossed drains in the pair), which LVS catches. The macro uses two of each of
lq_pair, lq_bank and lq_trim.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.7 to 1.9 V |
| en | input | enable, active high; low turns the bias doubler, the tails and the coupling tails off |
| iref | input | 100 uA reference current sunk by the macro |
| tune | input | 0.2 to 1.6 V, driven through 1 kohm |
| band[2:0] | input | static band code, 0 is the highest frequency |
| trim[3:0] | input | static trim code of the Q tank, 8 matches the I tank |
| out_ip, out_in, out_qp, out_qn | output | rail-to-rail LO, each into a 150 fF mixer switch gate |

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, Magic, KLayout with its Python
module (`$PYTHON_EXE`, for the layout plots), ngspice, OpenVAF (for the model), and the
sign-off command `signoff`, which judges every row of the specification and runs DRC, LVS
(Magic and Netgen) and extraction. The Makefile makes a Python virtual environment under
build/venv, installs pytest, numpy and, for the datasheet plots, matplotlib into it, and puts
it first on PATH for every bench that it starts; a bench started by hand with `signoff sim`
needs that environment's bin first on PATH too. On Debian the venv module comes with the
python3-venv package, which .ci/run installs with make. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

On a fresh machine, the main job (the whole circuit started by its enable edge at the typical
corner, printing its figures) is:

    make qvco

and the tests (the Python tests, then `signoff run` on the five drawn cells' configurations and
on the macro's) are:

    make test

Longer records are make targets, run outside CI, whose results are in doc/:

| Target | Record |
|---|---|
| `make trim` | band and trim codes of mismatch seeds 1 to 10, searched inside the trimmed bench, into `trim/codes.json` (generated, committed with its generator) |
| `make untrimmed` | e of seeds 1 to 10 at trim code 8 at 0.2, 0.9 and 1.6 V tune, with its spread and AM-to-PM fit |
| `make contributions` | each block's one-sigma share of e and of the I/Q imbalance, from offset runs |
| `make crossings` | qvco, buffer_loop and buffer_start at the four corner crossings of records/crossings.toml |
| `make near_in_phase` | qvco at ss_hot with the cores started 0.01 degree from in phase |
| `make coupling_off` | the whole circuit with the coupling pair off, its phase every 10 ns |
| `make bank_cv` | large-signal capacitance and Q of the bank and trim cells at tt |
| `make layout_png` | doc/layout_CELL.png of the five drawn cells, from build/layout |
| `make tune_curve` | frequency and e against tune for every band code at tt, one run per point with the tune held and a noise start, transistors (the datasheet's tune curve is drawn from make band_quadrature) |
| `make trim_curve` | e against trim code at tt, band code 4, 0.9 V tune, transistors |
| `make pushing` | frequency at 1.7, 1.8 and 1.9 V at tt and the start-up waveform, transistors |
| `make untrimmed_spread` | e at trim code 8 of mismatch seeds 1 to 30 at tt and 0.9 V tune, transistors |
| `make band_quadrature` | settled e, sequence, pull-in, start-up, amplitude and frequency at every band code and tune level (0.2 to 1.6 V) at the four corners, one run per point from the near-in-phase start, into `doc/band_quadrature.rst` (generated, committed with its generator), transistors |
| `make swing_ceiling` | pull-in constant, swing and e at band code 0 and 1.6 V tune with the tails at 0.4 to 1.6 mA, at the four corners, from the near-in-phase start, transistors |
| `make no_decap` | qvco at tt and ff_cold with the macro's supply decoupling removed, behind the same supply network, transistors |
| `make cs_node` | second-harmonic voltage and currents at cs_i and its capacitance by contributor, on the driven pairs at tt (doc/cs_node.rst) |
| `make model_records` | the model at tt: frequency against tune and band code, e against trim code, e against tank mismatch before and after its own trim |
| `make noise_record` | the noise bench at tt, the terms of the phase-noise curve |
| `make datasheet_plots` | doc/curve_*.png from the records above, by doc/plots.py |

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf cells, netlisted into build/xschem by the Makefile |
| layout/ | Magic scripts of the five drawn cells, run into build/layout by the Makefile |
| spice/ | hand-written levels: the tank coil lq_inductor, the common-source coil lq_cs_inductor and the macro luar_quad |
| benches/ | ngspice decks: qvco (whole circuit), buffer_loop, buffer_start, buffer_match, couple_split, bank_cv, and one block bench per drawn cell (lq_pair, lq_tails, lq_couple, lq_bank, lq_trim) |
| model/ | the Verilog-A model, compiled into build/model by the Makefile |
| luar_quad/ | measurement, band pick, trim search, command benches, the model bench and its fits, datasheet records, offset runs, the stress cards and the finger merge of the extracted cells |
| trim/ | stored band and trim codes, written by make trim |
| records/ | configurations of the records: corner crossings, datasheet transistor records, quadrature over band and tune, model records |
| signoff/ | the macro's sign-off configuration with the locked limits, one analog configuration per drawn cell, and the open items |
| tests/ | Python tests and the planted faults |
| doc/ | datasheet with its curves and their script, design review, mismatch and trim, drawn core with its layout plots and their script, design failures |
