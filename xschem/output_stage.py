"""Write the xschem schematic of the output stage's extra circuit from the tables in sculpt/blocks/output_stage.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sculpt.blocks.output_stage import CAPACITORS, PORTS, SIZES, TRANSISTORS  # noqa: E402
from sculpt.schematic import table_sheet  # noqa: E402

CELL = "sculpt_output_stage"


def schematic(sizes=SIZES):
    return table_sheet("xschem/output_stage.py", "the tables in sculpt/blocks/output_stage.py", PORTS, TRANSISTORS,
                       CAPACITORS, sizes)


if __name__ == "__main__":
    (Path(__file__).parent / f"{CELL}.sch").write_text(schematic())
