* LUAR-QUAD tank inductor
* The kit has no inductor model and Magic extracts no inductance, so the
* coil stays this lumped model outside the drawn core.

.subckt lq_inductor tank_p tank_n ct
* 1.5 nH per half, 3.0 nH across the tank
L1 tank_p mid_p 1.5n
L2 tank_n mid_n 1.5n
* 2.3 ohm per half: Q of 10 at 2.44 GHz
R1 mid_p ct 2.3
R2 mid_n ct 2.3
.ends lq_inductor
