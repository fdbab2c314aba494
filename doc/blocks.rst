Blocks not built yet
====================

The rules below come from the design review and hold for the parts when they are built. Each part has its line in ``signoff/pending`` until it exists. The boosted pump clocks of the earlier plan are dropped, so the rules that were written for the booster now bind the line drivers and the VB doubler.

VB doubler and the drivers' layout
----------------------------------

The line drivers are drawn on the schematic (``doc/drivers.rst``), with every gate driven from VB-level nodes or kicked above them (R1) and each pull-up's gate topped up only while the other control line is high (R16). Their layout, the drivers bench and the VB doubler's MOS capacitors are still to come.

- The drivers bench reruns the stage bench with the lines' real edges, overlaps and nestings (case S1, R2). The block study measures them on the schematic (``study/block/README.md``).
- A MOS capacitor under a MIM unit is one gate larger than the unit on every side, with its contacts outside, because the project's capm check follows the kit deck's coding of capm.10 (R14, R18).
- CW1 must start to rise as CP1 starts to fall (R27). On ideal lines the stage still forward biases MXPA's drain by up to 0.55 V with that timing (``study/stage/README.md``), so the phase generator's CW timing is settled with the stage bench.

Pump benches
------------

- The startup and efficiency benches add the kit's pocket to deep n-well diode for every pocket and the deep n-well to substrate diode for every deep n-well, because Magic extracts neither, and print the worst settled forward bias of every junction (case S3). The stage bench does this already, from the pocket and deep n-well areas that it reads off the layout by their labels, with the kit's noresistor card of the pocket diode.
- t90 is taken from 0 V on every node with transistor switches in the clock path, so the start sequence is counted (case S4).
