"""Write the xschem schematic of the pump stage from the sizes its layout is drawn at."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sculpt.blocks.stage import CAPACITORS, PORTS, SIZES, TRANSISTORS  # noqa: E402

CELL = "sculpt_stage"

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/stage.py from SIZES in sculpt/blocks/stage.py, edit those and not this file} -200 -280 0 0 0.3 0.3 {}
"""

PORT = "C {{devices/iopin.sym}} -200 {y} 0 0 {{name=p{index} lab={label}}}\n"

TRANSISTOR = """C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
L={length}
W={width}
nf={fingers}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}
"""

CAPACITOR = """C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name}
model=cap_mim_m3_1
W={side}
L={side}
MF=1
spiceprefix=X
}}
"""

LABEL = "C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} lab={net}}}\n"

def _number(value):
    return f"{value:g}"


def schematic(sizes=SIZES):
    text = HEADER
    for index, label in enumerate(PORTS):
        text += PORT.format(y=-200 + 30 * index, index=index + 1, label=label)

    labels = []
    for column, (name, key, model, drain, gate, source, body) in enumerate(TRANSISTORS):
        size = sizes[key]
        x, y = 200 * (column // 2), 200 * (column % 2)
        text += TRANSISTOR.format(model=model, x=x, y=y, name=name, length=_number(size["l"]),
                                  width=_number(size["w"] * size["nf"]), fingers=size["nf"])

        # The pfet symbol has its source on top and its drain below.
        top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
        labels += [(x + 20, y - 30, 1, top), (x - 20, y, 0, gate), (x + 20, y + 30, 1, bottom), (x + 20, y, 1, body)]

    for row, (name, key, top, bottom) in enumerate(CAPACITORS):
        size = sizes[key]
        for unit in range(1, size["units"] + 1):
            x, y = 1400 + 100 * (unit - 1), 200 * row
            text += CAPACITOR.format(x=x, y=y, name=f"{name}{unit}", side=_number(size["side"]))
            labels += [(x, y - 30, 1, top), (x, y + 30, 1, bottom)]

    for index, (x, y, flip, net) in enumerate(labels, start=1):
        text += LABEL.format(x=x, y=y, flip=flip, index=index, net=net)
    return text


if __name__ == "__main__":
    (Path(__file__).parent / f"{CELL}.sch").write_text(schematic())
