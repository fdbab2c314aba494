Blocks not built yet
====================

The rules below come from the design review and hold for the parts when they are built. Each part has its line in ``signoff/pending`` until it exists.

Booster and plate drivers
-------------------------

- Every booster gate is driven from boosted levels (R1).
- Each booster plate has a PMOS start path from VIN that turns off once the plate is boosted, so the booster starts from 0 V without its boosted levels (case S4).
- The final plate driver is sized from a transistor-level booster probe, not from ideal switches. At ss and -20 C an inverter on VIN needs about 2,760 um of PMOS a phase with Wn = 0.25·Wp for a 12.5 ns edge, and its predecessor must not stretch that edge (case S1).
- The driver's gate charge is a line of the efficiency budget.
- The stage turns each transfer switch off only near the clock crossing, so its reverse charge scales with the clock edge. The stage is sized for 10 ns edges (``doc/stage.rst``), which costs output resistance. Faster edges, or auxiliary inverters driven from earlier phases so that each transfer switch is off before its pump clock falls, let the switches grow again (case S2). The booster bench reruns the stage bench with the booster's own edges.
- The MOS islands under the pump MIM rest on reading capm.10 as a rule against straddling, which the project's capm check holds. The kit's older KLayout deck (its FEOL section, switched off) codes capm.10 as any edge of n-well, diffusion, tap, poly, li1 or met1 inside capm, which would forbid the islands. This is settled before the booster is drawn (R14).

Pump benches
------------

- The startup and efficiency benches add the kit's pocket to deep n-well diode (``sky130_fd_pr__model__parasitic__diode_pw2dn``) for every pocket and the deep n-well to substrate diode (``diode_ps2dn``) for every deep n-well, because Magic extracts neither. They print the worst settled forward bias of every junction, and a project row holds it to 0.3 V at the nine PVT points (case S3).
- t90 is taken from 0 V on every node with transistor switches in the booster, so the booster's own start-up is counted (case S4).
