Mismatch and trim
=================

The quadrature error e of a part is set by the frequency difference of its two tanks times the
pull-in time constant of the coupling, plus the delay difference of its buffer pairs. The
design therefore holds the I/Q matching of every block that sets a tank frequency or a core
current, keeps the pull-in time constant short, and trims what is left with the 4-bit
switched-varactor trim in the Q tank. Every figure below comes from schematic runs at tt
(1.8 V, 27 C) with the kit's mismatch models and signoff's fixed seeds, unless stated.

Most of this note was written before the common-source coils, the 0.8 mA tails and the
120 um pair devices went in. Its tables are those of the earlier cores and say so. On the
present extracted core the pull-in constant is about a fifth of the earlier one, so the
tank-side share of e fell by about that much: one trim code moves e by 0.355 degree at band
code 4 and 0.9 V (``make trim_curve``), and the untrimmed e of seeds 1 to 30 at code 8 has a
sigma of 0.40 degree, from -1.09 to +0.73 degree (``make untrimmed_spread``). No code search
has run on the present core yet, so the stored codes are the schematic's.

Contributions by block
----------------------

``make contributions`` (``luar_quad.sensitivity``) moves one device of the I side, or of one
buffer, by its own mismatch sigma in a scratch copy of the project and reruns the qvco bench
for 250 ns. MOSFETs get a DC source of one threshold sigma in series with the gate (3.36 mV um
for nfet_01v8 and 5.86 mV um for pfet_01v8, over the square root of W L), and MIM capacitors
are widened by their relative sigma (0.47% um over the square root of the area). The change
of e and of the I/Q tank imbalance, times the square root of the number of like devices in
the macro, is the group's one-sigma share, and the shares of a block add as a root sum of
squares.

The first table is the circuit before this round of changes (pull-in time constant 14.1 ns in
the nominal run). It put the coupling pair and the tails first, because the coupling pair
divided its current by its own offset and the varactors turned the resulting amplitude
difference into phase.

.. list-table:: First circuit
   :header-rows: 1

   * - Block
     - e at the tanks (deg)
     - e at the outputs (deg)
     - Imbalance (dB)
   * - lq_couple (coupling devices 0.97 mV)
     - 1.11
     - 0.97
     - 0.059
   * - lq_tails (tail sources 0.75 mV)
     - 0.83
     - 0.72
     - 0.044
   * - lq_bank (fixed MIM 0.57, band units 0.32, varactors 0.15)
     - 0.67
     - 0.66
     - 0.006
   * - lq_pair
     - 0.28
     - 0.28
     - 0.002
   * - lq_buffer
     - 0.06
     - 0.42
     - 0.001
   * - lq_trim
     - 0.01
     - 0.01
     - 0.000

The second table is the circuit as it stands (split coupling tails, three-group bank, larger
buffers, pull-in time constant 7.7 ns in the nominal run). The varactor coupling MIM row
counts all twelve coupling MIMs of a tank pair as copies of the largest, so it is an upper
bound. Resistor mismatch is not in these runs.

.. list-table:: Present circuit
   :header-rows: 1

   * - Block (largest group)
     - e at the tanks (deg)
     - e at the outputs (deg)
     - Imbalance (dB)
   * - lq_bank (fixed MIM 0.29, band units 0.18, varactors on tune_low 0.10)
     - 0.36
     - 0.36
     - 0.003
   * - lq_buffer (second-stage pfet 0.22, input stage 0.16 and 0.14)
     - 0.02
     - 0.34
     - 0.000
   * - lq_pair
     - 0.12
     - 0.12
     - 0.000
   * - lq_tails (tail sources 0.39 mV)
     - 0.03
     - 0.00
     - 0.012
   * - lq_couple (coupling tails 0.39 mV)
     - 0.03
     - 0.02
     - 0.012
   * - lq_trim
     - 0.01
     - 0.01
     - 0.000

The shares add up to 0.51 degree at the outputs and 0.018 dB of imbalance. The ten seeds of
``make untrimmed`` read 0.81 degree and 0.029 dB, so about as much again comes from what
these runs leave out (the resistors) and from the sampling spread of ten seeds. The MIM
capacitors of the bank now lead, and their absolute spread grows with the square root of
their area, so a given tank capacitance has a fixed MIM share that only a shorter pull-in
time constant reduces.

Untrimmed error
---------------

``make untrimmed`` runs seeds 1 to 10 at band code 4 and trim code 8, one run at each tune,
and prints the spread with ``luar_quad.run untrimmed-summary``. e is taken at the buffer
outputs from both edges.

.. list-table::
   :header-rows: 1

   * - Seed
     - e at 0.2 V (deg)
     - e at 0.9 V (deg)
     - e at 1.6 V (deg)
     - Change across tune (deg)
   * - 1
     - -1.22
     - -1.20
     - -1.02
     - 0.20
   * - 2
     - +0.81
     - +1.00
     - +0.78
     - 0.22
   * - 3
     - +0.51
     - +0.66
     - +0.50
     - 0.16
   * - 4
     - +0.17
     - -0.13
     - -0.41
     - 0.58
   * - 5
     - +0.36
     - +0.35
     - +0.67
     - 0.32
   * - 6
     - +0.93
     - +0.55
     - +0.46
     - 0.48
   * - 7
     - -0.68
     - -0.87
     - -1.07
     - 0.39
   * - 8
     - -0.55
     - -0.32
     - +0.03
     - 0.58
   * - 9
     - +1.08
     - +1.40
     - +1.24
     - 0.32
   * - 10
     - +0.49
     - +0.19
     - -0.02
     - 0.51

The sigma of e is 0.76, 0.81 and 0.77 degree at 0.2, 0.9 and 1.6 V tune (first circuit:
2.6 degrees at 0.9 V), and every seed lies within -1.22 to +1.40 degrees. The I/Q tank
imbalance sigma is 0.028 to 0.029 dB (first circuit: 0.10 to 0.13 dB). The worst change of
e across tune is 0.58 degree and the mean 0.38 degree.

Against the imbalance of the same seeds, tank e follows -1.4, -2.6 and -2.7 deg/dB at 0.2,
0.9 and 1.6 V, with correlations of only -0.10 to -0.19, because the imbalance is now small
beside the other causes. The coefficient is read more directly below.

The AM-to-PM coefficient was read as before, from qvco runs at tt with the I tail widened by
2% (100 to 102 um, in a scratch copy) against the nominal netlist, at three tunes:

.. list-table::
   :header-rows: 1

   * - Tune
     - Imbalance (dB)
     - Tank e (deg)
     - Coefficient (deg/dB)
     - First circuit (deg/dB)
   * - 0.2 V
     - +0.094
     - +0.39
     - +4.2
     - +12
   * - 0.9 V
     - +0.099
     - -0.28
     - -2.8
     - -19
   * - 1.6 V
     - +0.103
     - -0.89
     - -8.7
     - -5

The spread across tune is 12.8 deg/dB, against 31 in the first circuit and 6 as the target,
which stays open. With the imbalance sigma at 0.029 dB it accounts for about 0.37 degree one
sigma of change across tune, as the seeds show. The bank was split in three varactor groups
whose C-V steps lie about 0.7 V apart (below 0.3 V, near 0.7 V and near 1.4 V tune). Earlier
forms read 16 (halves at 0.3 V below and above the bias) and 19.7 deg/dB (two groups, an
earlier version of this bank). A wider stagger with 3.1 times the varactor area flattened
the swing dependence in the bank's own large-signal deck, but added 11% of tank loss, over
the 6% that the gate settling allows.

Buffers
-------

The buffer_match deck drives a pair of buffers from a differential tank at 2.44 GHz through
230 ohm into 150 fF MIM loads and prints the delay of the pair from both edges. Its spread is
held by the project's row buffer_delay_spread (0.40 ps one sigma is 0.5 degree of e from the
four buffers). Over seeds 1 to 20 it reads 0.272 ps (0.34 degree), against 0.360 ps before
stage 1 and stage 2 were given more area. In whole-circuit runs of seeds 1 to 10 the output e
less the tank e of the same seed has a sigma of 0.61 degree (0.78 before), about 1.8 times
what the deck predicts. The cause of that factor is not found, and the 0.5 degree target for
the buffers' part stays on the open list.

Trim
----

The trim unit is an nfet_01v8 varactor of 0.5 x 0.44 um coupled through a 3 x 3 um MIM, with
its source and drain driven by its bit. Code 8 matches the fixed copy in the I tank, and a
higher code adds capacitance to the Q tank and raises e. qvco runs at tt (0.9 V tune, band
code 4) read:

.. list-table::
   :header-rows: 1

   * - Trim code
     - e (deg)
     - Per LSB from code 8 (deg)
   * - 0
     - -7.54
     - 0.942
   * - 7
     - -0.93
     - 0.930
   * - 9
     - +0.93
     - 0.932
   * - 15
     - +6.56
     - 0.937

The range is -7.54 to +6.56 degrees, so every seed's untrimmed e (-1.22 to +1.40) lies well
inside it with more than one LSB to spare.

Every code from 0 to 15 was run the same way. e rises through -7.54, -6.58, -5.62, -4.67,
-3.73, -2.79, -1.86, -0.93, 0.00, +0.93, +1.86, +2.79, +3.73, +4.67, +5.61 and +6.56 degrees,
so it is monotonic, and every step lies between 0.93 and 0.96 degree, within 3% of the mean
step of 0.94 degree.

Stored codes and trimmed error
------------------------------

``make trim`` searches the band code (the band procedure) and the trim code (successive
approximation at 0.9 V, then the code around it with the smallest worst error over 0.2, 0.9
and 1.6 V) inside the trimmed bench, and stores them in trim/codes.json, keyed by the digest
of the netlist, the hand-written levels and the stimulus. The trimmed bench then runs each
seed at its stored codes, one run at each tune.

.. list-table::
   :header-rows: 1

   * - Seed
     - Band
     - Trim
     - e at 0.2 V
     - e at 0.9 V
     - e at 1.6 V
     - Change across tune
     - Imbalance (dB)
     - Sequence at 0.2, 0.9, 1.6 V
   * - 1
     - 3
     - 9
     - -0.63
     - -0.51
     - -0.13
     - 0.49
     - 0.019
     - -1, -1, +1
   * - 2
     - 3
     - 8
     - +0.55
     - +0.71
     - +0.41
     - 0.30
     - 0.014
     - +1, +1, +1
   * - 3
     - 3
     - 8
     - +0.53
     - +0.70
     - +0.52
     - 0.18
     - 0.014
     - -1, -1, -1
   * - 4
     - 3
     - 8
     - +0.01
     - -0.31
     - -0.65
     - 0.66
     - 0.035
     - -1, -1, +1
   * - 5
     - 3
     - 7
     - -0.29
     - -0.45
     - -0.23
     - 0.22
     - 0.006
     - -1, -1, +1
   * - 6
     - 3
     - 7
     - +0.08
     - -0.57
     - -0.88
     - 0.96
     - 0.067
     - +1, +1, -1
   * - 7
     - 3
     - 9
     - +0.36
     - +0.41
     - +0.42
     - 0.06
     - 0.027
     - -1, +1, +1
   * - 8
     - 3
     - 8
     - -0.55
     - -0.33
     - +0.06
     - 0.61
     - 0.016
     - +1, +1, +1
   * - 9
     - 3
     - 7
     - +0.11
     - +0.20
     - -0.25
     - 0.45
     - 0.044
     - +1, -1, -1
   * - 10
     - 3
     - 8
     - +0.74
     - +0.39
     - +0.21
     - 0.52
     - 0.048
     - +1, -1, +1

phase_error_trimmed reads 0.88 degree in the worst seed (seed 6), inside 1.0 degree, and
amplitude_imbalance 0.067 dB. The residual is now set by the change of e across tune (up to
0.96 degree at the stored code), not by the half-LSB step. Each tune starts the oscillator
on its own, so the sequence is free in each run, and e is the same in both sequences.

These figures come from ``signoff sim signoff/luar_quad.toml trimmed`` on the schematic,
after ``make trim`` on the same netlist.

On the extracted core the same search (``make trim``, with runs of 360 ns that are repeated
at 720 ns when the window comes before settling) gave these codes and worst errors over the
three tunes at band code 3. The table was not stored, because seeds 5 and 9 had no settled
run at code 8 and 1.6 V tune, so the trimmed bench stops at its digest check.

.. list-table::
   :header-rows: 1

   * - Seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - Trim code
     - 8
     - 10
     - 10
     - 8
     - none
     - 9
     - 8
     - 10
     - none
     - 8
   * - Worst e (deg)
     - 1.70
     - 1.68
     - 1.61
     - 1.25
     - not settled
     - 0.55
     - 0.85
     - 0.67
     - not settled
     - 1.70

One code moves e by 1.1, 2.1 and 3.0 degrees at 0.2, 0.9 and 1.6 V tune on the extracted core
(seed 3), so the error left across tune is about twice that of the schematic. The design
failures note gives the cause. Read back from the same runs, the tank imbalance is at most
0.036 dB (seed 1 at 1.6 V), and at 0.9 V four of the eight seeds with a code run in each
sequence.
