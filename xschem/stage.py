"""Write the xschem schematic of the pump stage from the sizes its layout is drawn at."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sculpt.blocks.stage import CAPACITORS, PORTS, SIZES, TRANSISTORS  # noqa: E402
from sculpt.schematic import Sheet  # noqa: E402

CELL = "sculpt_stage"


def schematic(sizes=SIZES):
    sheet = Sheet("xschem/stage.py", "SIZES in sculpt/blocks/stage.py")
    sheet.ports(PORTS)
    for name, key, model, drain, gate, source, body in TRANSISTORS:
        size = sizes[key]
        sheet.transistor(name, model, drain, gate, source, body, size["w"] * size["nf"], size["l"], size["nf"])
    for name, key, top, bottom in CAPACITORS:
        size = sizes[key]
        for unit in range(1, size["units"] + 1):
            sheet.capacitor(f"{name}{unit}", top, bottom, size["side"])
    return sheet.text()


if __name__ == "__main__":
    (Path(__file__).parent / f"{CELL}.sch").write_text(schematic())
