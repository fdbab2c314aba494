Line drivers
============

``sculpt_drivers`` puts the phase generator's six signals on the pump's lines. The two pump lines swing 0 to VIN and carry the pump's whole input charge, all of it from VIN through NMOS pull-ups. The four control lines swing 0 to VB and are driven by short inverter chains. The cell exists as a schematic only (``xschem/sculpt_drivers.sch``, written by ``xschem/drivers.py`` from the device table in ``sculpt/blocks/drivers.py``). The output stage's extra circuit, ``sculpt_output_stage``, is a schematic of the same kind (``xschem/sculpt_output_stage.sch``). The figures quoted here come from the block study (``study/block/README.md``), which runs both schematics with the oscillator, five schematic stages and the extra circuit from VIN to VOUT.

Pump lines
----------

Each pump line has an NMOS pull-up from VIN and an NMOS pull-down to VSS. No PMOS from VIN carries the line's charge, because a pfet with 0.45 V of drive passes only about 0.15 uA per um at ss and -20 C.

- The pull-up (9 um at L = 0.35 um, two fingers) sits in a pocket of its own with its body on the line, so it has no body effect at the top of the edge.
- Its gate rests at VIN and is kicked by a 0.25 pF MIM capacitor from a VB-level pulse, which lifts it to about VIN + 0.9·VB. The line reaches VIN with the pull-up still at about 0.7 V of drive. The pull-up's own gate capacitance cannot do the kick, because the line takes only a few fC on its edge while its nodes float.
- The gate is topped up to VIN while the other line's control pulse is high, which happens only while this line is fully low. An NMOS restore switch does it, gated from a small node ``u_h`` that the other control line lifts from VIN to about VIN + VB through 50 fF. The two ``u_h`` nodes reset each other to VIN like the control pair of a stage. A restore switch gated from the other pump line would pull the kicked gate back to VIN in every overlap, when both lines are high.
- The pull-down (8 um, two fingers) is gated from VB.
- A cross-coupled pair of NORs keeps the kick and the pull-down's gate apart. The kick rises only once the pull-down's gate is low, and the pull-down's gate rises only once the kick is low, each through the other's two-inverter buffer.

The gate that rests at VIN leaves the pull-up at 0.45 V of drive while its line is low. That leak runs from VIN through both devices to VSS for half of every cycle, and it is a line of the efficiency budget of its own (0.25 uW at tt at the efficiency peak). Resting the gate lower costs kick amplitude at ss and -20 C, where the drive matters most, and discharging the gate every cycle costs (0.25 pF + Cg)·VIN² a cycle, which is more at tt. The width trades this leak against the drop across the pull-up at the peak load: at 3 uA and tt, 9 um pull-ups lose 0.98 uW in drop and leak together, where 6 um pull-ups (with the oscillator's earlier outputs) lost 1.09 uW.

Control lines
-------------

Each control line is driven by two inverters (0.84/1.68 um, then 1.5/4.5 um) from its phase-generator signal. The CP and CW chains are alike, so the relation the phase generator makes between CW and CP (CW falls first and starts to rise as CP starts to fall) reaches the lines.

Rail
----

All of the drivers' logic runs on a rail ``k_vl`` behind a header of three 10/1 um pfets, which is off while DET is low. In start mode every output then sinks to VSS with the rail, so the lines idle low, and the drivers draw nothing from VB while the start doubler is still making it. The rail has 0.5 pF of MIM decoupling. The logic's pfets are drawn at L = 0.5 um. At L = 0.35 um the drivers' off pfets drew about 4 uA from VB at ff and 85 C in the stand-in runs, more than the oscillator's doubler delivers there.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - level
     - meaning
   * - VIN
     - 0.45 V
     - source of the pump lines' charge and of the pull-up gates' rest level
   * - VB
     - about 0.8 V
     - the oscillator's doubled rail, for the logic through the header
   * - DET
     - VB logic
     - the oscillator's VB-good signal, which opens the header
   * - K1, K2, P1, P2, W1, W2
     - VB logic
     - the phase generator's outputs (the oscillator's CK1 to CW2), high where their line is to be high
   * - CK1, CK2
     - 0 to VIN
     - pump lines, to the bottom plates of CA and CB
   * - CP1, CP2, CW1, CW2
     - 0 to VB
     - control lines, to the bottom plates of the control capacitors
   * - VSS
     - 0 V
     - ground

Output stage's extra circuit
----------------------------

``sculpt_output_stage`` is the control half of a stage on VOUT (MRO1, MRO2, MQO1 and MQO2 with CPO1, CPO2, CQO1 and CQO2). Its nodes PO1, PO2, QO1 and QO2 drive stage 5's HA, HB, XA and XB, so each carries what the control nodes of a following stage carry, and the stage's control sizes are used (0.42/0.35 um clamps, 0.42/1 um resets, 12 and 9 um MIM units). Its layout and the extra bench are not built yet.
