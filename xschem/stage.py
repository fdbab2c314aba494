"""Write the xschem schematic of the pump stage from the sizes its layout is drawn at."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sculpt.blocks.stage import CAPACITORS, PORTS, SIZES, TRANSISTORS  # noqa: E402
from sculpt.schematic import table_sheet  # noqa: E402

CELL = "sculpt_stage"


def schematic(sizes=SIZES):
    return table_sheet("xschem/stage.py", "SIZES in sculpt/blocks/stage.py", PORTS, TRANSISTORS, CAPACITORS, sizes)


if __name__ == "__main__":
    (Path(__file__).parent / f"{CELL}.sch").write_text(schematic())
