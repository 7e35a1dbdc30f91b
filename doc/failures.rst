Design failures
===============

Each entry is a failure met while bringing up the circuit, with its cause and the fix that
went into the design. All runs named here are schematic runs at tt unless stated. The entries
up to "Slow pull-in at ss_hot" belong to the first whole circuit, the rest to the work on
mismatch, settling and the corners that followed it.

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

Since then the coupling pair has its own split tails, and the pull-in time constant reads
14.9 ns at ss_hot in the qvco run, so that corner now gives its figures.

Coupling pair split its current by its own offset
-------------------------------------------------

The one-sigma offset runs (``make contributions``) put the coupling devices first among the
mismatch contributors, 1.11 degree and 0.059 dB of I/Q imbalance one sigma, followed by the
tail sources at 0.83 degree and 0.044 dB.

Cause: the source-coupled pair on one tail divides its 4 mA by the threshold difference of
two devices at a high gm/I, so each core received its 2 mA share with about 1% sigma, and the
varactors turned the amplitude difference into phase.

Fix: each coupling device has its own 2 mA mirrored tail, the two sources are joined by two
2 pF MIM capacitors (about 8 ohm at 4.88 GHz), and every tail and bias device uses one
5/0.75 um unit. The core current split fell from 1.21% to 0.21% sigma (couple_split, seeds 1
to 10) and the tank imbalance from 0.127 to 0.018 dB sigma.

Split coupling tails starved
----------------------------

With split tails and the coupling gates still on bias_v, the coupling sources sat at 0.31 V at
tt and 0.21 V at ss_cold, and the tails ran in triode.

Fix: the coupling gates take a bias of their own at three quarters of vdd from a divider in
lq_couple, and the pair has its body on its source.

Bias doubler short of current at ss_cold
----------------------------------------

The pfet mirrors of the new 100 uA to 2 x 200 uA doubler (20/0.5, then 40/1) needed 1.34 to
1.42 V of source-gate voltage at ss_cold, which put the doubler nfet in triode and left the
tails 8% low.

Fix: 80/0.5 pfet mirrors.

Tail drain kicked to 2.02 V at enable
-------------------------------------

With the tail cascode gate at vdd, the tail drain floats up to 1.72 V before enable, and the
faster bias edge kicked it 0.3 V higher through Cgd.

Fix: the tail cascodes take a gate at five sixths of vdd from a local divider (1.81 V peak).

Bias lines below vss at ff_cold
-------------------------------

The bias lines dipped 29 mV below vss at ff_cold, 1.928 V across the pfet mirrors, because the
pull-downs released before the pfets conducted and the falling pfet gate kicked the floating
lines.

Fix: en_b falls more slowly (12 um MIM on it) and the pull-downs are stronger, so the dip is
6 mV.

Coupling halves out of phase
----------------------------

With split tails the phase between the 4.88 GHz drain currents of the two coupling halves
rose to 0.30 degree in the worst of ten seeds, against 0.2 degree. Offset runs put 0.065
degree per sigma on each coupling cascode, which ran in triode with its gate at vdd.

Fix: the coupling cascodes are 100/0.15 with their gate at a 1.6 V tap of the coupling
divider, so they saturate. The worst seed reads 0.11 degree, at about 11% of the coupling
transconductance.

Slow coupling gate recovery
---------------------------

The coupling gates drop about 0.4 V when the common-source nodes fall at enable, and through a
100 kohm divider they took about 100 ns to recover at ss_cold.

Fix: a 28 kohm divider (65 uA). Start-up fell from 67 to 51 ns at ss_cold and from 92 to
70 ns at ss_hot, and the pull-in time constant at ss_hot from 21 to 16 ns.

Buffer stage sizes against device stress
----------------------------------------

The buffers' part of e was cut by giving stage 1 and stage 2 more area. Stage 2 at 10/6.4 um
made the output overshoot to 1.955 V at ff_cold through the output devices' Cgd, and with a
smaller output stage stage 1 kicked stage 2 itself to 1.948 V, because stage 2 had lost most
of its own capacitance.

Fix: stage 1 32/16 um, stage 2 7.5/4.8 um in one finger each, output 16/8 um, and the
buffer_match deck takes its peak voltage over every node of the buffer. The whole circuit
reads 1.937 to 1.940 V at ff_cold, inside 1.95 V but not the 30 mV margin (see the open list).
A smaller output stage (13/6.5 um) reached 1.929 V, and the undershoot below vss then set the
peak while the ss_hot swing fell to 1.40 V, so sizing alone does not give the margin.

Buffer delay spread led by stage 1
----------------------------------

Stage 1 was expected to remove its own offset through its self-bias, so stage 2 alone was
doubled. The pair delay spread rose from 0.351 to 0.382 ps, because the heavier stage-2 gate
slowed stage 1's edges and its offsets counted almost as much as stage 2's. Stage 2 at
L = 0.3 um gave 0.419 ps and cut the ss_hot swing to 0.91 V.

Fix: stage 1 and stage 2 grown together (0.272 ps over seeds 1 to 20).

Varactor gate bias slow after start-up and tune steps
-----------------------------------------------------

Each varactor gate settled through 20 kohm and 5.65 pF in about 115 ns, and the common mode
of a bank's gates returned through RBIAS and the shared bias_v divider in hundreds of ns.

Fix: each bank biases its varactor gates from low-impedance levels of its own (a pfet diode
level, bias_local, and an nfet follower below it, bias_low), through 5 to 28 kohm, so every
gate settles in about 20 ns. The trim-unit gates take a small pfet diode level inside lq_trim.
The varactors are split in three groups whose C-V steps lie about 0.7 V apart (gates at
bias_low, gates at bias_local, and source and drain on a follower one Vgs below tune), which
evens the tuning curve and the swing dependence of the large-signal capacitance.

Tune steps inside one trimmed run
---------------------------------

With the new bank, the untrimmed runs that stepped the tune 0.9, 0.2 and 1.6 V inside one
430 ns run failed their window check after each step. Seed 1 moved from -1.2 to -7.3 degrees
during a 20 ns ramp and came back with about 30 ns, and the pull-in fit read 66 ns. The tank
frequency itself was still drifting 100 ns after the ramp (2381 to 2311 MHz).

Cause: a tune step moves every varactor gate of a bank through the varactor capacitance, and
the gates recover in about 20 ns. Under mismatch the I and Q banks recover at slightly
different rates, so the tanks differ in frequency for as long as the recovery lasts.

Fix: the trimmed bench runs each tune in a run of its own (200 ns from the enable edge), so
each window follows a start-up at a fixed tune. In use the tune moves slowly inside a PLL, so
this is a limit of the bench, not of the macro.

Trim LSB after the stronger coupling
------------------------------------

The new coupling pair halved the pull-in time constant at tt (14 to 7.7 ns), and with it the
trim LSB, to 0.365 degree.

Fix: the trim unit varactor went from 0.42 x 0.22 um to 0.5 x 0.44 um. A first try at
0.5 x 0.5 um read 1.07 degree per LSB, and the step grew faster than the gate area, so the
area was set from the two points. The LSB now reads 0.93 degree at codes 7 and 9, and 7.54
and 6.56 degrees at codes 0 and 15.

Wider varactor stagger over the loss budget
-------------------------------------------

A bank with three varactor groups of 3.1 times the first circuit's varactor area flattened
the swing dependence of the large-signal capacitance in the bank's own driven deck, but added
0.5 mS of tank loss per node (11%), because the depleted varactors' loss grows with their
area in the kit model. nfet varactors with source, drain and body on tune in a pfet form gave
3 to 3.6 mS in accumulation. Both were dropped, and the three groups keep the first circuit's
total area, at 5.4 to 5.8% of added loss.

Gate levels from bias_v
-----------------------

An nfet follower then a pfet follower from bias_v gave 1.49 V instead of about 1.15 V,
because the pfet_01v8 threshold is near 1.0 V. A down-shifted tune with a gate level near
0.55 V never reached full inversion, because the shifted source clips at 0 V.

Fix: bias_local comes from a pfet diode fed from vdd (1.145 V at tt, about 0.25 kohm), which
also follows the varactor threshold, and bias_low from an nfet follower below it.

The entries below were met while drawing the core and simulating it extracted. Their runs are
extracted runs at tt unless stated.

Pair transconductance below the block row
-----------------------------------------

The pair bench (one device at balance and 2 mA, drains at vdd) read 9.8 mS at ss_hot for the
30/0.15 pair, against 16 mS.

Cause: at 2 mA a 30 um device runs in strong inversion, where gm/Id is about 5.

Fix: the pair is 80/0.15 in 20 fingers, 18.4 mS at ss_hot. The extra gate and drain
capacitance lowered the frequency, which the fixed bank capacitor took back.

Coupling pair bodies moved to vss
---------------------------------

Drawing the coupling pair without deep n-wells put every body on vss, and the cascode drains
would then have seen the 2.05 V common-source peak against the body.

Fix: each coupling cascode sits in a deep n-well of its own with its body on mid. The
coupling devices and their tails keep their bodies on vss, where their drains stay near
1.1 V, so they stay interdigitated between I and Q.

Frequency 7% low on extraction
------------------------------

With the pair, tails, bank and trim extracted the macro ran at 2.274 GHz at band code 4 and
0.9 V tune, against 2.435 GHz on the schematic.

Cause: Magic extracts a metal 4 to metal 3 fringe around every MIM (about 0.45 fF/um), which
added about 138 fF of differential capacitance in the bank alone, and the pair and trim added
their own wiring.

Fix: the fixed bank capacitor went from 26.75 to 22.55 um a side, sized with the bank bench
on the extracted cell (1218 fF at code 4). The macro runs at 2.429 GHz at code 4.

Old cell view drawn over
------------------------

A layout script edited in place gave a GDS that still held the old devices, and a variable
slip in the coupling script went unnoticed for one revision.

Cause: each script loads its cell by name, and Magic read back the CELL.mag left in
build/layout by the previous run and drew over it.

Fix: the Makefile removes build/layout/CELL.mag before it runs the script.

Whole-circuit runs four times slower
------------------------------------

A 335 ns qvco run took 7 minutes on the extracted netlist against 105 s on the schematic,
with the same number of time points.

Cause: Magic writes every finger as a transistor of its own, about 840 MOSFETs in the macro
against 185.

Fix: luar_quad.merge folds parallel fingers into one device and drops shorted dummies, and the
benches simulate that netlist (2 min 16 s).

Band input lifted to 2.03 V at ff_cold
--------------------------------------

device_stress_band read 2.033 V at ff_cold, between the band[2] pin and vss.

Cause: in the bank's channel the tune line ran beside band[2] for 180 um (20 fF), and each tune
step of the band bench kicked band[2], driven through 1 kohm, above vdd.

Fix: tune moved beside tune_local, so no band line has a tune neighbour.

Pull-in time constant doubled on extraction
-------------------------------------------

The quadrature pull-in time constant rose from 7.7 ns (schematic) to 16.6 ns with the five
cells extracted, and to 29.8 ns at tt and 110 ns at ff_cold once the fixed capacitor had put
the frequency back at 2.43 GHz. It rises steeply with frequency (22.9, 29.8 and 68 ns at
band codes 5, 4 and 2).

Cause: capacitance on the common-source nodes. Runs with one group of parasitics removed at a
time gave 20.2 ns without the pair's p-well junction on cs (70 fF), 20.0 ns without the
drain-to-cs coupling inside the pair (82 fF), 13.6 ns (at 2.27 GHz) without the coupling
pair's source wiring, and 14.2 ns without its mid wiring. Extra tank capacitance to ground,
more coupling current, a wider coupling pair, a larger gate MIM and a low-value gate bias
resistor did not help.

Fix, in part: the coupling pair was redrawn with shared source strips and the coupling MIMs
next to the rows (src wiring 112 to 58 fF, mid 130 to 36 fF), and the pair's p-well ring and
cs track were tightened (cs to vdd 70 to 47 fF). The time constant now reads 16.9, 11.8, 19.0
and 27.7 ns at tt, ss_cold, ss_hot and ff_cold. It stays on the open list.

Trim search stopped on a start near antiphase
---------------------------------------------

The search of seed 8 on the extracted core stopped at code 9, where the 360 ns run at 0.9 V
tune reported its window before the phase had settled.

Cause: the cores came up 4 degrees from antiphase, which at that code lies next to the
unstable point of the coupling, and the phase moved only from -176.1 to -175.6 degrees in
the first 200 ns before it left (-163.8 degrees at 345 ns). The start-up noise stops 20 ns
after the enable edge, so nothing pushes the run off that point.

Fix: a trimmed run whose window comes before settling is repeated at 720 ns, and the longer
stop is part of the stimulus that the code table's digest covers.

Trimmed error above 1 degree on the extracted core
--------------------------------------------------

The code search on the extracted core (``make trim``, ten seeds) left a worst error over the
three tunes of 1.70 degrees (seeds 1 and 10), 1.68, 1.61 and 1.25 degrees in seeds 2 to 4,
and 0.55 to 0.85 degree in seeds 6 to 8. Seeds 5 and 9 stopped at code 8 and 1.6 V, where
the cores came up near antiphase and near in phase and had not settled 720 ns after enable.

Cause: the weaker coupling of the extracted core. One trim code moves e by 1.1, 2.1 and 3.0
degrees at 0.2, 0.9 and 1.6 V tune (seed 3), against 0.93 degree at every tune on the
schematic, so the tank mismatch that the trim cannot follow across tune is multiplied by up
to three, and e changes by up to 3.3 degrees across tune at one code.

Tried without success: a 100 or 150 ohm resistor from each coupling gate to a 10 pF ground,
which turns the gate coupling into a phase lead of about 20 degrees at 4.9 GHz. In a
small-signal run of the extracted core it moved the phase of the I-to-Q transimpedance of
the common-source nodes from -87.6 to -73.8 degrees (-78.1 on the schematic), but in qvco at
tt the pull-in time constant rose from 16.9 to 18.0 and 20.1 ns.

Open: the codes are not stored, and phase_error_trimmed and amplitude_imbalance stay on the
open list with these figures.

Model coupling fitted with a fixed gain
---------------------------------------

The first model carried the coupling as a fixed gain on the difference of the squared tank
voltages. Its fit to the driven-pair block runs at tt had a residual of 10 uA, and the fitted
coupling reproduced only a tenth of the change of capacitance that an 8 degree phase offset
gives in the block runs at 0.6 and 1.0 V (1.4 and 1.3 fF in the I core against 0.15 and
0.25 fF). The model moved e by 4.2 degrees per trim code against 1.6 on the transistors.

Cause: the coupling of the built pair falls steeply with swing. The same offset changes the I
core's capacitance by 1.40, 1.29 and 0.00 fF at 0.6, 1.0 and 1.4 V amplitude, because the
pair devices leave saturation at large swing. A fixed gain cannot follow that, and the fit
traded it against the pair's own terms, which are a hundred times larger.

Fix: the coupling gains fall with the core's own amplitude, k0 + k2 a^2, with a taken from the
tank voltage and its derivative. They are fitted first, to the change of admittance between
the quadrature and the offset sets at each amplitude, where the pair's own terms cancel, and
the pair is fitted with them held. The residual fell to 1.3 uA and the model now gives
0.90 degree per trim code at tt.

Band runs read the high frequency before the tune had settled
-------------------------------------------------------------

The band bench stepped the tune from 0.2 to 1.6 V at 115 ns and read the high frequency over
155 to 175 ns. At tt and band code 3 the frequency still rose by 3 to 4 MHz every 5 ns in that
window, and the reading (2.5477 GHz) was low.

Cause: after a tune step the varactor gates of each bank settle with a time constant of about
40 ns (the frequency of the stepped tune curve rose by 3.4, 3.1, 2.9, 2.5, 2.1, 1.8 and
1.6 MHz in successive 5 ns windows after a 0.2 V step), so a window 40 to 60 ns after the step
is early.

Fix: each band code runs once at 0.2 V and once at 1.6 V, with the tune held from the start,
and reads each frequency over 95 to 115 ns. At ss_hot band_high at code 2 rose from 2.5118
to 2.5333 GHz. The tune curve record runs every point the same way.

Quadrature lost at high swing
-----------------------------

The tune curve record at tt starts the macro from enable with the tune held at each point.
At band code 3, the code that the band pick uses at tt, e at 95 to 115 ns reads -39, +55 and
+76 degrees at 1.2, 1.4 and 1.6 V tune, and at band code 4 it reads +73 degrees at 1.6 V.
At band codes 0 to 2 most tunes above 0.6 V sit within 15 degrees of in phase or antiphase
(band code 1 at 1.0 V reads +89.9 degrees). Below those tunes every run is in quadrature
within 3 degrees by 115 ns.

Cause: the coupling weakens as the tank swing grows. In the model bench's driven-pair deck
the change of I-Q capacitance per degree of phase offset is flat up to 0.9 V amplitude and
falls to zero near 1.35 V, beyond which it favours in phase. The cores' swing grows with the
band code's frequency and with tune (2.2 to 2.7 Vpp across these runs), so pull-in slows
there, and a start that lands near in phase stays there for longer than these runs. The
model, fitted to the same deck, settles in phase at band codes 0 and 1 at 1.6 V and 27 degrees
from quadrature at band code 0 at 0.9 V.

Fix: the swing is bounded and the coupling made stronger, as the next two entries describe.
The band bench now reads a run only once it is in settled quadrature and holds its e to
1.0 degree (quadrature_band), and ``make band_quadrature`` records every band code and tune
at the four corners (doc/band_quadrature.rst).

Coupling too weak for the band on the extracted core
----------------------------------------------------

With the five cells extracted, the pull-in time constant read 16.9 ns at tt and 26.9 ns at
ff_cold at band code 4 and 0.9 V, one trim code moved e by 1.1 to 3.0 degrees across tune,
and band code 1 at 1.0 V settled in phase.

Cause: the common-source node is a poor place to inject. ``make cs_node`` (doc/cs_node.rst,
the core before this fix) shows about 500 fF on cs_i at 4.88 GHz, 63% of it the pair's own
devices, so the node is about 20 ohm at 2f0. The coupling current tracks the cs voltage at
about 12 mS, and that voltage falls from 85 mV at 0.9 V of drive to 21 mV at 1.3 V as the pair
devices enter triode at the tank peaks. More coupling current, a wider coupling pair, a larger
gate MIM and a lower gate resistor did not move the time constant, because none of them raises
the node's impedance.

Fix: each cs node carries a 1.6 nH coil (Q of 10 at 4.88 GHz, lq_cs_inductor) to a 18 pF MIM
bypass, so the node resonates with its own capacitance near 2f0, and the tails fall from 2 to
0.8 mA so that the coupling pair's 2 mA is most of the core current. Scratch runs of the whole
core on the extracted cells at 1.4, 1.6, 1.8 and 2.0 nH read 3.9, 3.3, 3.2 and 3.3 ns at tt,
band code 4, 0.9 V, 6.5 to 9.2 ns at ff_cold, band code 0, 1.6 V (rising with L), and 10.4 to
5.2 ns at ss_hot, band code 7, 0.2 V (falling with L), so 1.6 nH sits between the two ends of
the band. The qvco bench now reads 3.4 ns at tt.

Swing ceiling at the top of the band
------------------------------------

With the coils in place and the tails at 2 mA, band code 0 at 1.6 V tune at tt swung 1.27 V
differential peak and stayed near in phase for 300 ns from a start near in phase, and at
ff_cold the tails at 1.5 mA (1.20 V) had not settled after 300 ns.

Cause: the coupling collapses once the pair devices go deep into triode, as above, and the
swing grows with frequency because the coil's parallel resistance does.

Fix: the tails run at 0.8 mA (eight 5/0.75 fingers against the 200 uA two-finger diode).
``make swing_ceiling`` records the pull-in constant against tail current at band code 0 and
1.6 V at every corner, from the start near in phase. At ff_cold, the corner with the largest
swing, 0.8 mA gives 1.04 V and 4.9 ns, 1.2 mA gives 1.13 V and 10.5 ns, and at 1.6 mA (1.22 V)
e still sat 22 degrees off quadrature 600 ns after enable, so the tail has about half its
current in hand before the pull-in constant passes 10 ns.

Pair transconductance at the lower core current
-----------------------------------------------

With 2.8 mA in each core the 80/0.15 pair devices carry 1.4 mA each at balance, and the pair's
block row (at least 16 mS at ss_hot) read 14.6 mS on the schematic at 1.5 mA.

Fix: each device is 120/0.15 in twenty 6 um fingers, 16.9 mS at ss_hot on the extracted cell.
The larger devices add about 70 fF to each tank node, which lowers the band by about one code
(the band pick now uses code 2 at tt, 1 at ss_hot and 4 at ff_cold, and both end codes stay
spare).

Pull-in read inside start-up
----------------------------

With the coils, the qvco post read pull-in time constants under 1 ns in some runs while e
still relaxed with about 15 ns once the swing had settled, so the window check believed runs
that had not settled.

Cause: the fit took every cycle after the last one more than 30 degrees off, including the
growth of the swing, during which e moves fast for reasons of its own.

Fix: the fit now takes only cycles after both tank swings hold 90% of their final value, and
the qvco bench makes a second run from a start 0.01 degree from in phase, which leaves the
in-phase point only after the swing holds. Its decay gives pullin_ns, and its start-up is
printed as near_startup_ns.

Current density in the drawn core
---------------------------------

The 0.4 um met2 cs track of lq_pair carried 3.8 mA (9.5 mA/um against the kit's 2.8 mA/um on
met2 at 90 C), single via2 cuts in lq_pair, lq_tails and lq_couple carried 0.95 to 1.9 mA
against 0.48 mA, and the tails' 0.6 um tracks carried 3.2 mA/um. Neither DRC, LVS nor the
capacitance-only extraction can see this.

Fix: every DC path was sized against the limits of the kit's technology LEF at the ff_cold
currents, with met3 straps and via arrays where met1 and met2 could not hold the current.
doc/layout.rst tables each path.
