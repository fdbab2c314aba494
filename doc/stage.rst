Pump stage
==========

``sculpt_stage`` is one regular stage of the five-stage pump. The input pair MNA and MNB charges the pumped nodes A and B from IN while their clock is low, and the transfer switches MSA and MSB pass them to OUT while their clock is high. Each transfer switch is driven by its own auxiliary inverter (MXNA with MXPA for MSA, MXNB with MXPB for MSB), whose input is the opposite pumped node, whose low rail is the switch's own pumped node and whose high rail is the same-phase node of the next stage (HA, HB). The gate of a conducting transfer switch therefore sits a full clock amplitude above its source, and no threshold is lost.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - layer
     - meaning
   * - IN
     - met4
     - stage input, OUT of the stage before or VIN for the first stage, on the left edge
   * - OUT
     - met4
     - stage output and the deep n-well, on the right edge
   * - A, B
     - met4
     - pumped nodes, on the drops to the capacitor top plates
   * - HA, HB
     - met4
     - high rails of the auxiliary inverters, A and B of the next stage, on the right edge
   * - CK1, CK2
     - met3
     - bottom plates of CA and CB, on the far edge of each capacitor
   * - VSS
     - met1
     - substrate ring

Devices
-------

Sizes are set once in ``SIZES`` of ``sculpt/blocks/stage.py``. The layout, the schematic (written by ``xschem/stage.py``) and the bench read them from there.

.. list-table::
   :header-rows: 1
   :widths: 22 18 12 12 36

   * - devices
     - kind
     - W (um)
     - L (um)
     - body
   * - MNA, MNB
     - nfet_01v8_lvt
     - 0.42
     - 1.4
     - pocket IN
   * - MSA, MSB
     - nfet_01v8_lvt
     - 0.42
     - 4.4
     - pockets A and B
   * - MXNA, MXNB
     - nfet_01v8_lvt
     - 0.42
     - 0.35
     - pockets A and B
   * - MXPA, MXPB
     - pfet_01v8_lvt
     - 0.42
     - 0.35
     - n-wells at HA and HB
   * - CA, CB
     - cap_mim_m3_1
     - 2 units of 24.84 x 24.84
     -
     - top plate on A or B

The switches are long and narrow on purpose. With complementary clocks a transfer switch is still on when its own node starts to fall, because MXNA only pulls GA down once B has risen a threshold above A near the clock crossing. The charge that flows back in that time is roughly Vphi·t_edge/(8·Ron) for each switch and edge, and the input pair does the same on the other edge. With the 10 ns edges of the stage bench only an on-resistance of several hundred kohm keeps the reverse charge under its row, and that resistance sets the stage's output resistance. The sizing study in ``study/stage/`` holds the sweep and its figures.

Layout
------

The transistors sit in one row below the capacitors. Three p-well pockets (A, IN and B, left to right) share one deep n-well at OUT, separated by n-well walls, and each has its own p+ ring tied to its node. Each pocket is drawn by ``pocket`` of the switch-pair primitive, the same code that the gallery signs off as ``sculpt_switch_pair``. The two PMOS n-wells follow on the right, each in its own n+ ring at HA or HB, 4.6 um from the deep n-well edge (nwell.7). A substrate ring at VSS closes the row.

Every net leaves its pocket or well on a met3 riser to its own met4 track in a channel above the row, and a riser that crosses its own ring ties to it there. The tracks of A and B come last, so that their drops to the capacitors cross no other track. CA and CB are ``mim_array`` cells of one column, turned so that their top-plate bus faces the tracks, with the bottom-plate sheets carrying CK1 and CK2 on the far side.

No transistor or deep n-well sits under the capacitors. The area under the pump units is where the booster's MOS capacitor islands go (the plan's Budgets section), and the kit rule capm.10 keeps an island wholly inside one unit. The kit's older KLayout deck codes capm.10 more strictly, as any edge of those layers inside capm, so until that reading is settled (R14 in the design review) nothing of the stage is placed under its own capacitors either. The project's capm check runs on every cell with capm in ``make test``.

Results
-------

The stage bench (``sculpt/benches/stage.py``) runs two extracted stages in series, the second one's A and B giving the first one's HA and HB, on complementary ideal 0 to 0.9 V clocks at 2.5 MHz with 10 ns edges and IN at 0.45 V. It holds OUT at several levels, measures the mean current over whole settled cycles and interpolates to 1 uA. C and Cs come from a small-signal run of node A, and the reverse charge is the backward part of the current through the transfer switches and the input pair, integrated over whole cycles. The junction figure is the largest forward bias over the settled cycles of every pn junction whose two sides are nodes of the stage (pockets to the deep n-well, drains in their pockets and wells).

The figures below come from ``signoff run signoff/pump5.toml -v -j 2`` on 2026-12-24, on Magic's extracted netlist of the layout (area 4049 um2). Of the four stage rows, three are met at every point: gain at least 0.5 V, Cs/C at most 0.04 and reverse charge at most 0.04 pC a cycle. The fourth, a forward bias of at most 0.3 V on every junction between two nodes of the stage (the plan's junction rule), is missed at ss and 85 C with 0.329 V, where node A peaks above OUT at the start of its transfer phase, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - PVT
     - gain (V)
     - rout (kohm)
     - C (pF)
     - Cs (fF)
     - Cs/C
     - reverse (pC)
     - junction (V)
   * - ss, -20 C
     - 0.621
     - 607
     - 2.918
     - 43.9
     - 0.0151
     - 0.0186
     - 0.248
   * - ss, 27 C
     - 0.577
     - 790
     - 2.918
     - 43.9
     - 0.0150
     - 0.0165
     - 0.285
   * - ss, 85 C
     - 0.527
     - 926
     - 2.918
     - 43.9
     - 0.0150
     - 0.0150
     - 0.329
   * - tt, -20 C
     - 0.686
     - 268
     - 2.610
     - 43.9
     - 0.0168
     - 0.0288
     - 0.187
   * - tt, 27 C
     - 0.658
     - 312
     - 2.610
     - 43.1
     - 0.0165
     - 0.0261
     - 0.211
   * - tt, 85 C
     - 0.624
     - 383
     - 2.610
     - 43.9
     - 0.0168
     - 0.0242
     - 0.240
   * - ff, -20 C
     - 0.711
     - 203
     - 2.318
     - 43.0
     - 0.0185
     - 0.0382
     - 0.165
   * - ff, 27 C
     - 0.690
     - 237
     - 2.318
     - 43.0
     - 0.0185
     - 0.0354
     - 0.183
   * - ff, 85 C
     - 0.665
     - 273
     - 2.318
     - 43.9
     - 0.0189
     - 0.0335
     - 0.206

C follows the kit's capacitance corners (high at ss, low at ff). It also holds about 0.11 pF of met4 over met3 that Magic's extraction counts between the plates although capm lies between them, so the drawn 2.50 pF reads 2.61 pF at tt. Cs is wiring, junctions and gates on A. It was compared once with a hand sum of the extracted capacitors on A (32.8 fF) and the devices' junction and gate capacitance from the kit's model values, using ``hand_cs`` and ``wiring_on`` of ``tests/test_stage_bench.py`` on the extracted netlist of the same run: 44.8 fF by hand against 43.1 fF from the bench at tt and 27 C. The unit test repeats the comparison on the schematic, with bounds that catch a factor of 2.

Limits of this stage
--------------------

The sizes meet the stage rows at the cost of output resistance. Rout is 200 to 930 kohm, against 50 to 60 kohm with 1 um switches at L = 0.35 um and 80 kohm for an ideal stage (1/(2·f·C)). In the sizing study, five such stages from 0 V on ideal clocks with 20 pF and 1 uA on the output reach only 1.98 V at 50 us and 3.71 V at 200 us at ss and -20 C, so rise_90 would miss by about three times. With 1 um switches the same chain settles within 50 us, but its reverse charge is 0.39 to 0.64 pC a cycle, as much as the load charge itself, and efficiency_peak would be lost. Sizing alone cannot meet both, because the reverse charge scales with the clock edge and the transfer time does not. The way out is in the clock path (case S2 in the design review): faster edges from the booster, or auxiliary inverters driven from earlier phases. Until then the stage stays at the sizes above, and ``signoff/pending`` carries the conflict.

The extracted netlist holds no pocket to deep n-well or deep n-well to substrate junction, because Magic extracts neither (case S3). The transfer switch's own source junction is in the device model, so its forward bias is simulated.
