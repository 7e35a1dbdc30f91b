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
     - Each trimmed and band run holds one tune from the start (a tune step inside a run left
       the varactor gates settling through the window), noise is injected only in the first
       20 ns, and every window is checked against start-up.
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
     - The qvco bench makes a second run at every corner that starts the cores 0.01 degree
       from in phase, prints its start-up as near_startup_ns and takes the pull-in constant
       from it.
     - near_startup_ns of the qvco bench at four corners
   * - 2
     - Datasheet error spread and supply pushing would come from a model that lacks their
       causes (core devices, buffers, supply).
     - medium
     - Not built yet. The datasheet will take the untrimmed spread from transistor runs at
       trim code 8 and pushing from transistor runs at 1.7, 1.8 and 1.9 V.
     - open list: model and datasheet

Findings on the first circuit
-----------------------------

The first whole circuit's netlists and waveforms were read, and runs were made in scratch
copies, before anything was drawn. Each finding below has its fix and the run that covers it.
Runs are schematic runs at tt unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Untrimmed e of seeds 1 to 10 at trim code 8 spread from -6.0 to +2.9 degrees (sigma
       2.6), past the trim range.
     - high
     - The coupling pair's offset and the tails were the largest contributors. Each coupling
       device now has its own mirrored tail, the sources joined by MIM, and every tail uses one
       5/0.75 um unit. The sigma is 0.81 degree at 0.9 V, every seed within -1.22 to +1.40.
     - make contributions; make untrimmed (doc/mismatch.rst)
   * - 2
     - e changed with tune through AM-to-PM (+13, -19, -4 deg/dB at 0.2, 0.9, 1.6 V), with an
       I/Q imbalance sigma of 0.10 to 0.13 dB.
     - high
     - Imbalance sigma now 0.029 dB. The varactors are split in three groups whose C-V steps
       lie about 0.7 V apart. The coefficient reads +4.2, -2.8 and -8.7 deg/dB, a spread of
       12.8 against 6, which stays open. The worst change of e across tune is 0.96 degree at a
       stored code.
     - 2% wider I tail at three tunes; make untrimmed; trimmed bench
   * - 3
     - Weak coupling multiplied every static error (pull-in 17 ns at tt, 29 ns at ss_hot).
     - high
     - The split coupling tails keep their sources apart at DC and tied at 4.88 GHz, and the
       coupling gates have a low-impedance bias of their own. Pull-in 7.7 ns at tt, 14.9 ns at
       ss_hot, at 24.7 mW.
     - qvco at every corner (pullin_ns)
   * - 4
     - Varactor gate bias settled in hundreds of ns after start-up and tune steps.
     - high
     - Each bank and each trim cell has its own low-impedance gate levels, and every gate
       settles in about 20 ns (common mode 22 to 24 ns), at 5.4 to 5.8% added tank loss.
       A tune step inside one run still moves e for over 100 ns under mismatch, so the
       trimmed bench runs each tune on its own.
     - A qvco run at tt with the tune stepped from 0.9 to 0.2 V at 150 ns (``--at tune_b=0.2
       --at tune_c=0.2 --at t_b=150n``), made on a revision of the bank with a 30 um tune
       capacitor that was not committed: 75 MHz off 5 ns after the step, 16.4 MHz at 25 ns,
       2.8 MHz at 55 ns, 0.13 MHz at 115 ns. Trimmed bench window checks pass.
   * - 5
     - The coupling-off record still had the coupling devices conducting.
     - medium
     - make coupling_off ties both the coupling tail gate and the coupling gate bias to vss.
     - make coupling_off (below)
   * - 6
     - Crossed coupling pairs locked at 0 or 180 degrees.
     - medium
     - The source-coupled pair stays; the mechanism and the five crossed runs are in the design
       failures note, and coupling_topology stays on the open list.
     - doc/failures.rst
   * - 7
     - Device stress had 3 to 5 mV of margin at ff_cold.
     - medium
     - Tails and coupling devices now peak at 1.91 V at ff_cold. The buffer output still
       overshoots its 1.9 V supply to 1.937 to 1.944 V through Cgd, inside the 1.95 V row but
       not the 30 mV margin, which stays open.
     - device_stress rows; make crossings
   * - 8
     - The band had no spare code at ss_hot.
     - medium
     - With the new bank the band procedure picks codes 3, 1, 2 and 6 at tt, ss_cold, ss_hot
       and ff_cold, and a tank 3% heavier still finds a covering code short of either end.
     - band bench at every corner
   * - 9
     - ss_hot gave no qvco figure.
     - medium
     - Pull-in 14.9 ns and start-up 67 ns at ss_hot, inside the 330 ns run.
     - qvco at ss_hot
   * - 10
     - Start-up noise was uniform, a third smaller than sized.
     - low
     - Gaussian draws (sgauss) from the run's seed.
     - qvco deck
   * - 11
     - e was read on rising edges only.
     - medium
     - e is the mean of the rising-edge and falling-edge phases.
     - tests/test_measure.py (test_error_from_both_edges)
   * - 12
     - trrandom noise set the time step of the whole run.
     - medium
     - The noise is a seeded PWL that holds zero after 20 ns. A 335 ns qvco run takes about
       1.5 minutes, against 4.1 minutes for 250 ns.
     - qvco run log

Findings on the drawn core
--------------------------

The landed macro with its five cells drawn and extracted was reviewed again, by a clean-clone
CI run, by reading the netlists, layout scripts and waveforms, and by scratch runs at tt on the
extracted core. The numbers are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 20
     - The cores locked in phase at high swing. Band code 1 at 1.0 V tune (1.25 V amplitude)
       stayed in phase for 400 ns, and the band bench's 1.6 V run at tt read e +76 degrees, so
       band_high and buffer_swing at tt came from cores not in quadrature.
     - high
     - The tails fall to 0.8 mA, which bounds the swing, and each cs node is made resonant near
       2f0 by a coil. The band bench reads frequency and swing only from a run in settled
       quadrature and holds its e (quadrature_band).
     - make band_quadrature at four corners (doc/band_quadrature.rst); quadrature_band row
   * - 21
     - The coupling was too weak on the extracted core, 16.9 ns at tt and 26.9 ns at ff_cold,
       so one trim code moved e by 1.1 to 3.0 degrees across tune.
     - high
     - A 1.6 nH coil (Q of 10 at 4.88 GHz) from each cs node to an 18 pF MIM bypass, and 2 mA
       of the core's 2.8 mA through the coupling pair. ``make cs_node`` measured the node
       first: about 500 fF at 4.88 GHz, 63% of it the pair's own devices.
     - pullin_ns of the qvco bench at four corners; pull-in per point of make
       band_quadrature; make cs_node (doc/cs_node.rst)
   * - 24
     - DC paths of lq_pair, lq_tails and lq_couple exceeded the kit's current density (the cs
       track at 9.5 mA/um on met2, single via2 cuts at up to 1.9 mA).
     - high
     - Every DC path redrawn against the technology LEF's limits at the ff_cold currents,
       with met3 straps and via arrays.
     - the current-density table of the drawn core note (doc/layout.rst); signoff run of each
       cell
   * - 25
     - The benches fed vdd from an ideal source through 0.1 ohm, so the rail path that pulls
       both cores' second harmonics towards in phase was never exercised.
     - medium
     - Every whole-circuit bench feeds the macro through a regulator model (1 ohm above its
       10 MHz loop) and 0.5 nH with 0.2 ohm of routing on each rail, vss included.
     - qvco and band at every corner in CI; make no_decap at tt and ff_cold
   * - 27
     - The band-search engine, the defined sequence and the logic's fault, bench, reset test
       and flow were missing from the open list.
     - medium
     - Listed under keys with no colon until built.
     - the open list that CI prints
   * - 28
     - CI's pip install failed where Debian's python3 leads PATH.
     - low
     - The Makefile installs its packages into a virtual environment under build/ and puts it
       first on PATH for the benches.
     - .ci/run on a clean clone with an empty HOME
   * - 29
     - One stored code could not hold three tunes while the pull-in constant varied with tune.
     - high
     - With the coils the pull-in constant at band code 4 stays within 30% of its mean over
       0.2, 0.9 and 1.6 V at every corner. The codes of the trimmed rows are not stored yet
       for this core, so the trimmed rows stay open.
     - band code 4 rows of make band_quadrature; phase_error_trimmed (open)
   * - 33
     - A supply network moves the corners: each ohm lowers vdd by about 15 mV at ff_cold.
     - medium
     - The regulator model senses the pins and integrates the error, so the mean pin voltage
       is the corner's.
     - supply_v of the qvco bench at every corner
   * - 34
     - The swing ceiling taken from the sine-driven pair deck admitted the failure.
     - high
     - The ceiling comes from whole-core runs on the extracted core at each corner's
       highest-swing point, band code 0 at 1.6 V.
     - make swing_ceiling

Coupling pair off
-----------------

``make coupling_off`` runs the qvco deck at tt (seed 1, schematic) on a copy of the macro in
which the coupling tails' gate (bias_c) and both coupling gate bias resistors are tied to
vss, so the coupling pair conducts nothing, and prints the phase by which I leads Q every
10 ns. Only the stray paths between the cores remain (shared bias and cascode gate lines,
the supply). They pull the cores towards quadrature in the same sequence, about ten times
more slowly than the coupling pair:

.. list-table::
   :header-rows: 1

   * - Time in the run (enable edge at 5 ns)
     - Phase, coupling pair off
     - Phase, normal qvco run at tt
   * - 35 ns
     - -55.97 degrees
     - -69.53 degrees
   * - 105 ns
     - -73.67 degrees
     - -89.99 degrees
   * - 245 ns
     - -86.89 degrees
     - -90.00 degrees
   * - 325 ns
     - -88.81 degrees
     - -90.00 degrees

The normal run is the qvco bench at tt, with a settled error of 0.003 degree and a pull-in
time constant of 7.7 ns. The stray pull has the same sign as the coupling pair's, so it adds
to the lock rather than fighting it; the first circuit's record, with the coupling devices
still conducting through their shared tail, had pulled the cores into antiphase.

Corner crossings
----------------

``make crossings`` runs the shortest bench of each block outside CI at four crossings of the
specification's ranges, from records/crossings.toml: fast transistors at 1.7 V and 85 C with
low passives, typical transistors at 1.9 V and -20 C, slow transistors at 1.7 V and 85 C with
low passives, and fast transistors at 1.9 V and -20 C with high passives. The cores and the
coupling pair are exercised by the qvco bench, the buffer by buffer_loop and buffer_start.
All runs are schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - e (deg)
     - Start-up (ns)
     - Pull-in (ns)
     - Peak device (V)
     - Buffer swing (Vpp)
     - Power (mW)
     - Phase margin (deg)
     - Buffer settling (ns)
   * - ff, 1.7 V, 85 C, passives low
     - 0.0003
     - 42.0
     - 12.6
     - 1.732
     - 1.74
     - 24.1
     - 115.9
     - 7.7
   * - tt, 1.9 V, -20 C
     - 0.0011
     - 48.1
     - 6.2
     - 1.942
     - 1.93
     - 26.8
     - 122.8
     - 10.5
   * - ss, 1.7 V, 85 C, passives low
     - 0.0002
     - 42.9
     - 16.5
     - 1.730
     - 1.68
     - 21.8
     - 132.3
     - 5.5
   * - ff, 1.9 V, -20 C, passives high
     - 0.0003
     - 33.7
     - 6.1
     - 1.935
     - 1.93
     - 28.7
     - 113.1
     - 16.2

Every block works at every crossing and meets every row there. The device stress at the two
1.9 V crossings (1.942 and 1.935 V) is inside 1.95 V but, as at ff_cold, short of the 30 mV
margin, and stays on the open list as stress_margin.
