Design review
=============

The block plan was read by reviewers who had no part in it, once for the first plan (R1 to R11) and once more after the booster moved to MOS capacitors (R12 to R15). A second reading of the plan found the cases S1 to S4. Each row below gives the failing case, the change it brought and what covers it now. A row whose test or run does not exist yet names its line in ``signoff/pending``, where it stays until the test or run is built.

Findings of the first reviews
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Booster switches gated from the VIN chains. At ss and -20 C a PMOS precharge switch on a plate stacked at 0.9 V sees its gate at 0.45 V at most and conducts backwards. An NMOS precharge switch gated at VIN loses a decade of current for every 77 mV its plate rises, and a clock pull-down at Vgs = 0.45 V would need about 7500 um.
     - serious
     - Every booster gate is driven from boosted levels by small inverters on the boosted plates. The NMOS precharge gate swings from VIN to 3·VIN by cross-coupling the phases, and precharge lasts the whole half period.
     - pending ``sculpt:review:R1`` (booster bench, clock amplitude under full load)
   * - R2
     - A gap with both clocks low lets every CTS conduct backwards from its output (about 1.2 pC a gap at stage 3, tt, no load, against 0.07 pC of load charge a cycle). An overlap turns MNA and MNB on together.
     - serious
     - CK1 and CK2 are complementary and cross near Vphi/2, with skew and edges within 5 % of the half period at every corner. The stage bench prints the reverse charge per cycle.
     - row ``stage_reverse_charge`` of the stage bench in ``signoff/pump5.toml`` (reverse charge a cycle with ideal 10 ns edges), and pending ``sculpt:review:R2`` for the booster bench's skew and edges
   * - R3
     - Diode-connected MO1 and MO2 leave MSA_5 near Vgs = 0.2 V at ss and -20 C, so stage 5 conducts through its pocket diodes and injects into the substrate.
     - serious
     - MO1 and MO2 are cross-coupled, a switch pair on VOUT. The diode form stays a generator option and the extra bench compares both at the nine PVT points.
     - pending ``sculpt:review:R3`` (extra bench)
   * - R4
     - The rise-time budget left out the booster term of rout. With C = 2.5 pF and Cb = 10 pF at 1.5 MHz, t90 is about 67 us against 50 us.
     - serious
     - rout carries the booster term, Cb is mostly MOS capacitance under the pump MIM, and the clock runs at 2 MHz or more at ss and -20 C.
     - pending ``sculpt:review:R4`` (startup bench, rise_90)
   * - R5
     - With Cs/C = 0.08 the peak efficiency is 37 to 41 % once the plates are counted, against 45 %.
     - serious
     - Cs/C is budgeted at 0.04 or less and every loss term has a line in the efficiency budget, each measured from extraction.
     - row ``stage_cs_ratio`` of the stage bench in ``signoff/pump5.toml`` (Cs/C of the extracted stage), and pending ``sculpt:review:R5`` for the efficiency bench
   * - R6
     - Restoring 2.5 pC in 167 ns takes about 124 um of booster switch a phase at ss, and its gates draw a quarter of the input at tt.
     - serious
     - Boosted gate drives shrink the switches, precharge uses the whole half period, and the switches have their own lines in the area and efficiency budgets.
     - pending ``sculpt:review:R6`` (booster bench, efficiency bench)
   * - R7
     - At fs and 85 C a pfet_01v8_lvt of L = 0.35 um leaks 333 nA/um at Vsg = 0, more than an nfet_01v8_lvt carries at Vgs = 0.45 V, so static VIN logic loses its levels.
     - serious
     - Static gates on VIN draw their PMOS at L = 1 um and VIN logic has no series NMOS. The osc bench runs at sf and fs in the crossing runs.
     - pending ``sculpt:review:R7`` (osc bench, crossing runs)
   * - R8
     - A mis-sized output-stage auxiliary device may not break vout_1ua, whose margin is large.
     - serious
     - Candidate mis-sizings are simulated at the nine PVT points before the fault is written. If none fails the row, the fault stays a listed miss and a project row on the output stage's own gain is added.
     - pending ``sculpt:review:R8`` and ``sculpt:fault:output_aux_missized``
   * - R9
     - Stopping the startup run when VOUT moves less than 1 % a chunk leaves vout_v 8 % low, so t90 is read early.
     - serious
     - Chunks of at least the expected time constant, a geometric extrapolation of the change still to come (under 0.3 %), and t90 against the extrapolated value, tested on an RC of known time constant.
     - pending ``sculpt:review:R9`` (startup bench and its RC test)
   * - R10
     - Nine startup runs at 6 core-minutes and nine more for the vout_1ua fault do not fit a 60-minute CI on 2 cores.
     - serious
     - Per-run budgets (startup 2.5, osc 0.5, efficiency 10, layout checks 15, whole run 90 core-minutes), recorded in ``doc/runs.md``.
     - pending ``sculpt:review:R10`` (the benches are not built, so their times are not measured)
   * - R11
     - LVS cannot see a missing substrate ring or deep n-well ring, because no device model has those terminals.
     - minor
     - The guard-ring fault removes the pocket ring, which carries the body tie, and the project's own guard-ring check covers every ring kind.
     - the fault ``pocket_ring_missing_lvs`` in ``signoff/gallery.toml`` (caught by lvs), the fault ``pocket_ring_missing_check`` (caught by ``make check-rings``) and ``tests/test_guard_rings.py``
   * - R12
     - PMOS at L = 1 um stops the ring at 0.34 MHz at ss and -20 C, which leaves VOUT near 0.2 V at 1 uA.
     - serious
     - Only static-level gates take L = 1 um. The ring and the plate drivers keep L = 0.35 um, and the ss clock is budgeted from the loaded ring.
     - pending ``sculpt:review:R12`` (osc bench)
   * - R13
     - The n-well under the MOS booster capacitors (about 0.84 pF a phase) is swung by VIN every cycle and was not in the efficiency budget.
     - serious
     - The n-well junction is its own line of the efficiency budget, closed before C and Cb are frozen.
     - pending ``sculpt:review:R13`` (efficiency bench)
   * - R14
     - The kit's rule capm.10 is in neither sign-off deck, and islands wholly inside a MIM unit give about 15 pF of Cb a phase, not 20.
     - serious
     - The project's own layout check covers capm.10, and the rest of Cb comes from MIM stacked over MOS capacitors.
     - ``sculpt/checks/capm.py`` (``make check-capm`` on every cell, ``tests/test_capm_rule.py``) and the gallery fault ``capm_straddle_check``. Pending ``sculpt:review:R14`` stays for the islands, because the kit's older KLayout deck codes capm.10 as any edge of those layers inside capm
   * - R15
     - The booster probe treated Cb as linear, which overstates the early boost.
     - minor
     - The booster probe also models Cb as pfet_01v8_lvt devices.
     - pending ``sculpt:review:R15`` (booster bench with the MOS capacitors)

Cases of the second reading
---------------------------

Each case was tried with the shortest schematic-level simulation that shows it, at ss and -20 C, with the decks in ``study/review/`` (kit models, one thread, run with ``ngspice -b`` in a folder of its own). The figures below come from those runs on 2026-12-24. Each case stands in ``signoff/pending`` until its part is built and meets the rule, and the rules for parts not built yet are written into ``doc/blocks.rst``. The stage now exists (``doc/stage.rst``), and its bench measures case S2 on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - result
     - rule
     - covered by
   * - S1
     - Plate drivers on VIN cannot make 12.5 ns clock edges at ss and -20 C (2 MHz, 5 % of the half period).
     - holds in part
     - A final inverter with an ideal input edge reaches 12.5 ns at about 2,760 um of PMOS per phase with Wn = 0.25·Wp, and never with the ring's Wn = 4·Wp (about 28 ns at any width). Behind a fanout-4 predecessor the plate edge stays at 14 ns or slower at every width tried. The booster probe is repeated with transistor drivers before Cb and the area are frozen, and the driver's gate charge (about 1.5 pC a phase a cycle at the smallest working size) gets a line in the efficiency budget. (``case1_plate_driver.sp``)
     - pending ``sculpt:case:S1``
   * - S2
     - The transfer switches conduct backwards during clock edges that the 5 % rule allows.
     - holds
     - One stage with ideal 0 to 0.9 V clocks at 2 MHz, IN at 0.9 V and OUT held 0.8 V higher moves 2.0 pC a cycle back through MSA and MSB with 12.5 ns edges (net 1.24 pC backwards) and 0.52 pC with 1 ns edges (net 0.05 pC backwards). The stage must turn each CTS off before its pump clock falls, and the stage bench bounds the reverse charge a cycle with the real booster's edges, not only the 5 % edge rule. (``case2_reverse_charge.sp``)
     - row ``stage_reverse_charge`` of the stage bench (at most 0.04 pC a cycle with 10 ns edges, met with switches of 0.42/4.4 um and 0.42/1.4 um at the cost of 200 to 930 kohm of stage output resistance, ``doc/stage.rst``), and pending ``sculpt:case:S2`` for the clock-path fix
   * - S3
     - Nothing measures the 0.3 V junction rule, and no netlist holds the well junctions.
     - holds
     - Magic extracts neither the pocket to deep n-well junction nor the deep n-well to substrate junction. The pump benches add the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` for every pocket and ``diode_ps2dn`` for every deep n-well, and print the worst settled forward bias, with a project row of at most 0.3 V at the nine PVT points. The kit has no model of the pocket, deep n-well and substrate PNP, so injection is bounded by the diode current. (``case3_well_junctions.sp``)
     - pending ``sculpt:case:S3``
   * - S4
     - The booster has no start path from 0 V, and its start-up is missing from the t90 budget.
     - holds
     - A 20 um NMOS precharge switch gated 0 to 0.45 V lifts a 30 pF plate to only 71 mV in 50 us, where a PMOS from VIN reaches 0.405 V in 10.9 us. Every booster plate gets a PMOS start path from VIN that turns off once the plate is boosted, and t90 is taken from 0 V with transistor switches. (``case4_booster_start.sp``)
     - pending ``sculpt:case:S4``
