Blocks not built yet
====================

The rules below come from the design review and hold for the parts when they are built. Each part has its line in ``signoff/pending`` until it exists.

Stage
-----

- Every CTS (MSA, MSB) is turned off before its own pump clock starts to fall. With the auxiliary inverters driven only by the opposite pumped node, a 12.5 ns edge sends 2.0 pC a cycle back from OUT_k (case S2).
- The stage bench prints the reverse charge a cycle at the clock edges, with ideal edges and with the edges of the real booster, and a project row bounds it.

Booster and plate drivers
-------------------------

- Every booster gate is driven from boosted levels (R1).
- Each booster plate has a PMOS start path from VIN that turns off once the plate is boosted, so the booster starts from 0 V without its boosted levels (case S4).
- The final plate driver is sized from a transistor-level booster probe, not from ideal switches. At ss and -20 C an inverter on VIN needs about 2,760 um of PMOS a phase with Wn = 0.25·Wp for a 12.5 ns edge, and its predecessor must not stretch that edge (case S1).
- The driver's gate charge is a line of the efficiency budget.

Pump benches
------------

- The startup and efficiency benches add the kit's pocket to deep n-well diode (``sky130_fd_pr__model__parasitic__diode_pw2dn``) for every pocket and the deep n-well to substrate diode (``diode_ps2dn``) for every deep n-well, because Magic extracts neither. They print the worst settled forward bias of every junction, and a project row holds it to 0.3 V at the nine PVT points (case S3).
- t90 is taken from 0 V on every node with transistor switches in the booster, so the booster's own start-up is counted (case S4).
