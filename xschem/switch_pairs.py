"""Write the xschem schematics of the switch-pair gallery cells."""

from pathlib import Path

SIZES = {  # cell: (total W in um, fingers)
    "sculpt_switch_pair_smallest": (0.42, 1),
    "sculpt_switch_pair": (5, 2),
    "sculpt_switch_pair_largest": (40, 8),
}

HEADER = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/switch_pairs.py, edit the script and not this file} -200 -280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=A}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=DNW}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
"""

DEVICE = """C {{sky130_fd_pr/nfet_01v8_lvt.sym}} {x} 0 0 0 {{name={name}
L=0.35
W={width}
nf={fingers}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}}
C {{devices/lab_pin.sym}} {right} -30 0 1 {{name=p{first} lab={drain}}}
C {{devices/lab_pin.sym}} {left} 0 0 0 {{name=p{second} lab={gate}}}
C {{devices/lab_pin.sym}} {right} 30 0 1 {{name=p{third} lab=IN}}
C {{devices/lab_pin.sym}} {right} 0 0 1 {{name=p{fourth} lab=IN}}
"""


def schematic(width, fingers):
    text = HEADER
    for index, (name, drain, gate) in enumerate([("MNA", "A", "B"), ("MNB", "B", "A")]):
        x, label = 200 * index, 6 + 4 * index
        text += DEVICE.format(x=x, right=x + 20, left=x - 20, name=name, width=width, fingers=fingers,
                              drain=drain, gate=gate, first=label, second=label + 1, third=label + 2, fourth=label + 3)
    return text


if __name__ == "__main__":
    folder = Path(__file__).parent
    for cell, (width, fingers) in SIZES.items():
        (folder / f"{cell}.sch").write_text(schematic(width, fingers))
