Design review
=============

The architecture was reviewed before design work by breaking it with worked cases, and a
second set of cases was found later by reading it against the specification. The tables keep
each failing case in our terms, its severity, what the design does about it, and the test or
run of this project that bears on it. Runs named here are schematic runs unless stated.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - With a free sequence, phase minus 90 reads 180 degrees for half the runs, and magnitude
       minus 90 flips the sign of the error between sequences, so a trim search restarting the
       oscillator walks away from the null.
     - high
     - e is the phase in (-180, 180] minus 90 s, with s its sign. Rows print the magnitude,
       the trim search and start-up use e.
     - tests/test_measure.py (+92, -88, -92, +88 degrees); tests/test_trim.py (stub whose
       sequence alternates between calls)
   * - 2
     - A model built from small-signal varactor capacitance reads 1.1 to 3% low, because the
       varactor averages over a 0.5 V swing.
     - high
     - Varactors and trim units enter the model as charges from block runs.
     - not built yet: the model and model_agreement are on the open list
   * - 3
     - Varactors, trim units and band switches see 2.1 to 2.45 V with the tank at vdd.
     - high
     - Varactor and trim gates coupled through MIM and biased from bias_v near 1.3 V; off
       band-switch nodes at vdd/2. The common-source nodes also reach 2.05 V, so tails and
       coupling devices are cascoded (see the design failures).
     - device_stress (qvco) and device_stress_band (band) rows at every corner
   * - 4
     - A band-bank fault moves the model and the transistors together when the model learns
       capacitance per code.
     - medium
     - The model's bank is a fixed part plus code times the step between codes 0 and 1.
     - not built yet: the model fault is on the open list
   * - 5
     - A coupling-pair fault can still settle in quadrature through stray anti-phase paths.
     - medium
     - The circuit fault reverses the bit order of the I tank's fixed trim copy instead.
     - [[fault]] i_trim_reversed on quadrature_tt
   * - 6
     - A 0.6 degree LSB gives only -4.8 to +4.2 degrees of trim range.
     - medium
     - The trim unit was sized for an LSB near 0.9 degree, monotonic, from -8 to +7 LSB. With
       the final coupling pair it reads 0.64 degree, so the range is short of the target and
       stays on the open list.
     - qvco runs at trim codes 4, 12 and (the planted fault) 1; trimmed bench
   * - 7
     - A code stored at 0.9 V tune drifts past 1 degree at the ends of the tune range.
     - high
     - The trim search keeps the code with the smallest worst error over 0.2, 0.9 and 1.6 V.
     - phase_error_trimmed takes the worst of three tunes in every seed; open, because the
       search has not yet stored codes (design failures)
   * - 8
     - The CI budget did not close (220 core-minutes).
     - medium
     - One trimmed run per seed steps the tune, band runs step the tune inside each run, noise
       is injected only in the first 20 ns, and every window is checked against start-up.
     - run times in the README
   * - 9
     - Buffer swing is never checked with slow buffers at the top of the band.
     - medium
     - buffer_swing comes from the band bench at the picked code, at 0.2 and 1.6 V tune.
     - buffer_swing row at ss_hot
   * - 10
     - A trim table keyed only by the leaf netlist goes stale when a level or the stimulus
       changes, and reads about 2.8 degrees sigma with no visible cause.
     - medium
     - The table is keyed by a digest of the cell netlist without comments, the hand-written
       levels and the trimmed stimulus, and the bench fails on a missing seed or a changed digest.
     - tests/test_table.py (renamed bench keeps the key, swapped instance lines change it)
   * - 11
     - The band step grows 13.6% at the cap-high corners and eats the overlap.
     - low
     - The step is held to 60 MHz next to the window at the cap-high corners.
     - band bench windows at ss_cold and ss_hot
   * - 12
     - The start-up budget had no margin and too little time for the bias.
     - low
     - Bias 15 ns, growth 15 ns, pull-in 80 ns, margin 40 ns.
     - startup row at every corner
   * - 13
     - Buffers were under-budgeted.
     - low
     - Buffers budgeted at 12 mW; the buffer runs while sizing gave 2.0 mW each at tt.
     - power row at tt

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Start-up depends on the random starting phase. A start 0.1 degree from in phase needs
       about 132 ns of pull-in at a 15 ns time constant, and one noise seed per corner never
       shows it.
     - medium
     - Still open. The coupling was strengthened until the pull-in time constant was near
       11 ns at tt, but no bench yet starts the cores 0.01 degree from in phase at ss_hot.
     - open list: the near-in-phase start-up run
   * - 2
     - Datasheet error spread and supply pushing would come from a model that lacks their
       causes (core devices, buffers, supply).
     - medium
     - Not built yet. The datasheet will take the untrimmed spread from transistor runs at
       trim code 8 and pushing from transistor runs at 1.7, 1.8 and 1.9 V.
     - open list: model and datasheet

Coupling pair off
-----------------

``make coupling_off`` runs the qvco deck at tt (seed 1, schematic) on a copy of the macro
whose coupling tail gate is tied to vss, and prints the phase by which I leads Q every 10 ns.
Without the coupling pair the cores pull into anti-phase, through the paths between them that
remain, and never come near quadrature:

.. list-table::
   :header-rows: 1

   * - Time in the run (enable edge at 5 ns)
     - Phase, coupling bias off
     - Phase, normal qvco run at tt
   * - 35 ns
     - -179.4 degrees
     - 96.7 degrees
   * - 105 ns
     - -179.6 degrees
     - 90.1 degrees
   * - 245 ns
     - -179.7 degrees
     - 90.0 degrees

The normal run is the qvco bench at tt, with a settled error of 0.008 degree.
