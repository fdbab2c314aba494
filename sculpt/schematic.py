"""Text of flat xschem sheets drawn from the kit's device symbols."""

MODELS = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt", "mim": "cap_mim_m3_1"}

VERSION = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""

NOTE = "T {{{note}}} -200 -280 0 0 0.3 0.3 {{}}\n"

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

# one instance per drawn unit, never MF
CAPACITOR = """C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name}
model=cap_mim_m3_1
W={side}
L={side}
MF=1
spiceprefix=X
}}
"""

LABEL = "C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} lab={net}}}\n"

COLUMNS = 8  # devices in a row of the sheet
PITCH = 200


def number(value):
    return f"{value:g}"


class Sheet:
    """A sheet of ports, transistors and MIM units, with a net label on every pin."""

    def __init__(self, generator, source=None):
        if source:
            note = f"Written by {generator} from {source}, edit those and not this file"
        else:
            note = f"Written by {generator}, edit the script and not this file"
        self.body = VERSION + NOTE.format(note=note)
        self.labels = []
        self.count = 0

    def ports(self, labels):
        for index, label in enumerate(labels):
            self.body += PORT.format(y=-200 + 30 * index, index=index + 1, label=label)

    def _next(self):
        x, y = PITCH * (self.count % COLUMNS), PITCH * (self.count // COLUMNS)
        self.count += 1
        return x, y

    def transistor(self, name, model, drain, gate, source, body, width, length, fingers=1):
        model = MODELS.get(model, model)
        x, y = self._next()
        self.body += TRANSISTOR.format(model=model, x=x, y=y, name=name, length=number(length),
                                       width=number(width), fingers=fingers)

        # The pfet symbol has its source on top and its drain below.
        top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
        self.labels += [(x + 20, y - 30, 1, top), (x - 20, y, 0, gate), (x + 20, y + 30, 1, bottom),
                        (x + 20, y, 1, body)]

    def capacitor(self, name, top, bottom, side):
        x, y = self._next()
        self.body += CAPACITOR.format(x=x, y=y, name=name, side=number(side))
        self.labels += [(x, y - 30, 1, top), (x, y + 30, 1, bottom)]

    def device(self, row):
        """One row of a device table: (name, nfet or pfet, drain, gate, source, body, W, L, fingers) or
        (name, mim, top, bottom, side)."""
        if row[1] == "mim":
            self.capacitor(row[0], *row[2:])
        else:
            self.transistor(*row)

    def text(self):
        labels = "".join(LABEL.format(x=x, y=y, flip=flip, index=index, net=net)
                         for index, (x, y, flip, net) in enumerate(self.labels, start=1))
        return self.body + labels


def device_sheet(generator, source, ports, devices):
    """A sheet of the ports and one table of device rows (see Sheet.device)."""
    sheet = Sheet(generator, source)
    sheet.ports(ports)
    for row in devices:
        sheet.device(row)
    return sheet.text()


def table_sheet(generator, source, ports, transistors, capacitors, sizes):
    """A sheet of a cell drawn from size keys: transistor rows (name, key, model, drain, gate, source, body) and
    capacitor rows (name, key, top, bottom), each key giving w, l and nf or side and units."""
    sheet = Sheet(generator, source)
    sheet.ports(ports)
    for name, key, model, drain, gate, source_net, body in transistors:
        size = sizes[key]
        sheet.transistor(name, model, drain, gate, source_net, body, size["w"] * size["nf"], size["l"], size["nf"])
    for name, key, top, bottom in capacitors:
        size = sizes[key]
        for unit in range(1, size["units"] + 1):
            sheet.capacitor(f"{name}{unit}", top, bottom, size["side"])
    return sheet.text()
