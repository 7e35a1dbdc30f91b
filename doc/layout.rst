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
     - 54.3 x 14.6
     - 790
     - 259
     - pair_gm 16.9 mS at ss_hot (at least 16)
   * - lq_tails
     - 39.5 x 49.7
     - 1,962
     - 190
     - tail_matching 0.87% in the worst of 10 samples (at most 1.0)
   * - lq_couple
     - 85.6 x 214.6
     - 18,368
     - 671
     - coupling_symmetry 0.056 deg at ff_cold (at most 0.2)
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
covers about 0.16 mm2 of drawn cells before the floorplan.

The block rows of the three cells that carry the core current, at each corner on the
extracted cell:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - pair_gm (mS)
     - 18.0
     - 19.8
     - 16.9
     - 21.0
   * - tail_matching (%, worst of 10 samples)
     - 0.87
     - not run
     - not run
     - not run
   * - coupling_symmetry (deg)
     - 0.050
     - 0.044
     - 0.052
     - 0.056

tail_matching is taken at tt only, as the trimmed rows are. On the schematic (``signoff sim``
of the tails bench with ``--schematic``) its sample 4 reads 1.06%, over the limit, so the
40 um tails leave little margin on this row.

* **lq_pair.** Twenty 6 um fingers a device at L 0.15 in one ABBA row with a dummy at each
  end. The A fingers have their gate contacts on top and the B fingers at the bottom, so each
  tank net is one gate track and one drain track, and the two nets are the same shapes turned
  half a turn. The row sits in a p-well of its own on cs inside a deep n-well on vdd, because
  the tank peaks at 2.3 V and a body on vss would put that across gate and drain. The p-well
  ring hugs the row and cs runs narrow, about 1.8 um from the drain tracks, because
  capacitance on cs slows the quadrature pull-in (see below).
* **lq_pair fingers.** Odd fingers have their drain strip on the right and even fingers on
  the left, so neighbouring fingers face drain to drain or source to source, and each device
  has ten fingers of each orientation. With source facing drain, as before, the 6 um fingers
  put about 52 fF between cs and each tank net. Now it is 39.2 fF, about what the 4 um
  fingers had (38 to 39 fF), and the tank nets gain 13 fF between each other instead. Each
  tank net carries 71.3 fF of wiring, against 53 fF with the 4 um fingers.
* **lq_pair cs.** The cs track leaves at the centre of the row through eight via2 cuts onto
  one met3 line, which runs down to the cs port at the bottom edge. The wiring on cs is
  138 fF (124.6 fF with the 4 um fingers), of which 59.5 fF is to vdd, mostly the p-well
  against the deep n-well, and 78.5 fF is to the tank nets.
* **lq_pair tank ports.** Each tank net has a far and a near met3 vertical, 1.3 um wide,
  with six via2 cuts onto its drain track and three onto its gate track. The level above
  must join the coil and the bank on one vertical, so that the circulating tank current
  does not run along the met2 tracks.
* **lq_tails.** Both tails as eight 5/0.75 fingers each in one ABBA row with dummies, and the
  four-finger cascodes above in two mirrored deep n-wells with their p-wells on the tail
  nodes. The ground track leaves at the centre of the row on met3 to the vss port at the
  bottom edge, and the substrate ring is tied to that line there only, so the tail current
  never runs in the ring. Each tail node rises at its own end of the row on a 1.3 um met3
  vertical. The cascode gate divider and its MIM sit above the cascodes, with R2's vss line
  dropping between the two wells.
* **lq_couple.** Pair and tails as multi-finger units in ABBA order with the source node on
  the shared inner strips, the coupling MIM units directly above and below the rows inside a
  dummy ring, so src runs about 5 um on metal 4, and each cascode in a deep n-well of its own
  with its body on mid. Each cascode row has a two-finger dummy at both ends, on its own
  diffusion 0.27 um from the row, with every terminal on mid. The dummies sit in the p-well,
  so their junctions face mid whatever they are tied to. Tied to mid, they short out, and
  only the larger p-well adds about 3.7 fF of wiring on each mid. Tied to vdd, they would add
  about 12 fF of junction and gate capacitance at tt.
* **lq_couple currents.** Each half's tail current runs on a met3 strap over its vss strap
  to the left end of the tail row and drops there to the dummy ring. A met3 bridge joins the
  I and Q rings across the row, so the one vss port takes both halves. mid and cs run on
  met3 over their met2 straps, each source stub has four via2 and four via3 cuts, and every
  inner strip of the pair has two via1 cuts. This adds about 2.3 fF to each src, 2.6 fF to
  each mid and 0.9 fF to each cs.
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

Current density
---------------

Neither DRC, LVS nor a capacitance-only extraction sees a current-density violation, so
every DC path of lq_pair, lq_tails and lq_couple was sized by hand against the limits of
the kit's technology LEF for the sky130_fd_sc_hd library (nominal, 90 C junction). We
design for the ff_cold currents, which run about 15% above tt: 3.3 mA on each core's cs
(1.65 mA a pair device), 0.95 mA in each tail and 2.3 mA in each half of the coupling pair
(1.15 mA a unit), shared evenly between fingers, and 17 mA rms of circulating tank current
(1.1 V differential peak across 1.4 pF). Cut counts are read from the GDS. The couple_split
bench on the extracted cells (``signoff sim signoff/luar_quad.toml couple_split``, ten mismatch
samples, cs held at its 1.21 V mean of the qvco run at tt) reads 2.65 to 2.80 mA a core at tt
and 2.69 to 2.87 mA at ff_cold, with each tail at 0.77 to 0.83 mA, so the design currents hold
about 15% over the simulated ones.

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Path
     - Layer
     - Width or cuts
     - Current (mA)
     - Density
     - Limit
   * - lq_pair
     - cs, tank_p, tank_n
     - every finger strip (source and drain)
     - met1
     - 0.23 um
     - 0.083
     - 0.36 mA/um
     - 2.8 mA/um
   * - lq_pair
     - cs, tank_p, tank_n
     - every finger strip, onto li and met1
     - licon, mcon
     - 18 and 16 cuts
     - 0.083
     - 0.005 mA
     - 0.36 mA
   * - lq_pair
     - cs, tank_p, tank_n
     - every finger strip to its track
     - via1
     - 1 cut
     - 0.083
     - 0.083 mA
     - 0.29 mA
   * - lq_pair
     - cs
     - source track, each half of the row
     - met2
     - 0.64 um
     - 1.65
     - 2.58 mA/um
     - 2.8 mA/um
   * - lq_pair
     - cs
     - exit at the row centre
     - via2
     - 8 cuts
     - 3.3
     - 0.41 mA
     - 0.48 mA
   * - lq_pair
     - cs
     - exit line to the port
     - met3
     - 0.6 um
     - 3.3
     - 5.5 mA/um
     - 6.8 mA/um
   * - lq_pair
     - tank_p, tank_n
     - drain track
     - met2
     - 0.8 um
     - 1.65
     - 2.06 mA/um
     - 2.8 mA/um
   * - lq_pair
     - tank_p, tank_n
     - vertical onto the drain track
     - via2
     - 6 cuts
     - 1.65
     - 0.28 mA
     - 0.48 mA
   * - lq_pair
     - tank_p, tank_n
     - vertical
     - met3
     - 1.3 um
     - 1.65
     - 1.27 mA/um
     - 6.8 mA/um
   * - lq_tails
     - vss, tail_i, tail_q
     - every tail finger strip
     - met1
     - 0.23 um
     - 0.12
     - 0.52 mA/um
     - 2.8 mA/um
   * - lq_tails
     - vss, tail_i, tail_q, cs_i, cs_q
     - every tail and cascode finger strip, onto li and met1
     - licon, mcon
     - 14 and 14 cuts
     - 0.24
     - 0.017 mA
     - 0.36 mA
   * - lq_tails
     - vss, tail_i, tail_q
     - every tail finger strip to its track
     - via1
     - 1 cut
     - 0.12
     - 0.12 mA
     - 0.29 mA
   * - lq_tails
     - vss
     - ground track, each half of the row
     - met2
     - 0.8 um
     - 0.95
     - 1.19 mA/um
     - 2.8 mA/um
   * - lq_tails
     - vss
     - exit at the row centre
     - via2
     - 6 cuts
     - 1.9
     - 0.32 mA
     - 0.48 mA
   * - lq_tails
     - vss
     - exit line to the port
     - met3
     - 0.6 um
     - 1.9
     - 3.17 mA/um
     - 6.8 mA/um
   * - lq_tails
     - tail_i, tail_q
     - tail track and cascode source track
     - met2
     - 0.6 um
     - 0.95
     - 1.58 mA/um
     - 2.8 mA/um
   * - lq_tails
     - tail_i, tail_q
     - vertical onto each track
     - via2
     - 3 cuts
     - 0.95
     - 0.32 mA
     - 0.48 mA
   * - lq_tails
     - tail_i, tail_q
     - vertical
     - met3
     - 1.3 um
     - 0.95
     - 0.73 mA/um
     - 6.8 mA/um
   * - lq_tails
     - tail_i, tail_q, cs_i, cs_q
     - every cascode finger strip
     - met1
     - 0.23 um
     - 0.24
     - 1.03 mA/um
     - 2.8 mA/um
   * - lq_tails
     - tail_i, tail_q, cs_i, cs_q
     - every cascode finger strip to its track
     - via1
     - 1 cut
     - 0.24
     - 0.24 mA
     - 0.29 mA
   * - lq_tails
     - cs_i, cs_q
     - cascode drain track to the port
     - met2
     - 0.6 um
     - 0.95
     - 1.58 mA/um
     - 2.8 mA/um
   * - lq_tails
     - vdd, cascode_gate, vss
     - gate divider
     - met1, single cuts
     - 0.35 um
     - 0.01
     - 0.03 mA/um
     - 2.8 mA/um
   * - lq_couple
     - every device net
     - every inner finger strip, onto li and met1
     - licon, mcon
     - 14 and 3 cuts
     - 0.29
     - 0.096 mA
     - 0.36 mA
   * - lq_couple
     - cs_i, cs_q, mid_i, mid_q
     - every inner cascode strip to its strap
     - via1
     - 1 cut
     - 0.23
     - 0.23 mA
     - 0.29 mA
   * - lq_couple
     - cs_i, cs_q
     - cascode strap, met2 to met3
     - via2
     - 27 cuts
     - 2.3
     - 0.09 mA
     - 0.48 mA
   * - lq_couple
     - cs_i, cs_q
     - cascode strap and line to the port
     - met3
     - 0.5 um
     - 2.3
     - 4.6 mA/um
     - 6.8 mA/um
   * - lq_couple
     - mid_i, mid_q
     - cascode strap, met2 to met3
     - via2
     - 22 cuts
     - 2.3
     - 0.10 mA
     - 0.48 mA
   * - lq_couple
     - mid_i, mid_q
     - cascode strap and line to the pair row
     - met3
     - 0.5 um
     - 2.3
     - 4.6 mA/um
     - 6.8 mA/um
   * - lq_couple
     - mid_i, mid_q
     - onto met3 at the unit nearer the cascode
     - via2
     - 10 cuts
     - 2.3
     - 0.23 mA
     - 0.48 mA
   * - lq_couple
     - mid_i, mid_q
     - pair-row strap between the two units
     - met2
     - 0.79 um
     - 1.15
     - 1.46 mA/um
     - 2.8 mA/um
   * - lq_couple
     - mid_i, mid_q, src_i, src_q
     - every inner pair strip to its strap
     - via1
     - 2 cuts
     - 0.29
     - 0.14 mA
     - 0.29 mA
   * - lq_couple
     - src_i, src_q, vss
     - every inner tail strip to its strap
     - via1
     - 1 cut
     - 0.23
     - 0.23 mA
     - 0.29 mA
   * - lq_couple
     - src_i, src_q
     - unit source strap to its stub (tail, pair)
     - met2
     - 0.5 um, 0.76 um
     - 0.69, 0.86
     - 1.38, 1.13 mA/um
     - 2.8 mA/um
   * - lq_couple
     - src_i, src_q
     - stub, met2 to met3 and met3 to met4
     - via2, via3
     - 4 cuts each
     - 1.15
     - 0.29 mA
     - 0.48 mA
   * - lq_couple
     - src_i, src_q
     - stub
     - met3, met4
     - 0.88 um, 0.8 um
     - 1.15
     - 1.31, 1.44 mA/um
     - 6.8 mA/um
   * - lq_couple
     - src_i, src_q
     - top-plate tab of the unit under the pair stubs
     - via4
     - 1 cut
     - 2.3
     - 2.3 mA
     - 2.49 mA
   * - lq_couple
     - src_i, src_q
     - top-plate strap
     - met5
     - 1.6 um
     - 2.3
     - 1.44 mA/um
     - 10.2 mA/um
   * - lq_couple
     - vss
     - tail-row strap, met2 to met3
     - via2
     - 124 cuts
     - 2.3
     - 0.02 mA
     - 0.48 mA
   * - lq_couple
     - vss
     - tail-row strap
     - met3
     - 0.8 um
     - 2.3
     - 2.9 mA/um
     - 6.8 mA/um
   * - lq_couple
     - vss
     - drop to the dummy ring
     - met3
     - 0.7 um
     - 2.3
     - 3.3 mA/um
     - 6.8 mA/um
   * - lq_couple
     - vss
     - I to Q bridge
     - met3
     - 4.0 um
     - 2.3
     - 0.58 mA/um
     - 6.8 mA/um
   * - lq_couple
     - vss
     - dummy ring to the bus
     - met3
     - 2.0 um
     - 4.6
     - 2.3 mA/um
     - 6.8 mA/um
   * - lq_couple
     - vss
     - bus at the port (0.8 um elsewhere)
     - met3
     - 1.5 um
     - 4.6
     - 3.07 mA/um
     - 6.8 mA/um
   * - lq_couple
     - vdd, cascode_gate, gate_bias, vss
     - bias divider
     - met1, met2, single cuts
     - 0.35 um
     - 0.065
     - 0.19 mA/um
     - 2.8 mA/um

The tank nets of lq_pair also carry RF current. The pair's own share comes from a transient
of the schematic pair alone at ff_cold, driven with 1.1 V differential peak at 2.45 GHz and
with 3.3 mA pulled from cs. The verticals are sized for the whole circulating current.

.. list-table::
   :header-rows: 1

   * - Path
     - Layer
     - Width
     - Current (mA rms)
     - Density
     - Limit
   * - tank vertical
     - met3
     - 1.3 um
     - 17
     - 13.1 mA/um
     - 14.9 mA/um
   * - drain track
     - met2
     - 0.8 um
     - 3.4
     - 4.3 mA/um
     - 6.1 mA/um
   * - gate track
     - met2
     - 0.6 um
     - 1.0
     - 1.7 mA/um
     - 6.1 mA/um
   * - finger drain strip
     - met1
     - 0.23 um
     - 0.17
     - 0.74 mA/um
     - 6.1 mA/um

Notes on the tables:

* An inner strip of a multi-finger unit serves two fingers, so it carries a quarter of an
  eight-finger unit's current and a tenth of a twenty-finger one's.
* Where met3 runs over a met2 strap joined to it by a via2 row (cs, mid and vss of
  lq_couple), met3 is sized for the whole current. met2 takes at most its share by sheet
  resistance (0.125 against 0.047 ohm/sq), 27%, which is 1.24 mA/um on the 0.5 um straps.
* In lq_couple the taps between the tail units join the I and Q vss straps through one via1
  cut at each end. The two straps differ by less than 1 mV, which drives about 0.08 mA at
  most through a tap (an estimate from the LEF's sheet and via resistances).
* vdd and vss of lq_pair, the cascode bodies, the gates and bias_v carry no DC.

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
  time constant read 16.9, 11.8, 19.1 and 26.9 ns at tt, ss_cold, ss_hot and ff_cold (qvco
  in the clean-clone CI run, with the 80 um pair and 2 mA tails). The common-source coils
  outside the drawn core, with the 120 um pair and 0.8 mA tails, bring it to 3.4, 3.7, 4.8
  and 2.7 ns (Design failures, "Coupling too weak for the band on the extracted core").
* **Band.** The 120 um pair and its wiring add about 70 fF to each tank node, so the macro
  runs at 2.361 GHz at band code 4 and 0.9 V at tt, against 2.429 GHz before, and the band
  pick moves down by about one code. Every corner still has a covering code with a spare one
  beyond it, so the bank was left as drawn.
