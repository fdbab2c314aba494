"""The project's cells and the sizes they are drawn at; writes one GDS per cell."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from sculpt import magic, tech
from sculpt.blocks.stage import stage
from sculpt.primitives.inverter_chain import inverter_chain
from sculpt.primitives.mim_array import mim_array, units_for
from sculpt.primitives.switch_pair import switch_pair

PUMP_UNITS, PUMP_SIDE = units_for(2.5)  # one pumped node's capacitor, in pF

# GALLERY: each primitive at its smallest, typical and largest size
CELLS = {
    "sculpt_switch_pair_smallest": (switch_pair, {"w": 0.42, "l": 0.35, "nf": 1}),
    "sculpt_switch_pair": (switch_pair, {"w": 2.5, "l": 0.35, "nf": 2}),
    "sculpt_switch_pair_largest": (switch_pair, {"w": 5.0, "l": 0.35, "nf": 8}),
    "sculpt_mim_array_smallest": (mim_array, {"side": 2.0, "columns": 1, "rows": 1}),
    "sculpt_mim_array": (mim_array, {"side": PUMP_SIDE, "columns": PUMP_UNITS, "rows": 1}),
    "sculpt_mim_array_largest": (mim_array, {"side": 30.0, "columns": 4, "rows": 4}),
    "sculpt_inverter_chain_smallest": (inverter_chain, {"stages": 2, "wn": 0.42, "wp": 0.42, "fanout": 2, "lp": 0.35}),
    "sculpt_inverter_chain": (inverter_chain, {"stages": 3, "wn": 0.42, "wp": 1.0, "fanout": 4, "lp": 0.35}),
    "sculpt_inverter_chain_largest": (inverter_chain, {"stages": 4, "wn": 0.5, "wp": 1.5, "fanout": 4, "lp": 1.0}),
}

# BLOCK CELLS, drawn at the sizes in their own modules
CELLS["sculpt_stage"] = (stage, {})


def build(name, path):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}, the cells are {', '.join(CELLS)}")
    builder, sizes = CELLS[name]
    layout = db.Layout()
    layout.dbu = tech.DBU
    return write(builder(layout, name, **sizes), path)


def write(cell, path):
    """Write one cell and everything below it to a GDS file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False  # the same sizes give the same bytes
    options.add_cell(cell.cell_index())
    cell.layout().write(str(path), options)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("gds")
    options = parser.parse_args(arguments)
    try:
        build(options.cell, options.gds)
    except (KeyError, ValueError, magic.MagicError) as error:
        print(f"sculpt.cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
