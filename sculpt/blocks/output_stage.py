"""The output stage's extra circuit: the control half of a stage on VOUT, which drives stage 5's transfer switches."""

from sculpt.blocks import stage

PORTS = ["VOUT", "PO1", "PO2", "QO1", "QO2", "CP1", "CP2", "CW1", "CW2", "VSS"]

# The stage's clamps, resets and control capacitors, renamed onto VOUT. Each node drives what PA and QA of a
# following stage drive, so the stage's sizes carry over.
NETS = {"PA": "PO1", "PB": "PO2", "QA": "QO1", "QB": "QO2", "IN": "VOUT"}
NAMES = {"MRA": "MRO1", "MRB": "MRO2", "MQA": "MQO1", "MQB": "MQO2",
         "CPA": "CPO1", "CPB": "CPO2", "CQA": "CQO1", "CQB": "CQO2"}

TRANSISTORS = [(NAMES[name], key, model, *(NETS.get(net, net) for net in nets))
               for name, key, model, *nets in stage.TRANSISTORS if name in NAMES]
CAPACITORS = [(NAMES[name], key, NETS.get(top, top), bottom)
              for name, key, top, bottom in stage.CAPACITORS if name in NAMES]
SIZES = {key: stage.SIZES[key] for key in {row[1] for row in TRANSISTORS + CAPACITORS}}
