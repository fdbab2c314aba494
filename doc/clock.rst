Two-mode oscillator
===================

``sculpt_ring_osc`` makes the pump's six line signals from VIN alone. It starts on a short-channel ring on VIN that clocks only a doubler making VB, hands over to a long-channel ring on VB once VB is good, and runs the phase generator on VB. The cell exists as a schematic only (``xschem/sculpt_ring_osc.sch``, written by ``xschem/ring_osc.py`` from the device tables in ``sculpt/blocks/ring_osc.py``). Its layout and the osc bench come later. The line drivers that take its six outputs are in ``doc/drivers.rst``. The figures quoted here are from the clock study (``study/clock/README.md``) on the netlist of that schematic.

Start mode
----------

Every node starts at 0 V when VIN steps up, and RUN is low.

- The start ring has seven inverting stages on a rail behind a 64 um pfet header. Its nfets are ten times as wide as its pfets (5 and 0.5 um at L = 0.35 um), because at 0.45 V the pfet carries between 0.5 and 660 times the nfet's current per um over the thirteen PVT points and the low level at fs and 85 C needs the strong nfet. The first stage is a NOR held low until a small capacitor has charged, so the ring starts from an alternating state even when VIN ramps slowly.
- A toggle flip-flop on VIN divides the ring's clock by two. Its two outputs are then high for one ring period each, whatever the ring's duty cycle, and the start phases are equal.
- Each phase passes a NOR whose second input is the other phase taken at the plate driver's input, then four buffers with a fanout of 2 at most. The gap with both phases low is therefore made after all buffer skew.
- The start doubler has two cross-coupled stages in opposite phase. The first (2 pF flying capacitors, 60 um input nfets) lifts an intermediate node, the second (0.45 of the first) aims at 3·VIN, so VB passes the detector's level on the steep part of its rise. Each top node has a start path of its own, a diode-connected pfet from the stage input. The input nfets sit in isolated p-wells with the body on the source, because with the body at VSS VB stalled at 0.71 V at ss and -20 C.
- A transmission gate (pfet on RUN, nfet on RUNB) joins the start doubler to VB and opens in run mode.
- The 1 pF reservoir has its bottom plate on VIN, so the VIN step lifts VB and the start doubler only has to charge the reservoir to VB - VIN.
- Nothing else draws from VB in start mode. The phase generator runs on a rail behind four 10/1 um pfet headers, and the run doubler's kick and pull-up inverters behind two of 4/1 um, all off while DET is low. The idle lines, D1 and D2 then sink to VSS with their rails. Before the headers, the idle VB logic leaked 3.9 uA at ff and 85 C with VB at 0.40 V, more than the start doubler makes there.

Hand-over
---------

- The detector compares a pfet with VB - VIN across it with one that has VIN across it, eight times weaker, through an nfet mirror. Both have their bodies on their sources, so the trip level follows 2·VIN less nUt·ln 8 rather than the pfet threshold. Seven more sense units join once DET is high, which gives the hysteresis.
- DET enables the VB ring, whose first stage is a NAND with DET, powers the phase generator's rail, and starts the run doubler and its phases D1 and D2, so the run doubler already carries VB through the count.
- Four flip-flops clocked by the VB ring give RUN after four full-swing cycles with DET high, and a fifth gives the second enable half a cycle later. DET low resets all five. RUN starts the phase generator at a point of the ring cycle where CK1, CP1, CW2 and D2 are low, and the second enable where their partners are low, which is meant to start every line with a whole pulse. RUN's hold capacitor (below) slows RUN's edge so much that the first pulses are still cut short, so a fast copy of RUN for the phase generator is the next change.
- RUN stops the start ring through its header and parks the start phases low. It gates the wide header, whose channel couples RUN up with VIN while VB is still too low for the counter to hold it, so a 0.3 pF capacitor and a clamp from RUNB keep RUN low until the counter drives it. The capacitor is charged from VB at the hand-over, so it is kept small (1 pF took VB from 0.84 to 0.47 V at ss and -20 C).

Run mode
--------

- The VB ring has three stages of nfet 0.42/4.6 and pfet 1.5/4.6. It is sized for its lowest VB, at least 2.8 MHz at ss and -20 C with VB at 0.80 V.
- The phase generator takes the overlap from two ring nodes one stage apart, so the overlap is one ring stage delay at every corner. Inverter chains at L = 2.2 um and 1.5 um make the nesting delays. CW is a NOR of CP and an early tap, so it falls before CP rises and cannot rise before CP has started to fall.
- The run doubler has two 8 pF flying capacitors. Its input nfets' gates are bootstrapped to VIN + VB, its output pfets (10/0.5 um) are driven 0/VB, and its plates' pull-ups have their gates kicked below ground. Its top nodes are precharged to VIN until DET. D1 and D2 are made from one ring tap and its nesting delay, so the gap in which only the reservoir carries VB is one short delay.
- The counter, the detector and the ring's enable devices use L = 1 um, because an lvt pfet at L = 0.35 um leaks about 30 times more at 85 C.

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
     - supply from the thermoelectric source
   * - VB
     - 0 to about 0.9 V
     - doubler output, the rail of the run mode and of the control-line drivers
   * - CK1, CK2
     - VB logic
     - pump-line signals, overlapping
   * - CP1, CP2
     - VB logic
     - control pulses, nested inside the other pump line's low phase
   * - CW1, CW2
     - VB logic
     - complements of CP1 and CP2
   * - DET
     - VB logic
     - high once VB is good, which opens the line drivers' rail
   * - VSS
     - 0 V
     - ground and substrate

DET, RUN, RUNB, D1 and D2 are internal nets. Every line is low in start mode.

Timing rules
------------

The rules are checked on the logic outputs, at 10 % and 90 % of VB, by ``sculpt.benches.clock``. The drivers that put the lines on the plates come later, so the pump-line edge is taken from its budget.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - rule
     - requirement
     - bound
   * - overlap
     - both CK1 and CK2 above 90 % at every transition
     - at least 15 ns, the pump-line edge budget at ss and -20 C
   * - nest_before, nest_after
     - CP1 passes 10 % rising after CK2 is below 10 %, and is below 10 % before CK2 rises past 10 %; CP2 likewise against CK1
     - at least 5 ns each, the stage bench's 8 MHz margin
   * - cw_lead
     - CW1 below 10 % no later than CP1 passes 10 % rising
     - at least 0 ns
   * - cw_early, cw_late
     - CW1 passes 10 % rising after CP1 falls past 90 %, and at most 5 ns after
     - 0 to 5 ns
   * - pulse
     - CP1 and CP2 above 90 %
     - at least 17.5 ns, the stage bench's 8 MHz pulse, in which refill settles in 3.12 time constants
   * - clock
     - running frequency
     - 2 to 8 MHz at every corner and crossing

Figures
-------

The clock study (``study/clock/README.md``) ran the whole sequence from 0 V at the nine PVT points and the four crossings on 2026-12-24. It completes at ten of the thirteen, where VB settles at 0.774 to 0.805 V, the clock runs at 2.43 to 5.62 MHz and every timing rule holds. It does not complete at ff and 85 C, sf and -20 C and fs and 85 C, RUN rises only 36.3 us after VIN at ss and -20 C, and the first pulses after RUN are cut short. The cell is estimated at 22,700 um2 and its VB part costs 3.1 uW from VIN at tt. Each of these is a line of ``signoff/pending``.
