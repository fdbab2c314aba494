"""Write the xschem schematics of the switch-pair gallery cells."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sculpt.schematic import Sheet  # noqa: E402

SIZES = {  # cell: (total W in um, fingers)
    "sculpt_switch_pair_smallest": (0.42, 1),
    "sculpt_switch_pair": (5, 2),
    "sculpt_switch_pair_largest": (40, 8),
}


def schematic(width, fingers):
    sheet = Sheet("xschem/switch_pairs.py")
    sheet.ports(["IN", "A", "B", "DNW", "VSS"])
    sheet.transistor("MNA", "nfet", "A", "B", "IN", "IN", width, 0.35, fingers)
    sheet.transistor("MNB", "nfet", "B", "A", "IN", "IN", width, 0.35, fingers)
    return sheet.text()


if __name__ == "__main__":
    folder = Path(__file__).parent
    for cell, (width, fingers) in SIZES.items():
        (folder / f"{cell}.sch").write_text(schematic(width, fingers))
