"""Write the xschem schematics of the MIM-array gallery cells."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sculpt.schematic import Sheet  # noqa: E402

SIZES = {  # cell: (unit side in um, units)
    "sculpt_mim_array_smallest": (2.0, 1),
    "sculpt_mim_array": (24.84, 2),
    "sculpt_mim_array_largest": (30.0, 16),
}


def schematic(side, units):
    sheet = Sheet("xschem/mim_arrays.py")
    sheet.ports(["TOP", "BOT", "VSS"])
    for index in range(units):
        sheet.capacitor(f"C{index + 1}", "TOP", "BOT", side)
    return sheet.text()


if __name__ == "__main__":
    folder = Path(__file__).parent
    for cell, (side, units) in SIZES.items():
        (folder / f"{cell}.sch").write_text(schematic(side, units))
