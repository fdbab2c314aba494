"""Write the xschem schematic of the line drivers from the device table in sculpt/blocks/drivers.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sculpt.blocks.drivers import DEVICES, PORTS  # noqa: E402
from sculpt.schematic import device_sheet  # noqa: E402

CELL = "sculpt_drivers"


def schematic(devices=DEVICES):
    return device_sheet("xschem/drivers.py", "the device table in sculpt/blocks/drivers.py", PORTS, devices)


if __name__ == "__main__":
    (Path(__file__).parent / f"{CELL}.sch").write_text(schematic())
