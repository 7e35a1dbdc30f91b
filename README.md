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

The coupling pair is source-coupled on a tail of its own, with each gate driven from its own
core's common-source node. The cross-coupled forms that the specification names settled in
phase or ran away at the corners in our runs (doc/failures.rst), so this departure is on the
open list for review.

```
              vdd                                      vdd
               |  centre tap                            |  centre tap
        lq_inductor (3 nH, Q 10)                 lq_inductor (3 nH, Q 10)
        tank_ip          tank_in                 tank_qp          tank_qn
          |  lq_bank, lq_trim at 1000  |           |  lq_bank, lq_trim at trim[3:0] |
          +--------- lq_pair ----------+           +---------- lq_pair -----------+
                        cs_i                                     cs_q
                         +-------- lq_couple (cascoded) -----------+
                         +-------- lq_tails (cascoded) ------------+
                                     | bias_t, bias_c, bias_v
                                  lq_bias  <-  iref, en
   tank_ip, tank_in, tank_qp, tank_qn  ->  4 x lq_buffer  ->  out_ip, out_in, out_qp, out_qn
```

## Results

Every row of the specification, as the sign-off configuration holds it, with the worst value
over its corners. All figures come from schematic runs (the leaf cells netlisted from xschem
with estimated wire loads); nothing is drawn or extracted yet. The runs are named in the last
column, all from one `signoff run signoff/luar_quad.toml` by `.ci/run` in a clean clone, and
`signoff/pending` lists every row that is not met with its reason.

| Row | Limit | Value | Corner | Run |
|---|---|---|---|---|
| quadrature_tt | at most 1.0 deg | 0.008 deg | tt | qvco, schematic |
| quadrature | at most 1.0 deg | 0.028 deg worst of tt, ss_cold, ff_cold; ss_hot open | ff_cold | qvco, schematic |
| band_low | at most 2.38 GHz | 2.365 GHz worst | ss_hot | band, schematic |
| band_high | at least 2.50 GHz | 2.512 GHz worst | ss_cold | band, schematic |
| phase_error_trimmed | at most 1.0 deg | open, no stored trim codes | tt, 10 seeds | trimmed |
| amplitude_imbalance | at most 0.5 dB | open, no stored trim codes | tt, 10 seeds | trimmed |
| startup | at most 150 ns | 109 ns worst of tt, ss_cold, ff_cold (tt 37 ns); ss_hot open | ss_cold | qvco, schematic |
| buffer_swing | at least 1.4 V | 1.57 Vpp worst | ss_hot | band, schematic |
| power | at most 30 mW | 21.3 mW | tt | qvco, schematic |
| buffer_stability | at least 60 deg | 101.9 deg worst | ss_cold | buffer_loop, schematic |
| buffer_startup | at most 150 ns | 13.3 ns worst | ss_cold | buffer_start, schematic |
| model_agreement | at most 1 % | open, model not built | | model |
| sequence | record | +1 at tt, -1 at ss_cold and ff_cold | | qvco, schematic |
| sequence_mismatch | record | open, no stored trim codes | | trimmed |
| phase_noise (stretch) | at most -110 dBc/Hz | -121.0 dBc/Hz worst, an estimate from .noise and Leeson's equation | ss_hot | noise, schematic |
| device_stress | at most 1.95 V | 1.945 V worst of tt, ss_cold, ff_cold; ss_hot open | ff_cold | qvco, schematic |
| device_stress_band | at most 1.95 V | 1.947 V worst | ff_cold | band, schematic |

The band procedure picks code 2 at tt, 1 at ss_cold, 0 at ss_hot and 5 at ff_cold, so ss_hot
uses the end of the bank with no spare code beyond it. At ss_hot the qvco run does settle
(0.07 degree from quadrature 240 ns after enable, read with `python3 -m luar_quad.measure
trace` from that run), but its pull-in time constant of 29 ns puts the measuring window
before start-up plus five time constants, so the run gives no figure and its rows stay open.

Run times: one 250 ns qvco run at tt takes 4.1 minutes on one core (the architecture allows
4), measured from the run log of `signoff sim signoff/luar_quad.toml qvco --corner tt`.
The whole of `.ci/run` took 17 minutes of wall time and 73 core-minutes on 8 cores in a clean
clone (with no stored trim codes, so the trimmed bench stops at its lookup in each seed).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.7 to 1.9 V |
| en | input | enable, active high; low turns the tails and the coupling bias off |
| iref | input | 100 uA reference current sunk by the macro |
| tune | input | 0.2 to 1.6 V, driven through 1 kohm |
| band[2:0] | input | static band code, 0 is the highest frequency |
| trim[3:0] | input | static trim code of the Q tank, 8 matches the I tank |
| out_ip, out_in, out_qp, out_qn | output | rail-to-rail LO, each into a 150 fF mixer switch gate |

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice and the sign-off command
`signoff`, which judges every row of the specification. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
list of open items in `signoff/pending`.

On a fresh machine, the main job (the whole circuit started by its enable edge at the typical
corner, printing its figures) is:

    make qvco

and the tests (the Python tests, then `signoff run` on every configuration in `signoff/`) are:

    make test

Longer records are make targets: `make trim` searches the band and trim codes of mismatch
seeds 1 to 10 inside the trimmed bench and writes `trim/codes.json` (its runs so far failed
their window checks after the tune steps, so no table is stored yet), and `make coupling_off`
runs the whole circuit with the coupling bias off and prints its phase every 10 ns, and
`make bank_cv` prints the large-signal capacitance and Q of the bank and trim cells at tt.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf cells, netlisted into build/xschem by the Makefile |
| spice/ | hand-written levels: lq_inductor and the macro luar_quad |
| benches/ | ngspice decks: qvco (whole circuit), buffer_loop, buffer_start, bank_cv |
| luar_quad/ | measurement, band pick, trim search, command benches and the stress cards |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | Python tests and the planted faults |
| doc/ | design review and design failures |
