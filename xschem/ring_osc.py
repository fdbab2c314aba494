"""Write the xschem schematic of the two-mode oscillator from the device tables in sculpt/blocks/ring_osc.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sculpt.blocks.ring_osc import DEVICES, PORTS  # noqa: E402
from sculpt.schematic import device_sheet  # noqa: E402

CELL = "sculpt_ring_osc"


def schematic(devices=DEVICES):
    return device_sheet("xschem/ring_osc.py", "the device tables in sculpt/blocks/ring_osc.py", PORTS, devices)


if __name__ == "__main__":
    (Path(__file__).parent / f"{CELL}.sch").write_text(schematic())
