Design review
=============

The block plan was read by reviewers who had no part in it, once for the first plan (R1 to R11), once more after the booster moved to MOS capacitors (R12 to R15), and three more times as the plan moved to four-phase clocking (R16 to R19), to a two-mode oscillator (R20 to R24) and to pump lines at VIN with every gate driven from control nodes at VB (R25 to R27). A second reading of the plan found the cases S1 to S4. The boosted pump clocks of R1 to R15 have since been dropped, and their rules now bind the line drivers and the VB doubler. Each row below gives the failing case, the change it brought and what covers it now. A row whose test or run does not exist yet names its line in ``signoff/pending``, where it stays until the test or run is built.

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
     - the line drivers on the schematic (``doc/drivers.rst``): every pull-down and control line is driven from VB, and each pump line's NMOS pull-up has its gate kicked from VIN to about VIN + 0.9·VB. The block study (``study/block/README.md``, runs tagged ``_v2`` on 2026-12-24) swings both pump lines to 0.454 to 0.455 V with edges under 1 ns under the full pump load at ss and -20 C, tt and ff and 85 C. The drivers bench in sign-off comes with the drivers' layout (pending ``sculpt:cell:sculpt_drivers``)
   * - R2
     - A gap with both clocks low lets every CTS conduct backwards from its output (about 1.2 pC a gap at stage 3, tt, no load, against 0.07 pC of load charge a cycle). An overlap turns MNA and MNB on together.
     - serious
     - CK1 and CK2 are complementary and cross near Vphi/2, with skew and edges within 5 % of the half period at every corner. The stage bench prints the reverse charge per cycle.
     - rows ``stage_reverse_charge`` and ``stage_reverse_charge_8mhz`` of the stage bench in ``signoff/pump5.toml`` (reverse charge a cycle on ideal lines at 2 and 8 MHz), the block study's timing rules at the lines under the full pump load (runs tagged ``_v2``), and pending ``sculpt:review:R2`` for the drivers bench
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
     - rows ``stage_cs_ratio`` and ``stage_cs_ratio_8mhz`` of the stage bench in ``signoff/pump5.toml`` (Cs/C of the extracted stage, 0.021 to 0.023), and pending ``sculpt:review:R5`` for the efficiency bench
   * - R6
     - Restoring 2.5 pC in 167 ns takes about 124 um of booster switch a phase at ss, and its gates draw a quarter of the input at tt.
     - serious
     - Boosted gate drives shrink the switches, precharge uses the whole half period, and the switches have their own lines in the area and efficiency budgets.
     - the block study's losses at tt (runs tagged ``_v2``): the 9 um pull-ups cost 0.32 uW in kicks, 0.25 uW of leak and 0.73 uW of drop at the 3 uA peak, and their gate restore nothing measurable. The drivers are estimated at 1,600 um2 against 800 (pending ``sculpt:study:drivers_area``)
   * - R7
     - At fs and 85 C a pfet_01v8_lvt of L = 0.35 um leaks 333 nA/um at Vsg = 0, more than an nfet_01v8_lvt carries at Vgs = 0.45 V, so static VIN logic loses its levels.
     - serious
     - Static gates on VIN draw their PMOS at L = 1 um and VIN logic has no series NMOS. The osc bench runs at sf and fs in the crossing runs.
     - the start ring and its divider keep full swing at fs and sf at -20 and 85 C in the crossing runs of the clock study (``study/clock/osc.py --points crossings``, 2026-12-24, ``doc/runs.md``), with static VIN gates at L = 1 um. Pending ``sculpt:review:R7`` for the osc bench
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
     - the clock study's thirteen-point run (``study/clock/osc.py --points thirteen``, 2026-12-24): the start ring at L = 0.35 um runs at 0.50 MHz loaded at ss and -20 C and swings 0.44 to 0.52 V at every point
   * - R13
     - The n-well under the MOS booster capacitors (about 0.84 pF a phase) is swung by VIN every cycle and was not in the efficiency budget.
     - serious
     - The n-well junction is its own line of the efficiency budget, closed before C and Cb are frozen.
     - pending ``sculpt:review:R13`` (efficiency bench)
   * - R14
     - The kit's rule capm.10 is in neither sign-off deck, and islands wholly inside a MIM unit give about 15 pF of Cb a phase, not 20.
     - serious
     - The project's own layout check covers capm.10, and the rest of Cb comes from MIM stacked over MOS capacitors.
     - ``sculpt/checks/capm.py`` (``make check-capm`` on every cell, ``tests/test_capm_rule.py``), which now codes capm.10 as the kit's KLayout deck does (any edge inside capm), and the gallery fault ``capm_straddle_check``. Pending ``sculpt:review:R14`` stays until the VB doubler places its MOS capacitors under the MIM
   * - R15
     - The booster probe treated Cb as linear, which overstates the early boost.
     - minor
     - The booster probe also models Cb as pfet_01v8_lvt devices.
     - pending ``sculpt:review:R15`` (the VB doubler's MOS capacitors)

Cases of the second reading
---------------------------

Each case was tried with the shortest schematic-level simulation that shows it, at ss and -20 C, with the decks in ``study/review/`` (kit models, one thread, run with ``ngspice -b`` in a folder of its own). The figures below come from those runs on 2026-12-24. Each case stands in ``signoff/pending`` until its part is built and meets the rule, and the rules for parts not built yet are written into ``doc/blocks.rst``. The stage now exists in its four-phase form (``doc/stage.rst``), and its bench measures cases S2 and S3 on the extracted layout.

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
     - the pump lines' drivers are NMOS from VIN with kicked gates and NMOS to VSS, not inverters on VIN. At ss and -20 C their edges are 0.72 to 0.84 ns with the running clock under the full pump load (block study, run ``running_ss-20_1ua_v2``)
   * - S2
     - The transfer switches conduct backwards during clock edges that the 5 % rule allows.
     - holds
     - One stage with ideal 0 to 0.9 V clocks at 2 MHz, IN at 0.9 V and OUT held 0.8 V higher moves 2.0 pC a cycle back through MSA and MSB with 12.5 ns edges (net 1.24 pC backwards) and 0.52 pC with 1 ns edges (net 0.05 pC backwards). The stage must turn each CTS off before its pump clock falls, and the stage bench bounds the reverse charge a cycle with the real booster's edges, not only the 5 % edge rule. (``case2_reverse_charge.sp``)
     - rows ``stage_reverse_charge`` and ``stage_reverse_charge_8mhz`` of the stage bench in ``signoff/pump5.toml``. The stage now turns every switch off before its node moves (overlapping pump lines, nested control pulses), and moves 0.0073 to 0.0090 pC a cycle backwards at both ends of the band with 3.5 um switches (``doc/stage.rst``). The real line edges are benched with the line drivers (pending ``sculpt:review:R2``)
   * - S3
     - Nothing measures the 0.3 V junction rule, and no netlist holds the well junctions.
     - holds
     - Magic extracts neither the pocket to deep n-well junction nor the deep n-well to substrate junction. The pump benches add the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` for every pocket and ``diode_ps2dn`` for every deep n-well, and print the worst settled forward bias, with a project row of at most 0.3 V at the nine PVT points. The kit has no model of the pocket, deep n-well and substrate PNP, so injection is bounded by the diode current. (``case3_well_junctions.sp``)
     - rows ``stage_junction`` and ``stage_junction_8mhz`` of the stage bench, which adds both diodes from the layout's areas and perimeters, and pending ``sculpt:case:S3`` for the whole-pump benches
   * - S4
     - The booster has no start path from 0 V, and its start-up is missing from the t90 budget.
     - holds
     - A 20 um NMOS precharge switch gated 0 to 0.45 V lifts a 30 pF plate to only 71 mV in 50 us, where a PMOS from VIN reaches 0.405 V in 10.9 us. Every booster plate gets a PMOS start path from VIN that turns off once the plate is boosted, and t90 is taken from 0 V with transistor switches. (``case4_booster_start.sp``)
     - the whole block starts from 0 V at ss and -20 C with transistor switches throughout and reaches 2.391 V (block study, run ``running_ss-20_1ua_v2``). The drivers' restore nodes start from their control-line kicks and their rail opens with DET. t90 is 64.7 us from 0 V, pending with ``pump5:spec:rise_90`` and ``sculpt:study:block_start_time``

Findings of the later reviews
-----------------------------

Each finding below was raised against the plan as it then stood. The figures in the last column come from ``signoff run signoff/pump5.toml -v -j 6`` on 2026-12-24, ``study/stage/README.md``, the clock study (``study/clock/README.md``) and the block study (``study/block/README.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - A booster precharge switch gated from the other phase is on in every overlap and returns about 17 pC to VIN.
     - serious
     - A pump line's precharge is gated from the opposite control line, which is high only while the line is fully low.
     - each pull-up gate is topped up to VIN through a switch gated from a node that the other control line lifts, so the restore is off in every overlap (``doc/drivers.rst``). The block study measures the restore's supply at 0.000 uW at every point (runs tagged ``_v2``)
   * - R17
     - A ring on VIN runs near 18 MHz at tt, where transfers do not settle and the efficiency budget is optimistic.
     - serious
     - The running clock is held between 2 and 8 MHz, and the stage is sized and benched at both ends.
     - the stage rows at 2 and 8 MHz in ``signoff/pump5.toml``. ``stage_transfer_settling_8mhz`` is missed with 2.44 time constants at ss and 85 C (pending), and 3.98 at 7 MHz. The clock study's thirteen-point run gives 2.43 to 5.62 MHz from the run ring wherever the sequence completes. The block study gives 3.61 MHz at ss and -20 C, 5.04 MHz at tt and 4.38 MHz at ff and 85 C. Pending ``sculpt:review:R17`` because the sequence does not complete at sf and -20 C and fs and 85 C
   * - R18
     - The area row is spent before the clock path, and the kit's deck codes capm.10 as any edge inside capm.
     - serious
     - Each cell has an area budget, and the project follows the deck's coding of capm.10.
     - ``stage_area`` (4,085 um2 against 4,200), ``sculpt/checks/capm.py`` in the deck's coding with ``tests/test_capm_rule.py``, and pending ``pump5:spec:area`` for the block
   * - R19
     - A small CO1 and CO2 leave MSA_5 at about 0.8 of the control swing.
     - serious
     - The output stage's control capacitors are at least ten times their node's load.
     - pending ``sculpt:review:R19``. The regular stage's control nodes reach 0.868 of VB at ff and 85 C with CPA at 0.30 pF (pending ``pump5:spec:stage_control_swing``)
   * - R20
     - Fanout-4 buffers on 0.45 V lose the start clock within three stages.
     - serious
     - A balanced start ring of 5 to 7 stages, a duty-cycle restore and buffers of fanout 2 at most.
     - the clock study's thirteen-point run: seven balanced stages, a divide-by-two in place of the restorer and buffers of fanout 2 at most bring full-swing start phases (0.452 to 0.463 V high) to the plate drivers at every point
   * - R21
     - The start ring is too fast for the four-phase sequence at eight of nine points.
     - serious
     - In start mode the start ring clocks only the VB doubler, and the phase generator waits for VB.
     - the clock study's thirteen-point run: every line stays low until RUN, and the start ring clocks only the doubler. The osc bench itself is pending with ``osc_start``
   * - R22
     - A plain inverter on VIN hands over at VB = 0.30 V, where the VB ring does not run.
     - serious
     - VB is good above VIN + 0.35 V, detected ratioed to VIN with hysteresis, and the VB ring is taken after a fixed count of cycles.
     - the detector and the four-cycle count are drawn and run in the clock study. With the real drivers on a rail that DET opens, the block on nominal devices hands over at ff and 85 C at 1.2 us and holds VB at 0.710 V (block study, run ``running_ff85_1ua_v2``), where the clock study's 2 uA sink made it cycle between modes. Under the kit's mismatch models it cycles between modes there (pending ``sculpt:study:clock_handover``)
   * - R23
     - The VB ring holds the band only at an ideal 0.9 V.
     - serious
     - The VB ring is sized for its lowest VB, at least 2.8 MHz at ss and -20 C with VB at 0.80 V.
     - the clock study with VB held at 0.80 V (``study/clock/osc.py --points thirteen --vb 0.8``, 2026-12-24) gives 2.89 MHz at ss and -20 C, and 2.38 to 5.65 MHz over the thirteen points. On the doubler's own VB with the clock study's 2 uA sink it settled at 0.774 V at ss and -20 C and ran at 2.43 MHz. With the real drivers in the block study VB settles at 0.840 V there and the clock runs at 3.61 MHz (run ``running_ss-20_1ua_v2``)
   * - R24
     - The VB ring's supply current is missing from the efficiency budget.
     - serious
     - The ring's current is a line of the budget at its cost from VIN.
     - the block study's losses at tt (runs tagged ``_v2``): the run ring costs 0.53 uW, the phase generator 1.04 uW and the detector and counter 0.07 uW from VIN on the 5.04 MHz clock, each at 2·VIN a coulomb of VB, with the doubler's own 0.76 uW beside them. The efficiency bench is pending with ``pump5:spec:efficiency_peak``
   * - R25
     - Ideal line sources take half of CV² back on every falling edge and hide the cost of the lines.
     - serious
     - Every line is costed at C·V² from its real rail, through the doubler for VB.
     - the block study costs every line from its real rail: the pump lines through their pull-ups from VIN, the control lines, kicks and pull-downs from VB at 2·VIN a coulomb, and the doubler's own loss apart. The whole block on its schematics peaks at 45.6 % at tt (runs tagged ``_v2``). With the extracted stage in place of the schematic stages it falls short of 45 % there, a case seen failing (pending ``pump5:spec:efficiency_peak``), and the clock path takes 4.82 uW of the 13.26 uW in at the peak (pending ``sculpt:study:block_clock_path``)
   * - R26
     - A weak output-stage auxiliary device only costs stage 5's gain, which the margin of vout_1ua covers.
     - serious
     - The fault candidates include oversized devices, simulated with the real extra circuit, and a missed fault stays listed.
     - pending ``sculpt:review:R26`` and ``sculpt:fault:output_aux_missized``
   * - R27
     - MXPA's drain to n-well junction is forward biased by 0.34 V at ss and -20 C as CP1 falls.
     - moderate
     - CW1 starts to rise as CP1 starts to fall, so that MXNA takes GA before MXPA lets it go.
     - rows ``stage_junction`` and ``stage_junction_8mhz``, which bench that timing and miss with 0.492 V and 0.554 V on V(GA) - V(HA) at ss and -20 C. QA cannot rise while PA is high, because MQA resets it, so MXNA still takes GA late. CW1 leading CP1's fall by half a ramp gave 0.283 V with a long reset but cost the control swing (``study/stage/README.md``). Pending ``pump5:spec:stage_junction``
