Drawn core
==========

The two cross-coupled pairs, the tails, the coupling pair, the band banks and the trim are
drawn in Magic from the kit's device generators, one short script a cell in layout/. The
inductors, the bias block and the buffers stay schematic. Both tanks use the same drawn
lq_pair, lq_bank and lq_trim, so the I and Q tanks carry identical parasitics by
construction, and the wire loads left in luar_quad.spice between the leaves are equal on the
four tank nodes.

``make layouts`` runs the scripts into build/layout. Every bench of the macro simulates the
five cells from their extraction (capacitance only). ``signoff extract`` through each cell's
own configuration writes build/extracted, and ``luar_quad.merge`` folds the parallel fingers
of each device into one instance for build/merged, which signoff/luar_quad.toml names as the
extracted netlist of the cell. Magic writes each drawn finger as a transistor of its own, and
the whole-circuit runs were about four times slower on that netlist (a 335 ns qvco run took
7 minutes against 105 s); merged, the run takes 2 min 16 s at tt. Merging keeps every
capacitor, adds the widths and junction areas of fingers that share all four nodes, and
drops the shorted dummies. signoff checks the merged netlist against the schematic and its
wiring capacitance against Magic's before it simulates it.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Block row, worst corner (extracted)
   * - lq_pair
     - 54.3 x 12.6
     - 681
     - 215
     - pair_gm 18.4 mS at ss_hot (at least 16)
   * - lq_tails
     - 78.2 x 49.7
     - 3,890
     - 322
     - tail_matching 0.34% in the worst of 10 samples (at most 1.0)
   * - lq_couple
     - 85.6 x 214.6
     - 18,368
     - 660
     - coupling_symmetry 0.053 deg at ff_cold (at most 0.2)
   * - lq_bank
     - 244.2 x 204.6
     - 49,943
     - 2,332
     - bank_steps 0.84% at ff_cold (at most 10)
   * - lq_trim
     - 235.7 x 76.1
     - 17,933
     - 498
     - trim_steps 1.84% at ff_cold (at most 20)

Areas and wiring are the figures of ``signoff run signoff/CELL.toml``. DRC (the kit's
KLayout deck on one thread and Magic's full rules) shows no marker in any cell, and LVS
matches every cell. The macro core (both pairs, banks and trims, tails and coupling pair)
covers about 0.21 mm2 of drawn cells before the floorplan.

* **lq_pair.** Twenty 4 um fingers a device at L 0.15 in one ABBA row with a dummy at each
  end. The A fingers have their gate contacts on top and the B fingers at the bottom, so each
  tank net is one gate track and one drain track, and the two nets are the same shapes turned
  half a turn. The row sits in a p-well of its own on cs inside a deep n-well on vdd, because
  the tank peaks at 2.3 V and a body on vss would put that across gate and drain. The p-well
  ring hugs the row and cs runs narrow, 1 um from the drain tracks, because capacitance on cs
  slows the quadrature pull-in (see below).
* **lq_tails.** Both tails as twenty 5/0.75 fingers each in one ABBA row with dummies, the
  cascodes above in two mirrored deep n-wells with their p-wells on the tail nodes, and the
  cascode gate divider and its MIM between them.
* **lq_couple.** Pair and tails as multi-finger units in ABBA order with the source node on
  the shared inner strips, the coupling MIM units directly above and below the rows inside a
  dummy ring, so src runs about 5 um on metal 4, and each cascode in a deep n-well of its own
  with its body on mid. Each cascode row has a two-finger dummy at both ends, on its own
  diffusion 0.27 um from the row, with every terminal on mid. The dummies sit in the p-well,
  so their junctions face mid whatever they are tied to. Tied to mid, they short out, and
  only the larger p-well adds about 3.7 fF of wiring on each mid. Tied to vdd, they would add
  about 12 fF of junction and gate capacitance at tt.
* **lq_bank.** The tank_n half is the mirror of the tank_p half, with the band switches and
  their bias legs on the centre line. Band units stand in columns with dummy units at both
  ends and along the outer side. On the inner side the line to each switch leaves no room for
  a unit, so two narrow dummies (2 um plates) sit in each row, one above and one below that
  line. The fixed MIM has a dummy of its own size above it and the band column's top dummy
  row below it. On its outer side a full unit would push the varactor ring out by about 26 um
  a side, so narrow dummies stand there, broken where the tank feed comes in. The varactor
  coupling MIMs are 20.5 um units inside a dummy ring, each varactor right under its own
  units. The tune decoupling units have full dummies beside them and rows of narrow dummies
  above and below, broken where each top plate strap rises. A channel of one met3 line per
  net runs to the drivers and bias rows below; tune sits beside tune_local, away from the
  band lines.
* **lq_trim.** One unit (3 um MIM, 0.5/0.44 varactor, 250 um bias resistor) repeated
  identically, fifteen a side in a common-centroid bit order, with dummy columns at the ends
  and dummy MIM rows above and below. The tank_n array mirrors the tank_p array.

Layout plots
------------

doc/layout_CELL.png for each cell, drawn by doc/layout_png.py from build/layout
(``make layout_png``).

What extraction moved
---------------------

* **Tank capacitance.** The bank gains about 138 fF of differential capacitance on
  extraction, mostly Magic's metal 4 to metal 3 fringe around every MIM, and the pair and
  trim add more. The macro ran at 2.274 GHz at band code 4 and 0.9 V at tt against 2.435 GHz
  on the schematic. The fixed MIM of the bank went from 26.75 to 22.55 um a side, which puts
  the extracted bank at 1218 fF at code 4 and the macro back at 2.429 GHz.
* **Trim step.** Each trim gate node carries about 5 fF of wiring, so the extracted step is
  0.346 fF against 0.413 fF on the schematic (16% smaller).
* **Pull-in time constant.** On the schematic the quadrature pull-in time constant was
  7.7 ns at tt. With the five cells extracted it first read 29.8 ns at tt and 110 ns at
  ff_cold. Runs with single parasitics removed showed that capacitance on the common-source
  nodes (cs, and the coupling pair's src and mid) sets it: the pair's p-well junction to the
  deep n-well, the drain-to-cs strip coupling inside the pair, the coupling pair's source
  wiring and junctions, and the cascode wiring. The coupling pair was redrawn (29.8 to
  19.6 ns) and the pair's well and cs track tightened (to 16.9 ns). More coupling current, a
  wider coupling pair, a larger gate MIM, a low-value gate bias resistor and a gate lead
  network did not help. With the dummies of the coupling cascodes and the bank drawn, the
  time constant reads 16.9, 11.8, 19.1 and 26.9 ns at tt, ss_cold, ss_hot and ff_cold (qvco
  in the clean-clone CI run). The quadrature error of a mismatched part scales with it, and
  phase_error_trimmed is not met on the extracted core (Mismatch and trim, "Stored codes and
  trimmed error").
