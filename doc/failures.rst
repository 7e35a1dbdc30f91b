Design failures
===============

Each entry is a failure met while bringing up the first whole circuit, with its cause and
the fix that went into the design. All runs named here are schematic runs at tt unless stated.

Cores settled in phase, not in quadrature
-----------------------------------------

The first whole-circuit runs (0.5 mA coupling pair, 3.5 mA tails) drifted towards 0 or
180 degrees between I and Q from any starting phase. With the coupling pair's bias off the
drift was the same, so a stray path was pulling the second harmonics into phase. Runs with
the tune line and the varactor gate bias split per tank through RC filters, and the coupling
current tripled, pulled the cores to 90 degrees with a time constant near 10 ns.

Cause: both banks sat on one tune net and one bias_v net, so the second-harmonic current of
each tank's varactors reached the other tank, and the coupling pair was too weak to win.

Fix: lq_bank isolates its tune and bias_v inputs with a res_high_po and a local MIM each.
The coupling current was raised to half of each core's 4 mA (see the next entries for the
form it took), and 18 pF of supply decoupling keeps the buffers' second-harmonic supply
current off the tank centre taps.

Tail and coupling devices above 1.95 V
--------------------------------------

With the stronger coupling the common-source nodes rose to about 2.05 V at each tank peak,
and the device stress figure read 2.04 V on the coupling devices (drain to source and bulk).

Cause: a common-source node follows the higher tank node less one gate-source voltage, and
the tank peaks at vdd plus about 0.6 V.

Fix: each tail and coupling device has an nfet_01v8 cascode with its gate at vdd and its
body on its own source, in a deep n-well. The pair itself already had its body on cs.

Slow bias start
---------------

Oscillation first appeared 65 ns after the enable edge, against 15 ns budgeted for bias.

Cause: the 100 uA reference had to charge about 4 pF of tail gate, coupling gate and
blocking capacitance drawn at L = 0.5 um.

Fix: the mirror family (reference, tails, coupling devices) moved to L = 0.25 um, and the
coupling blocking capacitors to 0.6 pF. Oscillation now appears about 40 ns after enable.

Frequency 6% high at mid codes
------------------------------

The first whole circuit ran at 2.59 GHz at band code 4 and 0.9 V tune.

Cause: the bank's fixed capacitance was sized from a driven test of the bank alone, at a
0.5 V swing and without the loads of the whole circuit.

Fix: the fixed capacitors grew from 26 um to 29 um squares, which gave 2.44 GHz.

Slow varactor gate bias
-----------------------

The varactor gate bias resistors of 60 kohm with the 5.65 pF coupling capacitors gave a
380 ns time constant, so the frequency kept drifting well after start-up as the gates
took up the rectified swing.

Fix: 20 kohm gate resistors (130 ns), at about 1% of the tank loss.

Trim LSB three times too large
------------------------------

At trim code 12 the quadrature error was +10.3 degrees, 2.6 degrees per LSB against
0.86 to 1.0 degree.

Cause: the trim unit was sized for 0.8 fF from a guess of the coupling strength.

Fix: the unit varactor length went from 0.52 um to 0.22 um. At 0.18 um the LSB read
0.69 degree (code 12 against code 8), and a straight line between the two lengths puts
0.22 um near 0.9 degree. The later coupling pair leaves the phase less sensitive to tank mismatch, and
the LSB now reads 0.64 degree (the reversed-bit fault gives 4.48 degrees for 7 LSB), which
stays on the open list.

Cross-coupled coupling pair at the corners
------------------------------------------

Three cross-coupled forms of the coupling pair were run with qvco at tt, ss_cold and ff_cold
(2 mA of coupling current per core, 2 mA tails):

- gates crossed, sources on vss: tt settled in quadrature (0.07 degree, pull-in time
  constant 6.5 ns), ss_cold needed 170 ns to start, and at ff_cold the tank swing wandered
  between 2.4 and 3.6 Vpp with the phase moving by tens of degrees,
- gates crossed, sources on a shared 4 mA tail: every corner drifted towards in phase
  (tt from 90 to 12 degrees within 245 ns),
- the same with the shared source bypassed by 5 pF: tt settled in phase.

Cause: with the sources on vss, the mean current of each device rose with the square of the
second-harmonic swing on its gate, so more current gave more swing and at ff_cold the loop
ran away until the 113 ns varactor gate bias pulled it back. With a shared tail the mean is
fixed, but in this circuit the crossed pair then pulls the second harmonics into phase.

Fix: the coupling pair is a source-coupled nfet_01v8 pair on its own 4 mA tail, each gate
driven through its MIM from its own core's common-source node and biased from bias_v. The
pair steers current by the difference of the two second harmonics and loads that difference,
which pulls them into anti-phase. It settles in quadrature at tt, ss_cold and ff_cold (start-up
37, 102 and 47 ns in the qvco runs of this form). The specification names a cross-coupled
pair, so this departure stays on the open list until it is reviewed.

Varactor gate above 1.95 V at ff_cold
-------------------------------------

The device stress figure read 2.11 to 2.26 V at ff_cold on the bank varactors (gate to
bulk).

Cause: bias_v came from a divider that tracks the supply (1.37 V at 1.9 V), and the
coupled tank swing adds about 0.6 V at ff_cold.

Fix: the divider was moved to 1.15 V at 1.8 V. The trim LSB stayed near 0.9 degree.

Tune steps kicked the phase
---------------------------

In the first trim search, every seed failed its window check after the step from 0.9 to
0.2 V tune: the phase jumped by up to 15 degrees and came back with a 20 to 30 ns time
constant, so the 100 ns stretches were too short.

Cause: each bank filters its tune input through about 3 kohm and 3.3 pF, and under mismatch
the two filters settle at slightly different rates, so for a few nanoseconds after a fast
step the two tanks run at different frequencies.

Fix, in part: the trimmed stimulus ramps the tune over 40 ns and holds each tune for 165 ns,
and the approximation steps of the search use short runs at 0.9 V alone. In the second
search the kick was gone, but after each ramp the phase still drifted slowly, the pull-in
fit inside a tune stretch read up to 240 ns (against 17 ns from start-up), and every window
check failed again. The drift is likely the varactor gate bias, whose 113 ns time constant
follows every change of tune, acting through mismatched tanks. No stored trim codes exist
yet, and the trimmed rows stay open until the search passes its window checks.

Slow pull-in at ss_hot
----------------------

At ss_hot the pull-in time constant is 29 ns, so the 250 ns qvco run cannot start its window
after start-up plus five time constants (130 + 147 ns), and the run gives no figure. One
attempt so far: the coupling tail at 6 mA with 1 mA core tails (still 4 mA per core) gave
24.5 ns at ss_hot but 166 ns of start-up there, and 137 ns at ss_cold, so the design stays at
4 mA of coupling and the ss_hot rows stay open.
