"""Draw stage variants and write a sign-off configuration for each, so that signoff runs the stage benches on
their extracted netlists."""

import argparse
import re
import sys

import klayout.db as db

import sweep
from sculpt import tech
from sculpt.blocks.stage import stage
from sculpt.cells import write

ROOT = sweep.ROOT


def configuration(name, folder):
    """signoff/pump5.toml with its cells, layouts and bench layouts moved to the variant's folder."""
    text = (ROOT / "signoff/pump5.toml").read_text()
    relative = folder.relative_to(ROOT)
    text = text.replace('layout = "build/gds/{cell}.gds"', f'layout = "{relative}/{{cell}}.gds"')
    text = text.replace('schematic = "build/netlist/{cell}.spice"', f'schematic = "{relative}/{{cell}}.spice"')
    text = re.sub(r'(command = "python3 -m sculpt\.benches\.stage [^"]*)"', rf'\1 --layout {relative}/sculpt_stage.gds"',
                  text)

    # Faults patch the product, not the variant, so they are left out.
    text = re.sub(r"(?ms)^# GUARD-RING FAULT.*", "", text)
    return f'name = "stage_{name}"\n' + text


def draw(name):
    folder = sweep.WORK / "extracted" / name
    folder.mkdir(parents=True, exist_ok=True)
    sizes = sweep.sizes_of(sweep.VARIANTS[name])
    sweep.netlist(name, sizes)
    (folder / "sculpt_stage.spice").write_text((sweep.WORK / name / "sculpt_stage.spice").read_text())
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = stage(layout, "sculpt_stage", sizes=sizes)
    write(cell, folder / "sculpt_stage.gds")
    path = folder / f"stage_{name}.toml"
    path.write_text(configuration(name, folder))
    return path.relative_to(ROOT), cell.dbbox().width() * cell.dbbox().height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="+", help="names from the sweep's VARIANTS")
    options = parser.parse_args()
    for name in options.variants:
        path, area = draw(name)
        print(f"{name}: {area:.1f} um2, signoff run {path} --only drc,lvs,pex,spec -v -j 2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
