LUAR-QUAD datasheet
===================

LUAR-QUAD is a 2.4 GHz quadrature LC VCO hard macro on SKY130 at 1.8 V, the local oscillator
of a Bluetooth Low Energy receiver. Two NMOS cross-coupled LC cores (I and Q) are coupled at
their common-source nodes by a coupling pair, which holds their second harmonics in
anti-phase, so the fundamentals run 90 degrees apart. Each common-source node carries a
1.6 nH coil to an MIM bypass, which makes the node resonant near twice the oscillation
frequency and the coupling strong. Each tank has a 3-bit MIM band bank and
inversion-mode varactors on the tune line. A 4-bit switched-varactor trim in the Q tank, set
once per part, nulls the quadrature error e. Four self-biased buffers drive the mixer switch
gates. The cores, tails, coupling pair, banks and trim are drawn and extracted. The two 3 nH
tank coils, the two 1.6 nH common-source coils, the bias block and the buffers are schematic.

Every figure below names the run that made it and whether it comes from the extracted core,
the schematic or the Verilog-A model. The sign-off rows come from ``signoff run
signoff/luar_quad.toml`` in a clean clone (.ci/run, the run that the README gives). The
curves come from make targets that run outside CI, listed under each curve.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V nominal
   * - en
     - input
     - enable, active high
   * - iref
     - input
     - 100 uA reference current sunk by the macro
   * - tune
     - input
     - 0.2 to 1.6 V, driven through 1 kohm
   * - band[2:0]
     - input
     - static band code, 0 is the highest frequency
   * - trim[3:0]
     - input
     - static trim code of the Q tank, 8 matches the I tank
   * - out_ip, out_in, out_qp, out_qn
     - output
     - rail-to-rail LO, each into a 150 fF mixer switch gate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 1.7 to 1.9 V
   * - Temperature
     - -20 to 85 C
   * - Process corners
     - tt at 1.8 V and 27 C, ss at 1.7 V and -20 or 85 C (high passives), ff at 1.9 V and -20 C (low passives)
   * - Load on each output
     - 150 fF
   * - Band and trim codes
     - static, chosen per part by the band pick and the trim search (make trim)
   * - Supply at the pins
     - from a regulator of at most 1 ohm output impedance above its loop bandwidth, with at most
       0.5 nH and 0.2 ohm of routing on each of vdd and vss, with the macro's own 18 pF of
       decoupling in place (see Supply)

Performance
-----------

Each row is held at the four corners unless it names fewer, with the drawn cells simulated
from their extraction (capacitance only), in ``signoff run signoff/luar_quad.toml`` by .ci/run
in a clean clone at commit 5d9be75. The coils, the buffers and the bias block are schematic in
every run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Worst corner
     - Run, netlist
   * - quadrature_tt
     - at most 1.0 deg
     - 0.027 deg
     - tt
     - qvco, extracted core
   * - quadrature
     - at most 1.0 deg
     - 0.029 deg
     - ss_hot
     - qvco, extracted core
   * - quadrature_band
     - at most 1.0 deg
     - 0.030 deg
     - tt
     - band, extracted core
   * - band_low
     - at most 2.38 GHz
     - 2.353 GHz
     - ss_cold
     - band, extracted core
   * - band_high
     - at least 2.50 GHz
     - 2.527 GHz
     - ss_hot
     - band, extracted core
   * - phase_error_trimmed
     - at most 1.0 deg
     - open: no trim codes stored for this core
     - tt
     - trimmed, extracted core
   * - amplitude_imbalance
     - at most 0.5 dB
     - open: no trim codes stored for this core
     - tt
     - trimmed, extracted core
   * - startup
     - at most 150 ns
     - 47.9 ns
     - ss_hot
     - qvco, extracted core
   * - buffer_swing
     - at least 1.4 Vpp
     - 1.428 Vpp
     - ss_cold
     - band, extracted core
   * - power
     - at most 30 mW
     - 21.3 mW at tt, 24.9 mW at ff_cold
     - tt
     - qvco, extracted core
   * - buffer_stability
     - at least 60 deg
     - 115.3 deg
     - ff_cold
     - buffer_loop, schematic buffer
   * - buffer_startup
     - at most 150 ns
     - 11.9 ns
     - ss_cold
     - buffer_start, schematic buffer
   * - model_agreement
     - at most 1 %
     - 0.24%
     - ff_cold
     - model, extracted core and the model
   * - phase_noise (stretch)
     - at most -110 dBc/Hz
     - -117.9 dBc/Hz, an estimate
     - ss_hot
     - noise, extracted core
   * - sequence (record)
     - none
     - +1 at ss_cold, -1 at tt, ss_hot and ff_cold
     -
     - qvco, extracted core
   * - device_stress
     - at most 1.95 V
     - 1.941 V
     - ff_cold
     - qvco, extracted core
   * - device_stress_band
     - at most 1.95 V
     - 1.940 V
     - ff_cold
     - band, extracted core
   * - buffer_delay_spread
     - at most 0.40 ps sigma
     - 0.281 ps
     - tt, 10 seeds
     - buffer_match, schematic buffer
   * - core_split
     - at most 0.3% sigma
     - 0.19%
     - tt, 10 seeds
     - couple_split, extracted core
   * - tail_split
     - at most 1.0%
     - 0.60%
     - tt, seed 9
     - couple_split, extracted core

quadrature_band and the last three rows are our own. The last three hold the matching that the
trimmed rows rest on. The band pick uses code 2 at tt, 0 at ss_cold, 1 at ss_hot and 4 at
ff_cold, and at every corner a code beyond the picked one still covers the window or lies
spare (code 1 covers it at ss_cold with 25 MHz to spare). The trimmed rows are open because no
trim code has been searched on this core. Before any trim, 29 of 30 mismatch seeds already lie
within 1.0 degree at 0.9 V tune (see the untrimmed spread below). buffer_swing holds 2% of
margin at ss_cold, where the pick uses code 0 and the buffers run at 2.59 GHz.

Curves
------

doc/plots.py draws the curves from the summaries that the record targets leave in
build/records (``make datasheet_plots``). Every transistor record below ran on the extracted
core at commit a6b5b105d0c6, the circuit of this datasheet.

**Quadrature over band and tune.** ``make band_quadrature``, one transistor run for every band
code and tune level (0.2 to 1.6 V in 0.2 V steps) at the four corners, trim code 8, no
mismatch, each from the enable edge with the tune held and the cores started 0.01 degree from
in phase, read over the last 20 ns of 300 ns. doc/band_quadrature.rst holds the table.

.. image:: curve_band_quadrature.png

All 256 points settle in quadrature, every one within its first 300 ns, with |e| at most
0.056 degree (ss_cold, band code 0, 1.6 V). The pull-in time constant lies between 2.7 and
7.8 ns, longest at the bottom of the band at ss_hot (band code 7, 0.2 V), where 2f0 sits
furthest below the cs resonance, and rising at the top of the band at ff_cold (4.9 ns at band
code 0, 1.6 V), where the swing is largest (1.04 V differential peak). At band code 4 it stays
within 17% of its mean over 0.2, 0.9 and 1.6 V at every corner, the 0.9 V figure being the qvco
bench's. The start from near in phase reaches quadrature within 115 ns at every point (ss_hot,
band code 7, 0.2 V).

**Frequency against tune.** The tt points of the same record. The crosses are the model at
0.2, 0.9 and 1.6 V from ``make model_records``. The grey band is the BLE range that band_low
and band_high hold.

.. image:: curve_tune.png

Each code tunes over 174 MHz (code 7) to 252 MHz (code 0), and neighbouring codes overlap by
more than half their range. At band code 4 the frequency runs from 2.2443 to 2.4463 GHz and the
tune gain near 0.9 V is 125 MHz/V (99 to 177 MHz/V from code 7 to code 0). The model lies
within 0.2% of these points at 0.2 and 1.6 V at every code.

**Quadrature error against trim code.** ``make trim_curve``, one transistor run per trim code,
band code 4, 0.9 V tune, no mismatch, e at the buffer outputs. The model's e of the tanks at
the same point is drawn beside it (``make model_records``).

.. image:: curve_trim.png

The transistors move e by 0.355 degree per code, from -2.81 degrees at code 0 to +2.51 at code
15, monotonic, and every code settled within 360 ns. The model moves e by 0.359 degree per
code. The step is about a fifth of what it was before the cs coils, because e is the tanks'
frequency difference times the pull-in constant, and the constant fell by that much.

**Untrimmed error spread.** ``make untrimmed_spread``, transistor runs for mismatch seeds 1 to
30 at band code 4, trim code 8 and 0.9 V tune.

.. image:: curve_untrimmed.png

Every seed settled within 360 ns. e has a mean of -0.06 degree and a sigma of 0.40 degree,
from -1.09 (seed 2) to +0.73 degree (seed 30), so 29 of the 30 seeds are within 1.0 degree
before any trim. The trim spans -2.8 to +2.5 degrees about code 8 (trim curve above), more than
six sigma of this spread each way. The sequence is +1 in 19 seeds and -1 in 11.

**Supply pushing.** ``make pushing``, transistor runs at 1.7, 1.8 and 1.9 V, band code 4, trim
code 8, 0.9 V tune, each frequency over the last 20 ns of a run of 100 ns from enable, behind
the supply network of the benches (see Supply).

.. image:: curve_pushing.png

The frequency falls from 2.3624 to 2.3596 GHz from 1.7 to 1.9 V, a pushing of -13.8 MHz/V.
Referred to the tune input at 125 MHz/V, this is 0.11 V of tune per volt of supply, which the
synthesiser's loop must hold below its bandwidth.

**Start-up.** The 1.8 V run of ``make pushing``, differential tank voltages from the enable
edge.

.. image:: curve_startup.png

**Phase noise.** ``make noise_record``, the noise bench at tt. ngspice has no periodic noise
analysis, so the curve is Leeson's equation with the noise factor, loaded Q and tank power
that .noise of the core at its balanced bias gives (the bench's own estimate at 1 MHz). It
has no flicker term, so it is an estimate of the thermal region only.

.. image:: curve_phase_noise.png

At tt the bench reads a noise factor of 6.2, a loaded Q of 9.1 and 0.77 mW in each tank, which
gives -119.5 dBc/Hz at 1 MHz. The smaller swing of the 0.8 mA tails halves the tank power of
the earlier core, so the estimate is about 1.7 dB worse, and still inside the stretch row's
-110 dBc/Hz.

**Quadrature error against tank mismatch, model.** ``make model_records``, the model with the
Q tank's charge scaled by the mismatch, at trim code 8 and at the code that a successive
approximation on the model's own e picks.

.. image:: curve_mismatch.png

In the model, e moves by 1.56 degrees per 0.1% of Q tank charge at code 8, and the trim
brings it within 0.24 degree for mismatches up to 0.2% either way. Beyond that the trim runs
out of range at code 0 or 15.

Supply
------

Every whole-circuit bench feeds the macro from a model of an on-chip regulator that senses the
macro's pins and integrates the error with a 10 MHz loop, so the DC drop of the network is made
up and the mean pin voltage is the corner's (the qvco bench prints it as supply_v). Above the
loop bandwidth the regulator looks like 1 ohm, and each rail adds 0.5 nH and 0.2 ohm of
routing. At 4.88 GHz that network is about 16 ohm a rail, and the macro's ten 30 um MIM units
(18 pF, about 1.8 ohm) carry the second-harmonic centre-tap currents of both cores.

``make no_decap`` runs the qvco bench at tt and ff_cold with the decoupling removed, behind
the same network, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Run
     - Pin ripple, last 20 ns (mVpp)
     - Pull-in (ns)
     - e (deg)
     - Peak device voltage (V)
   * - tt, with decoupling
     - 1.2
     - 3.41
     - 0.027
     - 1.826
   * - tt, without
     - 38.5
     - 3.60
     - 0.025
     - 1.834
   * - ff_cold, with decoupling
     - 2.4
     - 2.70
     - 0.027
     - 1.941
   * - ff_cold, without
     - 76.6
     - 2.99
     - 0.024
     - 1.961

The rows with decoupling are ``signoff sim signoff/luar_quad.toml qvco`` at the same commit.
Quadrature does not depend on the decoupling, because the coupling through the cs coils is
much stronger than the pull of a shared rail, but without it the ripple lifts the peak device
voltage at ff_cold over the 1.95 V that the kit's models hold. The macro therefore needs its
own 18 pF, or a supply that is as stiff at 4.88 GHz (about 2 ohm between vdd and vss at the
pins).

Coils
-----

The coils are lumped models outside the drawn core, because Magic extracts no inductance.

.. list-table::
   :header-rows: 1

   * - Coil
     - Model
     - Estimated size
   * - lq_inductor, one a tank
     - 3.0 nH differential with a centre tap, 4.6 ohm of series loss (Q of 10 at 2.44 GHz)
     - about 250 um a side
   * - lq_cs_inductor, one a core
     - 1.6 nH single-ended, 4.9 ohm of series loss (Q of 10 at 4.88 GHz), 10 fF across the
       turns, 50 fF from each end to the substrate through 200 ohm
     - about 150 um a side (three turns of 10 um met5 at 2 um spacing, by the modified Wheeler
       formula), 0.045 mm2 for the two

Each cs coil ends on ten 30 um MIM units (18 pF) to vss, which keep its far end at ground at
2f0 and DC off it. The floorplan must keep each cs coil on the symmetry axis of its own tank
coil, so that the tank's differential field induces nothing in it, and the two cs coils apart.
A scratch run at tt with a coupling of 5% between the two cs coils in either sign gave pull-in
constants of 3.3 and 4.5 ns against 3.4 ns, with e unchanged within 0.01 degree, so their
mutual coupling is not critical. The coupling between the two tank coils is not recorded yet
(open list).

Model
-----

model/luar_quad.va describes each core by its differential tank voltage v and coil current.
OpenVAF compiles it in the build, and signoff loads it into ngspice. Each tank is

.. math::

   \frac{d}{dt} q(v) + g(v) - I_{lim} \tanh\left(\frac{v}{v_k}\right)
   \left(1 + k(a)\,\Delta + k_q(a)\,\frac{\dot\Delta}{2\omega_0}\right) + i_L = 0,
   \qquad v = L \frac{di_L}{dt} + R\, i_L

with the other core's terms mirrored, and

- q(v) = c1 v + c3 v^3 + c5 v^5 for the fixed part (bank at code 0, trim units at code 0,
  buffers, pair and wiring), plus the band code times one band step and the trim code times one
  trim unit. The Q tank's charge is scaled by the mismatch parameter.
- g(v) = g1 v + g3 v^3, the losses of the same parts.
- I_lim tanh(v / v_k), the limited negative conductance of pair and tail.
- Delta = v_own^2 - v_other^2, the second harmonic that the coupling pair compares, and its
  slope. Their gains fall with the core's own amplitude a, k(a) = k0 + k2 a^2 + k4 a^4,
  because the coupling weakens as the pair leaves saturation. The amplitude comes from v and
  its derivative.
- L and R, the coil and its loss, read from the hand-written coil model.

Phase and amplitude nodes are built only from ddt, because OpenVAF compiles cross, timer,
transition, idtmod and absdelay wrongly.

The model bench (``signoff sim signoff/luar_quad.toml model``) fits the parameters at each
corner from block runs in the same bench. Every block is driven differentially about vdd by a
2.44 GHz sine, and the fundamental of its current gives its describing-function capacitance
and conductance. The passive blocks run at 0.6, 1.0 and 1.4 V amplitude, from which the odd
charge polynomial follows exactly. The driven pairs run at seven amplitudes from 0.6 to 1.4 V,
because their coupling falls steeply above 0.9 V.

- lq_bank at code 0 at 0.2, 0.9 and 1.6 V tune, and at code 1 at 0.9 V, for the band step
- lq_trim with every bit driver low and every bit driver high, for the trim unit
- two lq_buffer cells with their 150 fF loads
- both lq_pair cells with lq_tails, lq_couple, lq_bias and the two cs coils with their
  bypass, the two tanks driven in quadrature and again with the Q drive 8 degrees later, for
  the limited conductance, the pair's charge and the coupling

The model then runs at band code 4, trim code 8 and 0.9 V tune, and one 100 ns transistor run
of the macro at the same point gives the frequency it is compared with.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (GHz)
     - Transistors (GHz)
     - Error (%)
     - Tank swing, model / transistors (Vpp)
   * - tt
     - 2.3583
     - 2.3610
     - 0.116
     - 1.522 / 1.584
   * - ss_cold
     - 2.2705
     - 2.2710
     - 0.026
     - 1.382 / 1.438
   * - ss_hot
     - 2.2786
     - 2.2778
     - 0.034
     - 1.308 / 1.360
   * - ff_cold
     - 2.4460
     - 2.4520
     - 0.241
     - 1.740 / 1.787

These are the model bench's runs at each corner in ``signoff run signoff/luar_quad.toml``
(.ci/run at commit 5d9be75), with the drawn cells extracted and the cs coils in both the
driven-pair block runs and the transistor run. The model lies within 0.25% of the transistors
at every corner and its tank swing within 4%. Over band and tune at tt (``make
model_records``) it lies within 0.2% of the band record's transistor runs at 0.2 and 1.6 V at
every band code, and it moves e by 0.359 degree per trim code against the transistors' 0.355.

The planted fault of the model row exchanges band[2] and band[1] where luar_quad.spice wires
both banks. The transistors at code 4 then switch in the two-unit bit, and the model, whose
bank comes from lq_bank alone, does not follow. In the fault run of ``signoff run`` the
model ran 4.11% below the transistors at tt (2.3583 against 2.4595 GHz), and 4.32%, 4.31% and
3.87% below them at ss_cold, ss_hot and ff_cold, so the row fails at every corner and the
fault is caught.

Layout
------

The five drawn cells, from build/layout (``make layout_png``). doc/layout.rst describes them.

.. image:: layout_lq_pair.png
.. image:: layout_lq_tails.png
.. image:: layout_lq_couple.png
.. image:: layout_lq_bank.png
.. image:: layout_lq_trim.png
