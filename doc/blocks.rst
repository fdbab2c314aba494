Blocks not built yet
====================

The rules below come from the design review and hold for the parts when they are built. Each part has its line in ``signoff/pending`` until it exists. The boosted pump clocks of the earlier plan are dropped, so the rules that were written for the booster now bind the line drivers and the VB doubler.

Line drivers and VB doubler
---------------------------

- Every gate of the line drivers and of the VB doubler is driven from VB-level nodes (R1).
- A pump line's pull-up precharge is gated from the opposite control line, which is high only while the line is fully low (R16).
- VB and every bootstrap have a start path from VIN that turns off once they are boosted, so the block starts from 0 V (case S4).
- The pump lines' edges are taken from a transistor-level probe, not from ideal switches, and the drivers bench reruns the stage bench with those edges, overlaps and nestings (case S1, R2).
- Each line is costed at C·V² from its real rail. The stage bench prints the charge each line delivers into one stage a cycle: at tt, 27 C and 2 MHz 0.295 pC on CK1, 0.054 pC on CP1 and 0.038 pC on CW1 (R25, ``doc/stage.rst``).
- A MOS capacitor under a MIM unit is one gate larger than the unit on every side, with its contacts outside, because the project's capm check follows the kit deck's coding of capm.10 (R14, R18).
- CW1 must start to rise as CP1 starts to fall (R27). On ideal lines the stage still forward biases MXPA's drain by up to 0.55 V with that timing (``study/stage/README.md``), so the phase generator's CW timing is settled with the stage bench before it is drawn.

Pump benches
------------

- The startup and efficiency benches add the kit's pocket to deep n-well diode for every pocket and the deep n-well to substrate diode for every deep n-well, because Magic extracts neither, and print the worst settled forward bias of every junction (case S3). The stage bench does this already, from the pocket and deep n-well areas that it reads off the layout by their labels, with the kit's noresistor card of the pocket diode.
- t90 is taken from 0 V on every node with transistor switches in the clock path, so the start sequence is counted (case S4).
