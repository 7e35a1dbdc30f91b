* LUAR-QUAD common-source coil
* A single-ended spiral from a core's common-source node to its bypass capacitor, resonant with
* the node's own capacitance near twice the oscillation frequency. Like the tank coils it stays
* a lumped model outside the drawn core, because Magic extracts no inductance.

.subckt lq_cs_inductor cs bypass vss
L1 cs mid 1.6n
* Q of 10 at 4.88 GHz
R1 mid bypass 4.9
* turn-to-turn capacitance
C1 cs bypass 10f
* spiral to substrate, half at each end, through the substrate's spreading resistance
C2 cs sub_cs 50f
R2 sub_cs vss 200
C3 bypass sub_bypass 50f
R3 sub_bypass vss 200
.ends lq_cs_inductor
