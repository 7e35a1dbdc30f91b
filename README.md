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
column, and `signoff/pending` lists every row that is not met with its reason.

RESULTS_ROWS

Run times: one 250 ns qvco run at tt takes 4.1 minutes on one core (the architecture allows
4), measured from the run log of `signoff sim signoff/luar_quad.toml qvco --corner tt`.
CI_WALL_TIME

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
seeds 1 to 10 inside the trimmed bench and writes `trim/codes.json`, and `make coupling_off`
runs the whole circuit with the coupling bias off and prints its phase every 10 ns.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | leaf cells, netlisted into build/xschem by the Makefile |
| spice/ | hand-written levels: lq_inductor and the macro luar_quad |
| benches/ | ngspice decks: qvco (whole circuit), buffer_loop, buffer_start, bank_cv |
| luar_quad/ | measurement, band pick, trim search, command benches and the stress cards |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| trim/ | stored band and trim codes of the mismatch seeds, written by `make trim` |
| tests/ | Python tests and the planted faults |
| doc/ | design review and design failures |
