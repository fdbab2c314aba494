"""Write the xschem schematics of the inverter-chain gallery cells."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sculpt.primitives.inverter_chain import PORTS, stage_sizes  # noqa: E402
from sculpt.schematic import Sheet  # noqa: E402

SIZES = {  # cell: stages, first nfet W, first pfet W, fanout, pfet L
    "sculpt_inverter_chain_smallest": (2, 0.42, 0.42, 2, 0.35),
    "sculpt_inverter_chain": (3, 0.42, 1.0, 4, 0.35),
    "sculpt_inverter_chain_largest": (4, 0.5, 1.5, 4, 1.0),
}


def nets(stages):
    """Each stage's input and output: IN, OUT1, OUT2, ... OUT."""
    outputs = [f"OUT{index}" for index in range(1, stages)] + ["OUT"]
    return list(zip(["IN"] + outputs[:-1], outputs))


def schematic(stages, wn, wp, fanout, lp):
    sheet = Sheet("xschem/inverter_chains.py")
    sheet.ports(PORTS)
    for index, (size, (gate, drain)) in enumerate(zip(stage_sizes(stages, wn, wp, fanout, lp), nets(stages)), start=1):
        sheet.transistor(f"MN{index}", "nfet", drain, gate, "VSS", "VSS", size.width("nfet"), size.nfet["l"],
                         size.nfet["nf"])
        sheet.transistor(f"MP{index}", "pfet", drain, gate, "VDD", "VDD", size.width("pfet"), size.pfet["l"],
                         size.pfet["nf"])
    return sheet.text()


if __name__ == "__main__":
    folder = Path(__file__).parent
    for cell, sizes in SIZES.items():
        (folder / f"{cell}.sch").write_text(schematic(*sizes))
