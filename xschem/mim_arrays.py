from pathlib import Path

SIZES = {  # cell: (unit side in um, units)
    "sculpt_mim_array_smallest": (2.0, 1),
    "sculpt_mim_array": (24.84, 2),
    "sculpt_mim_array_largest": (30.0, 16),
}

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/mim_arrays.py, edit the script and not this file} -200 -280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=BOT}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VSS}
"""

# one instance per drawn unit, never MF
UNIT = """C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} 0 0 0 {{name=C{index}
W={side}
L={side}
MF=1
model=cap_mim_m3_1
spiceprefix=X
}}
C {{devices/lab_pin.sym}} {x} -30 0 0 {{name=p{top} lab=TOP}}
C {{devices/lab_pin.sym}} {x} 30 0 0 {{name=p{bottom} lab=BOT}}
"""


def schematic(side, units):
    text = HEADER
    for index in range(units):
        text += UNIT.format(x=100 * index, index=index + 1, side=side, top=4 + 2 * index, bottom=5 + 2 * index)
    return text


if __name__ == "__main__":
    folder = Path(__file__).parent
    for cell, (side, units) in SIZES.items():
        (folder / f"{cell}.sch").write_text(schematic(side, units))
