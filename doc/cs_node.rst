Common-source node
==================

Each core's pair returns its tail current through its common-source node (cs_i, cs_q), which
carries the core's second harmonic. The coupling pair senses that harmonic through its gate
MIM and draws a current at 2f0 back out of both nodes, and the tails draw the rest of the core
current through their cascodes. How strongly the coupling pulls a core's phase depends on the
2f0 current it draws against the core's DC current and on the node's 2f0 impedance
("Superharmonic injection-locked frequency dividers", Rategh and Lee). This note records both
for the core as drawn.

All figures below come from one ``make cs_node`` run at tt at commit 56e5dfb, on the core as
it was drawn before the common-source coils: 80/0.15 pair devices and 2 mA tails. lq_pair, lq_couple and lq_tails are simulated from their extracted layout with
parallel fingers merged (build/merged), and lq_bias is the schematic. There is no coil, bank,
trim or buffer in the runs, because both tanks are driven by sources.

Setup
-----

The deck (benches/cs_node.sp) holds the driven-pair arrangement of the model bench: both
cores' pairs, the coupling pair, the tails, the bias and the macro's wire loads on cs and the
bias lines. Each tank is driven about vdd through 1 ohm a side, I by a sine and Q 90 degrees
behind it, at 2.43 GHz, the mid-band frequency of the qvco bench at tt. Four copies run
side by side at 0.6, 0.9, 1.1 and 1.3 V differential peak. luar_quad.csnode runs the deck on
scratch copies of the cells in build/records/cs_node. In these copies a 0 V source sits in
series with the cascode drain on cs_i in lq_couple and in lq_tails, and the I core's pair is
a copy of its own so that edits reach only cs_i.

We fit DC and the first six harmonics by least squares over the last 24 whole cycles of a
50 ns run. The same fit over the 24 cycles before moves no 2f0 phasor by more than 0.19%.
Phases are taken against the 2f0 term of the square of the I tank voltage, which peaks at
both tank peaks, like the cs node of an ideal pair. Currents are those that each block draws
out of cs_i, so they add to the core's tail current and I0 is their DC sum. The current that
a block injects into cs_i is the same phasor turned by 180 degrees.

Second harmonic at cs_i
-----------------------

.. list-table::
   :header-rows: 1

   * - Drive (V)
     - cs_i 2f0 (mV)
     - Phase (deg)
     - lq_couple i2 (uA)
     - psi (deg)
     - lq_tails i2 (uA)
     - psi (deg)
     - I0 (mA)
     - Coupling i2/I0
     - Tails i2/I0
   * - 0.6
     - 61.5
     - -18.1
     - 771
     - -26.5
     - 33.7
     - 101.9
     - 3.942
     - 0.196
     - 0.0086
   * - 0.9
     - 85.0
     - -18.9
     - 1026
     - -28.0
     - 44.9
     - 102.7
     - 3.946
     - 0.260
     - 0.0114
   * - 1.1
     - 62.0
     - -20.9
     - 760
     - -30.7
     - 32.8
     - 100.7
     - 3.945
     - 0.193
     - 0.0083
   * - 1.3
     - 21.4
     - -39.8
     - 269
     - -49.8
     - 11.7
     - 81.6
     - 3.943
     - 0.068
     - 0.0030

The coupling current follows the cs voltage at every amplitude. It is 12.1 to 12.6 mS times
the 2f0 voltage and lags it by 8 to 10 degrees, so the fall of i2/I0 above 0.9 V comes from
the node itself. The 2f0 voltage at cs_i peaks near 0.9 V and falls to a quarter of that at
1.3 V, while its phase moves from -18 to -40 degrees. The tails draw about 4% of the coupling
current, about 120 degrees ahead of the cs voltage.

Capacitance on cs_i
-------------------

We run an AC analysis at 4.88 GHz with a unit current into cs_i, with every device at its DC
operating point and every tank held at vdd. At that point cs_i sits at 0.978 V, and lq_couple
and lq_tails draw 1.943 and 1.995 mA. The node admittance is 46.6 mS in parallel with
500.5 fF, an impedance of 20.4 ohm. The pair's transconductance gives 40.0 mS of the
conductance.

Each contributor is removed in turn from the scratch copy, and its term is the change of the
imaginary part over omega. A wiring group is deleted, and a junction is set to zero area and
perimeter. A device's terminals on cs are moved onto a node joined to cs by a 1 kH inductor,
which keeps its bias and takes it off cs at 2f0. A device's row is that change less its
junction rows. The pair's body is its p-well, which is cs, so its cs-side junctions carry
nothing, and its tank-side drain junctions load cs instead.

.. list-table::
   :header-rows: 1

   * - Contributor
     - fF
     - Share
   * - pair, gate-source and channel
     - 138.3
     - 27.6%
   * - pair, drain-to-cs strips
     - 74.1
     - 14.8%
   * - pair, drain junctions (tank side)
     - 50.6
     - 10.1%
   * - pair, p-well to deep n-well
     - 47.4
     - 9.5%
   * - pair, source junctions (cs side)
     - 0.05
     - 0.0%
   * - pair, interaction of its terms
     - 3.1
     - 0.6%
   * - coupling pair, gate MIM into the gate
     - 59.5
     - 11.9%
   * - coupling pair, cascode drain intrinsic
     - 19.8
     - 4.0%
   * - coupling pair, cascode drain wiring
     - 10.2
     - 2.0%
   * - coupling pair, cascode drain junction
     - 3.5
     - 0.7%
   * - coupling pair, MIM plate fringe
     - 0.6
     - 0.1%
   * - coupling pair, interaction of its terms
     - 42.9
     - 8.6%
   * - tails, cascode drain intrinsic
     - 14.0
     - 2.8%
   * - tails, cascode drain wiring
     - 4.3
     - 0.9%
   * - tails, cascode drain junction
     - 3.2
     - 0.6%
   * - tails, interaction of its terms
     - 13.9
     - 2.8%
   * - macro, wire load
     - 15.0
     - 3.0%
   * - between the blocks
     - 0.2
     - 0.0%
   * - total
     - 500.5
     - 100%

Each block's interaction row is the run with all of its terms removed together less the sum
of its single rows. The block runs add up to the total within 0.2 fF:

.. list-table::
   :header-rows: 1

   * - Block
     - fF
     - Share
   * - pair
     - 313.5
     - 62.6%
   * - coupling pair
     - 136.5
     - 27.3%
   * - tails
     - 35.4
     - 7.1%
   * - macro, wire load
     - 15.0
     - 3.0%

The single removals miss part of the coupling pair and the tails. A capacitor from cs_i to a
cascode's source node (mid_i, tail_i) returns most of its current through the cascode while
the cascode is in place. The tails' wiring on cs_i is 19.3 fF, 18.0 fF of it to tail_i, but
it reads 4.3 fF alone. The MIM fringe lies in parallel with the gate MIM, and the gate path and
the cascode carry the same coupling loop, so neither reads its full share alone. The tanks
move by a few percent of cs through their 1 ohm drives, so the strips read 74.1 fF against
their extracted 77.2 fF.

Extracted wiring
----------------

The wiring capacitors on cs in the merged netlists and the wire load in luar_quad.spice add up
to 204.7 fF, 41% of the node:

.. list-table::
   :header-rows: 1

   * - Contributor
     - fF
     - Share
   * - pair, drain-to-cs strips
     - 77.2
     - 37.7%
   * - pair, p-well to deep n-well (cs to vdd)
     - 47.4
     - 23.2%
   * - coupling pair, MIM plate fringe (cs_i to gate_i)
     - 28.1
     - 13.7%
   * - tails, cascode drain wiring
     - 19.3
     - 9.4%
   * - coupling pair, cascode drain wiring
     - 17.7
     - 8.6%
   * - macro, wire load
     - 15.0
     - 7.3%

Findings
--------

* The largest single term is the pair's own devices, 138 fF (28%) of gate-source and channel
  capacitance. With its strips, drain junctions and well the pair holds 313 fF (63%) of the
  node, of which the strips and the well are 121 fF.
* The largest wiring term is the pair's drain-to-cs strips (77 fF).
* The coupling pair's gate path takes 60 fF, and the tails take 35 fF with their cascodes.
* The coupling current tracks the cs voltage, so its i2/I0 falls from 0.26 at 0.9 V to 0.07
  at 1.3 V together with the 2f0 voltage at cs_i.

The capacitances hold at the DC operating point with the tanks at vdd. Under swing the pair
switches and the devices' terms change, which this record does not cover. The AC analysis is
at 4.88 GHz, 0.4% above twice the drive frequency.

Action taken
------------

No term of the node's capacitance can be removed without losing the pair's own
transconductance, so the node's impedance is raised instead. Each cs node now carries a
1.6 nH coil to an 18 pF MIM bypass, which resonates with the node's capacitance near 2f0, and
the tails fall to 0.8 mA, which holds the swing where the pair stays out of deep triode (Design
failures, "Coupling too weak for the band on the extracted core"). The deck of this record has
neither change and is kept as the record of the node as it was. ``make cs_node`` run today
measures the current cells, still without the coils.
