"""One regular stage of the modified Pelliconi pump."""

import klayout.db as db

from sculpt import magic, route, tech
from sculpt.primitives.guard_ring import ring
from sculpt.primitives.mim_array import mim_array
from sculpt.primitives.switch_pair import (BAR_OVERHANG, PAD_WIDTH, PORT_BOX, RING_CLEARANCE, RISER_GAP, STUB, VERTICAL,
                                           WELL_GAP, Exit, Group, exit_pad, gate_bar, placed_device, pocket, tie,
                                           via_pad, bar)

# SIZES of the stage cell, shared by its layout, its schematic and its bench
SIZES = {
    "input": {"w": 3.5, "l": 0.35, "nf": 1},  # MNA, MNB
    "clamp": {"w": 0.42, "l": 0.35, "nf": 1},  # MRA, MRB
    "reset": {"w": 0.42, "l": 1.0, "nf": 1},  # MQA, MQB
    "transfer": {"w": 3.5, "l": 0.35, "nf": 1},  # MSA, MSB
    "aux_n": {"w": 0.42, "l": 0.35, "nf": 1},  # MXNA, MXNB
    "aux_p": {"w": 0.42, "l": 0.35, "nf": 1},  # MXPA, MXPB
    "pump": {"side": 24.84, "units": 2},  # CA, CB: units_for(2.5), cap_mim_m3_1 units of one side in um
    "control_p": {"side": 12.0, "units": 1},  # CPA, CPB
    "control_q": {"side": 9.0, "units": 1},  # CQA, CQB
}

PORTS = ["IN", "OUT", "A", "B", "PA", "PB", "QA", "QB", "HA", "HB", "XA", "XB",
         "CK1", "CK2", "CP1", "CP2", "CW1", "CW2", "VSS"]

# DEVICES: name, size key, model, drain, gate, source, body
TRANSISTORS = [
    ("MNA", "input", "nfet_01v8_lvt", "A", "PB", "IN", "IN"),
    ("MNB", "input", "nfet_01v8_lvt", "B", "PA", "IN", "IN"),
    ("MRA", "clamp", "nfet_01v8_lvt", "PA", "PB", "IN", "IN"),
    ("MRB", "clamp", "nfet_01v8_lvt", "PB", "PA", "IN", "IN"),
    ("MQA", "reset", "nfet_01v8_lvt", "QA", "PA", "IN", "IN"),
    ("MQB", "reset", "nfet_01v8_lvt", "QB", "PB", "IN", "IN"),
    ("MSA", "transfer", "nfet_01v8_lvt", "A", "GA", "OUT", "A"),
    ("MSB", "transfer", "nfet_01v8_lvt", "B", "GB", "OUT", "B"),
    ("MXNA", "aux_n", "nfet_01v8_lvt", "GA", "XA", "A", "A"),
    ("MXNB", "aux_n", "nfet_01v8_lvt", "GB", "XB", "B", "B"),
    ("MXPA", "aux_p", "pfet_01v8_lvt", "GA", "XA", "HA", "HA"),
    ("MXPB", "aux_p", "pfet_01v8_lvt", "GB", "XB", "HB", "HB"),
]
CAPACITORS = [  # name, size key, top plate, bottom plate
    ("CA", "pump", "A", "CK1"),
    ("CB", "pump", "B", "CK2"),
    ("CPA", "control_p", "PA", "CP1"),
    ("CPB", "control_p", "PB", "CP2"),
    ("CQA", "control_q", "QA", "CW1"),
    ("CQB", "control_q", "QB", "CW2"),
]

import math
from dataclasses import dataclass

from sculpt.primitives.guard_ring import NWELL_BAND
from sculpt.primitives.mim_array import _unit as mim_unit
from sculpt.primitives.mim_array import pitch as mim_pitch
from sculpt.primitives.switch_pair import Pair, pocket_of_pairs

# SIZE RANGES the layout is drawn for: least and greatest W and the finger counts, by size key
WIDTHS = {
    "input": (0.42, 6.0, (1, 2)),
    "transfer": (0.42, 6.0, (1, 2)),
    "clamp": (0.42, 1.0, (1,)),
    "reset": (0.42, 1.0, (1,)),
    "aux_n": (0.42, 1.0, (1,)),
    "aux_p": (0.42, 1.0, (1,)),
}
LENGTH = (0.35, 1.0)
CONTROL_SIDE = (5.0, 15.0)
TWO_FINGER_WIDTH = 0.8  # two via rows on each finger

# SPACINGS (um)
STUB_SPACE = 0.3  # m3.2
RISER_PITCH = PORT_BOX + STUB_SPACE  # least distance between the risers of two nets
TRACK = 0.4  # met4 track width
TRACK_PITCH = 0.7
TRACK_PITCH_WIDEST = 1.0
TRACK_SPACE = 0.3  # m4.2
POCKET_GAP = 1.7  # tap to tap across an n-well wall: 0.425 + 0.84 + 0.425, rounded up
WALL = 0.84  # nwell.1
DEEP_MARGIN = tech.IMPLANT_TAP_ENCLOSURE + WELL_GAP  # from the pocket taps to the deep n-well ring
DNWELL_TO_NWELL = 4.6  # nwell.7 from the deep n-well edge to an unrelated n-well, with margin
NWELL_SPACE = 1.4  # nwell.2a between the two PMOS wells
RING = 0.535  # from the cell edge to the substrate ring's inner edge
EDGE_MARGIN = 0.05  # from a ring or a well to the nearest capm
CAPM_SPACE = 0.84  # capm.2a
CAPM_METAL3 = 1.4  # Magic's capm.11, 1.34 from capm to unrelated met3, rounded up
CAPM_METAL2 = 0.2  # the kit deck's capm.11, 0.14 from capm to met2, rounded up
DEEP_ABOVE_CAPS = 0.25  # keeps the pocket risers and ties 0.3 clear of the tabs to the low lines
SHEET_EXTENSION = 0.1  # met3 added on the strip side of a control capacitor for its tab
TAB = 0.4  # met3 from a control capacitor's bottom plate up to its line
LINE = 0.4  # met2 through line, wide enough for a via2 and its 0.085 enclosure
LINE_PITCH = 0.6
STRAP = 0.5  # met4 from a top plate to its via3
RISER = PORT_BOX  # met3 riser width, that of its pads, so that no notch is left between them
RISER_LENGTH = 0.65  # least riser, for m3.6's 0.24 um2
PLATE_OVERLAP = 0.5  # of a strap into its top plate
B_GAP = 3.6  # capm to capm around the B drop
PMOS_METAL2_INSET = RING_CLEARANCE + 0.41  # from a PMOS ring's outer edge to the met2 inside it
METAL2_SPACE = 0.14  # m2.2

# CONTROL CAPACITORS left to right; the B drop passes between the second and the third
CONTROL_ORDER = ["CQA", "CQB", "CPA", "CPB"]
LOW_LINES = ["CW1", "CW2", "CP1"]  # met2 lines just above the control capacitors, lowest first
HIGH_LINE = "CP2"  # met2 line just under CA
PAIRED = [("QA", "XA"), ("QB", "XB"), ("PA", "HA"), ("PB", "HB"), ("IN", "OUT")]  # one track, left and right edge
TRACK_ORDER = [("QA", "XA"), ("IN", "OUT"), ("QB", "XB"), ("PA", "HA"), ("GA",), ("PB", "HB"), ("GB",)]


@dataclass
class Riser:
    """A vertical of one net (met3, or met4 for the B drop) that others must keep their distance from."""
    net: str
    x: float
    low: float
    high: float


class Placement:
    def __init__(self, group):
        self.group, self.dx, self.dy = group, 0.0, 0.0

    def box(self, box):
        return box.moved(db.DVector(self.dx, self.dy))

    def exits(self):
        shift = db.DVector(self.dx, self.dy)
        return [Exit(e.net, e.x + self.dx, e.y + self.dy, e.ring.moved(shift) if e.ring else None)
                for e in self.group.exits]

    def insert(self, cell):
        cell.insert(db.DCellInstArray(self.group.cell.cell_index(), db.DTrans(db.DVector(self.dx, self.dy))))


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} = {value!r} is not a finite number")
    if abs(tech.snap(value) - value) > 1e-9:
        raise ValueError(f"{what} = {value} um is off the {tech.GRID} um grid")
    return value


def check_sizes(sizes):
    """Refuse sizes outside the ranges that the stage layout is drawn for, with the reason."""
    missing = (set(WIDTHS) | {"pump", "control_p", "control_q"}) - set(sizes)
    if missing:
        raise ValueError(f"stage sizes lack {', '.join(sorted(missing))}")
    for key, (least, greatest, fingers) in WIDTHS.items():
        size = sizes[key]
        w, l = _number(size.get("w"), f"{key} W"), _number(size.get("l"), f"{key} L")
        nf = size.get("nf")
        if not least <= w <= greatest:
            raise ValueError(f"{key} W = {w} um is outside {least} to {greatest} um")
        if not LENGTH[0] <= l <= LENGTH[1]:
            raise ValueError(f"{key} L = {l} um is outside {LENGTH[0]} to {LENGTH[1]} um")
        if isinstance(nf, bool) or nf not in fingers:
            raise ValueError(f"{key} nf = {nf!r} is not one of {', '.join(map(str, fingers))}")
        if nf == 2 and w < TWO_FINGER_WIDTH:
            raise ValueError(f"{key} has two fingers of {w} um, and two fingers need {TWO_FINGER_WIDTH} um each")
    for key in ("control_p", "control_q"):
        side = _number(sizes[key].get("side"), f"{key} side")
        if not CONTROL_SIDE[0] <= side <= CONTROL_SIDE[1]:
            raise ValueError(f"{key} side = {side} um is outside {CONTROL_SIDE[0]} to {CONTROL_SIDE[1]} um")
        units = sizes[key].get("units")
        if isinstance(units, bool) or units != 1:
            raise ValueError(f"{key} is drawn as one unit, not {units!r}")
    units = sizes["pump"].get("units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"pump units = {units!r} is not a whole number of at least 1")
    side = _number(sizes["pump"].get("side"), "pump side")
    if not tech.MIM_SIDE_MIN <= side <= tech.MIM_SIDE_MAX:
        raise ValueError(f"pump side = {side} um is outside {tech.MIM_SIDE_MIN} to {tech.MIM_SIDE_MAX} um")
    return sizes


def pmos(layout, name, size, nets, kit="sky130"):
    """One PMOS in its own n-well ring; source and ring are one net, drain and gate leave by met3."""
    if size["nf"] != 1:
        raise ValueError(f"the auxiliary PMOS is drawn with one finger, not {size['nf']}")
    cell = layout.create_cell(name)
    device = magic.place(layout, "pfet_01v8_lvt", kit=kit, w=size["w"], l=size["l"], nf=1, topc=1, botc=0)
    diff = next(device.shapes(layout.layer(*tech.DIFF)).each()).dbox
    placed = placed_device(cell, device, db.DTrans(db.DVector(0, -diff.center().y)))
    source, drain = placed.strips
    gate = gate_bar(cell, placed.gates, upward=True)
    exit_y = max(gate.top, placed.extent.top) + 0.3

    # SOURCE straight up through the ring
    via_pad(cell, source.center().x, 0.0)
    x_source = source.center().x - PORT_BOX / 2 - 0.3
    bar(cell, x_source - PORT_BOX / 2, source.center().x + BAR_OVERHANG, 0.0)
    exit_pad(cell, x_source, -PORT_BOX / 2)

    # DRAIN up a riser on the right
    via_pad(cell, drain.center().x, 0.0)
    riser = drain.center().x + BAR_OVERHANG + RISER_GAP
    bar(cell, drain.center().x - BAR_OVERHANG, riser + VERTICAL, 0.0)
    route.rect(cell, tech.MET2, riser, -PAD_WIDTH / 2, riser + VERTICAL, exit_y)
    exit_pad(cell, riser + VERTICAL / 2, exit_y)

    # GATE from the left end of its bar
    x_gate = gate.left + PORT_BOX / 2
    exit_pad(cell, x_gate, gate.bottom)

    core = placed.extent + gate + db.DBox(x_source - PORT_BOX / 2, -PORT_BOX / 2, riser + VERTICAL, exit_y + PORT_BOX)
    rung = ring(cell, "nwell", core.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    exits = [Exit(nets["source"], x_source, -PORT_BOX / 2, rung.tap),
             Exit(nets["drain"], riser + VERTICAL / 2, exit_y),
             Exit(nets["gate"], x_gate, gate.bottom)]
    return Group(cell, exits, rung.tap, rung.extent)


def _check_risers(exits):
    ordered = sorted(exits, key=lambda e: e.x)
    for first, second in zip(ordered, ordered[1:]):
        if second.x - first.x < RISER_PITCH - 1e-6:
            raise ValueError(f"risers of {first.net} and {second.net} at x = {first.x:.3f} and {second.x:.3f} um "
                             f"are too close")


def _clashes(risers, net, x, low=-math.inf, high=math.inf):
    """The risers of other nets (of every net for None) that a riser of `net` at x from low to high would
    come too close to."""
    return [other for other in risers if other.net != net and abs(other.x - x) < RISER_PITCH - 1e-6
            and other.low < high + STUB_SPACE and low < other.high + STUB_SPACE]


def _check_spacing(risers):
    for index, first in enumerate(risers):
        for second in _clashes(risers[index + 1:], first.net, first.x, first.low, first.high):
            raise ValueError(f"risers of {first.net} and {second.net} at x = {first.x:.3f} and {second.x:.3f} um "
                             f"are too close")


def _free_x(risers, net, low, high, step=0.05):
    """The leftmost x from low to high, on the grid, at which a riser of `net` clashes with none."""
    x = tech.snap(low)
    while x <= high + 1e-9:
        if not _clashes(risers, net, x):
            return x
        x = tech.snap(x + step)
    raise ValueError(f"no room for a riser of {net} between x = {low:.3f} and {high:.3f} um")


def _tie(cell, x, tap, upward):
    """Join a met3 riser to the met1 of the ring tap that it leaves by, and return the tie's extent in y."""
    bottom = tap.top - 0.41 if upward else tap.bottom
    route.via_stack(cell, tech.MET1, tech.MET3, x - PORT_BOX / 2, bottom, x + PORT_BOX / 2, bottom + 0.41)
    return bottom, bottom + 0.41


def _via3_pad(cell, x, y):
    """met3 pad and via3 centred on x with the pad's bottom at y."""
    route.rect(cell, tech.MET3, x - PORT_BOX / 2, y, x + PORT_BOX / 2, y + PORT_BOX)
    route.rect(cell, tech.VIA3, x - 0.1, y + PORT_BOX / 2 - 0.1, x + 0.1, y + PORT_BOX / 2 + 0.1)


def _place_unit(cell, device, unit, left, bottom, mirrored=False):
    """Place a MIM unit with its capm's lower left corner at (left, bottom), its strip on the left when
    mirrored, and return its boxes in the cell."""
    flip = db.DTrans(db.DTrans.M90) if mirrored else db.DTrans()
    capm = unit.capm.transformed(flip)
    trans = db.DTrans(db.DVector(tech.snap(left - capm.left), tech.snap(bottom - capm.bottom))) * flip
    cell.insert(db.DCellInstArray(device.cell_index(), trans))
    return type(unit)(*(box.transformed(trans) for box in (unit.met3, unit.capm, unit.plate, unit.strip, unit.via3)))


def _pump(cell, device, unit, units, bottom, facing_up, width, line):
    """A pump capacitor of `units` units in one or two columns, on one met3 sheet as wide as the cell that
    carries its line. Returns the met4 span of the top plates along the row that faces the band, and that
    row's plate edge facing the band."""
    columns = min(units, 2)
    rows = math.ceil(units / columns)
    up = mim_pitch(unit)[1]
    strip_margin = unit.met3.right - unit.capm.right
    placed = []
    for index in range(units):
        row = index // columns
        if facing_up:
            row = rows - 1 - row
        column = index % columns
        left = strip_margin + column * (unit.capm.width() + CAPM_SPACE)
        placed.append((row, _place_unit(cell, device, unit, left, bottom + row * up, mirrored=column == 0)))
    capms = [box.capm for _, box in placed]
    plates = [box.plate for _, box in placed]

    # SHEET carrying the line to both edges
    low = min(box.bottom for box in capms) - (unit.capm.bottom - unit.met3.bottom)
    high = max(box.top for box in capms) + (unit.met3.top - unit.capm.top)
    route.rect(cell, tech.MET3, 0.0, low, width, high)
    for left in (0.0, width - 1.0):
        route.pin(cell, tech.MET3, left, (low + high) / 2 - 0.5, left + 1.0, (low + high) / 2 + 0.5, line)

    # SPINE joining the top plates of the two columns
    if columns == 2:
        route.rect(cell, tech.MET4, plates[0].right, min(box.bottom for box in plates),
                   plates[1].left, max(box.top for box in plates))
    facing = [box.plate for row, box in placed if row == (rows - 1 if facing_up else 0)]
    span = (min(box.left for box in facing), max(box.right for box in facing))
    edge = facing[0].top if facing_up else facing[0].bottom
    return span, edge


def stage(layout, name, sizes=None, kit="sky130"):
    """The stage's twelve transistors and six capacitors with their pockets, wells and rings, wired to PORTS."""
    sizes = check_sizes(sizes or SIZES)
    cell = layout.create_cell(name)
    capacitors = {cap: (key, top, bottom) for cap, key, top, bottom in CAPACITORS}

    # DEVICE GROUPS: pockets IN, B and A in one deep n-well, then the PMOS wells at HA and HB
    reset = Pair(sizes["reset"], sizes["reset"],
                 {"middle": "IN", "left": "QA", "right": "QB", "top": "PA", "bottom": "PB"})
    clamp = Pair(sizes["clamp"], sizes["clamp"], {"middle": "IN", "left": "PA", "right": "PB"}, True, True)
    inputs = Pair(sizes["input"], sizes["input"],
                  {"middle": "IN", "left": "A", "right": "B", "top": "PB", "bottom": "PA"})
    switch_b = Pair(sizes["transfer"], sizes["aux_n"], {"middle": "B", "left": "OUT", "right": "GB", "bottom": "XB"},
                    cross_right=True)
    switch_a = Pair(sizes["aux_n"], sizes["transfer"], {"middle": "A", "left": "GA", "right": "OUT", "top": "XA"},
                    cross_left=True)
    pockets = {
        "IN": Placement(pocket_of_pairs(layout, f"{name}_pocket_in", [reset, clamp, inputs], kit)),
        "B": Placement(pocket_of_pairs(layout, f"{name}_pocket_b", [switch_b], kit)),
        "A": Placement(pocket_of_pairs(layout, f"{name}_pocket_a", [switch_a], kit)),
    }
    wells = {
        "HA": Placement(pmos(layout, f"{name}_aux_pa", sizes["aux_p"], {"source": "HA", "drain": "GA", "gate": "XA"},
                             kit)),
        "HB": Placement(pmos(layout, f"{name}_aux_pb", sizes["aux_p"], {"source": "HB", "drain": "GB", "gate": "XB"},
                             kit)),
    }

    # X PLACEMENT of the pockets, deep n-well first on the left
    x = RING + WELL_GAP + NWELL_BAND + DEEP_MARGIN
    for placement in pockets.values():
        placement.dx = tech.snap(x - placement.group.tap.left)
        x = placement.box(placement.group.tap).right + POCKET_GAP
    taps = db.DBox()
    for placement in pockets.values():
        taps += placement.box(placement.group.tap)
    deep_right = taps.right + DEEP_MARGIN + tech.DNWELL_NWELL_INSIDE
    out_tie = taps.right + DEEP_MARGIN + (NWELL_BAND - 0.41) / 2 + 0.205  # OUT meets the deep n-well ring here
    x = deep_right + DNWELL_TO_NWELL
    for placement in wells.values():
        placement.dx = tech.snap(x - placement.group.extent.left)
        x = placement.box(placement.group.extent).right + NWELL_SPACE
    _check_risers([e for p in list(pockets.values()) + list(wells.values()) for e in p.exits()])

    # CONTROL CAPACITORS in a row above CB, with the B drop between the second and the third
    units = {}
    for key in ("control_p", "control_q", "pump"):
        if sizes[key]["side"] not in units:
            units[sizes[key]["side"]] = mim_unit(layout, sizes[key]["side"])
    strip_margin = {side: unit.met3.right - unit.capm.right for side, (_, unit) in units.items()}
    lefts, x = {}, RING + EDGE_MARGIN
    for index, cap in enumerate(CONTROL_ORDER):
        side = sizes[capacitors[cap][0]]["side"]
        lefts[cap] = x
        gap = strip_margin[side] + SHEET_EXTENSION + CAPM_METAL3
        x += side + (max(gap, B_GAP) if index == 1 else gap)

    def tab_x(cap):
        side = sizes[capacitors[cap][0]]["side"]
        return lefts[cap] + side + strip_margin[side] + SHEET_EXTENSION - TAB / 2

    # Each capacitor that blocks a tab, the B drop or a strap moves right with those after it, until all clear.
    plate_inset = {side: unit.plate.left - unit.capm.left for side, (_, unit) in units.items()}

    def arrange():
        """The B drop, the straps and None, or None, None and the capacitor to move with how far."""
        fixed = [Riser(e.net, e.x, -math.inf, math.inf)
                 for p in list(pockets.values()) + list(wells.values()) for e in p.exits()]
        fixed.append(Riser("OUT", out_tie, -math.inf, math.inf))
        for cap in CONTROL_ORDER:
            line = capacitors[cap][2]
            clash = _clashes(fixed, line, tab_x(cap)) if line == HIGH_LINE else []
            if clash:
                return None, None, (cap, max(RISER_PITCH - abs(tab_x(cap) - other.x) for other in clash) + tech.GRID)
            fixed.append(Riser(line, tab_x(cap), -math.inf, math.inf))

        # B DROP midway between the second capacitor's tab and the third one's top plate
        second, third = CONTROL_ORDER[1], CONTROL_ORDER[2]
        low = tab_x(second) + TAB / 2 + TRACK_SPACE + STRAP / 2
        high = lefts[third] + plate_inset[sizes[capacitors[third][0]]["side"]] - 0.4 - STRAP / 2
        try:
            b_drop = _free_x(fixed, "B", tech.snap((low + high) / 2), high)
        except ValueError:
            return None, None, (third, TRACK_PITCH)
        fixed.append(Riser("B", b_drop, -math.inf, math.inf))

        # TOP PLATE STRAPS, each as far left on its plate as the risers allow
        straps = {}
        for cap in CONTROL_ORDER:
            side = sizes[capacitors[cap][0]]["side"]
            left = lefts[cap] + plate_inset[side] + STRAP / 2 + 0.05
            right = lefts[cap] + side - plate_inset[side] - STRAP / 2 - 0.05
            net = capacitors[cap][1]
            try:
                straps[cap] = _free_x(fixed, None, left, right)  # clear of its own net's via3 too
            except ValueError:
                return None, None, (cap, TRACK_PITCH)
            fixed.append(Riser(net, straps[cap], -math.inf, math.inf))
        return b_drop, straps, None

    # The PMOS wells move right too where a top plate strap reaches past the source on its shared track.
    sources = {"PA": "HA", "PB": "HB"}
    for _ in range(200):
        b_drop, straps, blocked = arrange()
        if blocked:
            first, shift = blocked
            for cap in CONTROL_ORDER[CONTROL_ORDER.index(first):]:
                lefts[cap] = tech.snap(lefts[cap] + shift)
            continue
        shift = 0.0
        for cap, x_strap in straps.items():
            net = capacitors[cap][1]
            if net in sources:
                well = wells[sources[net]]
                source = next(e.x for e in well.exits() if e.net == sources[net])
                shift = max(shift, x_strap + RISER_PITCH - source)
        if shift <= 0:
            break
        for well in wells.values():
            well.dx = tech.snap(well.dx + shift + tech.GRID)
    else:
        raise ValueError("no room in the control capacitor row for the tabs, the B drop and the straps")

    # WIDTH
    pump_side = sizes["pump"]["side"]
    pump_device, pump_unit = units[pump_side]
    pump_columns = min(sizes["pump"]["units"], 2)
    pump_width = (strip_margin[pump_side] + pump_columns * pump_side + (pump_columns - 1) * CAPM_SPACE
                  + (strip_margin[pump_side] if pump_columns == 2 else RING + EDGE_MARGIN))
    last = CONTROL_ORDER[-1]
    caps_width = tab_x(last) + TAB / 2
    wells_width = max(p.box(p.group.extent).right for p in wells.values()) + WELL_GAP + RING
    width = tech.snap(math.ceil(max(pump_width, caps_width, wells_width) / tech.GRID - 1e-6) * tech.GRID)

    # TRACKS: each net's reach in x, packed first fit from the bottom, B lowest
    exits = [e for p in list(pockets.values()) + list(wells.values()) for e in p.exits()]
    reach = {}
    for e in exits:
        if e.net != "A":
            reach.setdefault(e.net, []).append(e.x)
    for cap, x_strap in straps.items():
        reach[capacitors[cap][1]].append(x_strap)
    reach["B"].append(b_drop)
    left_nets = {left for left, _ in PAIRED}
    right_nets = {right for _, right in PAIRED}

    def span(net):
        low, high = min(reach[net]), max(reach[net])
        return (0.0 if net in left_nets else low, width if net in right_nets else high)

    tracks = []

    def fits(track, spans):
        return all(low - other_high >= RISER_PITCH - 1e-6 or other_low - high >= RISER_PITCH - 1e-6
                   for _, low, high in spans for _, other_low, other_high in track)

    items = [["B"]] + [list(item) for item in TRACK_ORDER]
    for item in items:
        spans = [(net, *span(net)) for net in item]
        if len(item) == 2 and spans[1][1] - spans[0][2] < RISER_PITCH - 1e-6:
            raise ValueError(f"{item[0]} reaches x = {spans[0][2]:.3f} um and {item[1]} starts at "
                             f"{spans[1][1]:.3f} um on their shared track")
        for track in tracks:
            if fits(track, spans):
                track += spans
                break
        else:
            tracks.append(spans)
    track_of = {net: index for index, track in enumerate(tracks) for net, _, _ in track}

    # Y PLACEMENT, from CB up
    pump_units = sizes["pump"]["units"]
    pump_rows = math.ceil(pump_units / pump_columns)
    up = mim_pitch(pump_unit)[1]
    cb_bottom = RING + EDGE_MARGIN
    cb_top = cb_bottom + (pump_rows - 1) * up + pump_side
    control_sides = {cap: sizes[capacitors[cap][0]]["side"] for cap in CONTROL_ORDER}
    sheet_margin = pump_unit.capm.bottom - pump_unit.met3.bottom
    caps_top = tech.snap(cb_top + sheet_margin + CAPM_METAL3 + max(control_sides.values()))
    line_y = {line: caps_top + CAPM_METAL2 + index * LINE_PITCH for index, line in enumerate(LOW_LINES)}
    landing = caps_top + CAPM_METAL3
    first_track = landing + PORT_BOX + TRACK_SPACE
    above_tracks = TRACK + TRACK_SPACE + PORT_BOX + CAPM_METAL3  # top track to CA: the A pads and capm.11
    deep_height = taps.height() + 2 * (DEEP_MARGIN + NWELL_BAND)
    ca_bottom = tech.snap(max(first_track + (len(tracks) - 1) * TRACK_PITCH + above_tracks,
                              caps_top + DEEP_ABOVE_CAPS + deep_height + EDGE_MARGIN))

    # Where the deep n-well sets the height, the tracks spread into the room it leaves, to couple less.
    pitch = TRACK_PITCH
    if len(tracks) > 1:
        room = (ca_bottom - above_tracks - first_track) / (len(tracks) - 1)
        pitch = max(TRACK_PITCH, min(TRACK_PITCH_WIDEST, math.floor(room / tech.GRID + 1e-6) * tech.GRID))
    track_y = [tech.snap(first_track + index * pitch) for index in range(len(tracks))]
    a_pad = track_y[-1] + TRACK + TRACK_SPACE
    line_y[HIGH_LINE] = ca_bottom - CAPM_METAL2 - LINE
    dy = tech.snap(ca_bottom - EDGE_MARGIN - NWELL_BAND - DEEP_MARGIN - taps.top)
    for placement in pockets.values():
        placement.dy = dy
    for placement in wells.values():
        placement.dy = tech.snap(ca_bottom - CAPM_METAL3 - 0.1 - placement.group.tap.top)
        inner = placement.box(placement.group.tap).bottom + PMOS_METAL2_INSET
        if inner < line_y[LOW_LINES[-1]] + LINE + METAL2_SPACE:
            raise ValueError("the PMOS wells do not fit between the met2 lines and CA")
    ca_top = ca_bottom + (pump_rows - 1) * up + pump_side
    height = tech.snap(ca_top + EDGE_MARGIN + RING)

    # RISERS of every exit, with the ties to the rings they cross
    exits = [e for p in list(pockets.values()) + list(wells.values()) for e in p.exits()]
    risers, drawn = [], []
    for e in exits:
        if e.net == "A":
            target_low, target_high = a_pad, a_pad + PORT_BOX
        else:
            target_low = track_y[track_of[e.net]]
            target_high = target_low + TRACK
        low, high = min(e.y, target_low), max(e.y + PORT_BOX, target_high)
        if e.ring is not None:
            upward = target_low > e.y
            tie_low, tie_high = (e.ring.top - 0.41, e.ring.top) if upward else (e.ring.bottom, e.ring.bottom + 0.41)
            low, high = min(low, tie_low), max(high, tie_high)
        if high - low < RISER_LENGTH:
            if target_low > e.y:
                high = low + RISER_LENGTH
            else:
                low = high - RISER_LENGTH
        risers.append(Riser(e.net, e.x, low, high))
        drawn.append((e, target_low, low, high))
    for cap, x_strap in straps.items():
        net = capacitors[cap][1]
        risers.append(Riser(net, x_strap, landing, track_y[track_of[net]] + TRACK))
    for cap in CONTROL_ORDER:
        line = capacitors[cap][2]
        top = line_y[line] + LINE if line in LOW_LINES else ca_bottom - CAPM_METAL3
        risers.append(Riser(line, tab_x(cap), caps_top, top))
    risers.append(Riser("B", b_drop, cb_top, track_y[track_of["B"]] + TRACK))
    out_y = track_y[track_of["OUT"]]
    risers.append(Riser("OUT", out_tie, out_y + TRACK / 2 - RISER_LENGTH / 2, out_y + TRACK / 2 + RISER_LENGTH / 2))
    _check_spacing(risers)

    # DRAWING: groups, deep n-well and its walls, substrate ring
    for placement in list(pockets.values()) + list(wells.values()):
        placement.insert(cell)
    taps = taps.moved(db.DVector(0, dy))
    deep = ring(cell, "dnwell", taps.enlarged(DEEP_MARGIN, DEEP_MARGIN), "OUT")
    order = list(pockets.values())
    for first, second in zip(order, order[1:]):
        middle = (first.box(first.group.tap).right + second.box(second.group.tap).left) / 2
        route.rect(cell, tech.NWELL, middle - WALL / 2, deep.inner.bottom - 0.2, middle + WALL / 2,
                   deep.inner.top + 0.2)
    for node, placement in pockets.items():
        tap = placement.box(placement.group.tap)
        route.label(cell, tech.MET1, tap.center().x, tap.bottom + 0.205, node)
    substrate = ring(cell, "substrate", db.DBox(RING, RING, width - RING, height - RING), "VSS")
    middle = (landing + ca_bottom) / 2
    route.pin(cell, tech.MET1, substrate.tap.left, middle - PORT_BOX / 2, substrate.tap.left + 0.41,
              middle + PORT_BOX / 2, "VSS")

    # PUMP CAPACITORS, CB below the band and CA above it
    (b_left, b_right), b_edge = _pump(cell, pump_device, pump_unit, pump_units, cb_bottom, True, width, "CK2")
    (a_left, a_right), a_edge = _pump(cell, pump_device, pump_unit, pump_units, ca_bottom, False, width, "CK1")

    # CONTROL CAPACITORS with their tabs down to the lines and their straps up to the tracks
    for cap in CONTROL_ORDER:
        side = control_sides[cap]
        device, unit = units[side]
        placed = _place_unit(cell, device, unit, lefts[cap], caps_top - side)
        route.rect(cell, tech.MET3, placed.met3.right - 0.01, placed.met3.bottom,
                   placed.capm.right + strip_margin[side] + SHEET_EXTENSION, placed.met3.top)
        x_tab, line = tab_x(cap), capacitors[cap][2]
        if line in LOW_LINES:
            route.rect(cell, tech.MET3, x_tab - TAB / 2, placed.met3.top - 0.05, x_tab + TAB / 2, line_y[line] + LINE)
            route.via_stack(cell, tech.MET2, tech.MET3, x_tab - TAB / 2, line_y[line], x_tab + TAB / 2,
                            line_y[line] + LINE)
        else:
            top = ca_bottom - CAPM_METAL3
            route.rect(cell, tech.MET3, x_tab - TAB / 2, placed.met3.top - 0.05, x_tab + TAB / 2, top)
            route.via_stack(cell, tech.MET2, tech.MET3, x_tab - TAB / 2, top - PORT_BOX, x_tab + TAB / 2, top)
            route.rect(cell, tech.MET2, x_tab - TAB / 2, top - PORT_BOX, x_tab + TAB / 2, line_y[line] + LINE)
        x_strap, net = straps[cap], capacitors[cap][1]
        route.rect(cell, tech.MET4, x_strap - STRAP / 2, placed.plate.top - PLATE_OVERLAP, x_strap + STRAP / 2,
                   landing + PORT_BOX)
        _via3_pad(cell, x_strap, landing)
        y = track_y[track_of[net]]
        route.rect(cell, tech.MET3, x_strap - RISER / 2, landing, x_strap + RISER / 2, y + TRACK)
        _via3_pad(cell, x_strap, y)

    # MET2 LINES to both edges
    for line, y in line_y.items():
        route.rect(cell, tech.MET2, 0.0, y, width, y + LINE)
        for left in (0.0, width - 2 * PORT_BOX):
            route.pin(cell, tech.MET2, left, y, left + 2 * PORT_BOX, y + LINE, line)

    # RISERS, ties and landings
    for e, target, low, high in drawn:
        route.rect(cell, tech.MET3, e.x - RISER / 2, low, e.x + RISER / 2, high)
        if e.ring is not None:
            _tie(cell, e.x, e.ring, target > e.y)
        _via3_pad(cell, e.x, target)
        if e.net == "A":
            if not a_left + STRAP / 2 <= e.x <= a_right - STRAP / 2:
                raise ValueError(f"A at x = {e.x:.3f} um is not under the top plates of CA")
            route.rect(cell, tech.MET4, e.x - STRAP / 2, a_pad, e.x + STRAP / 2, a_edge + PLATE_OVERLAP)
    if abs(deep.tap.right - 0.205 - out_tie) > 1e-6:
        raise ValueError(f"the OUT tie at x = {out_tie:.3f} um is off the deep n-well ring")
    route.via_stack(cell, tech.MET1, tech.MET4, deep.tap.right - 0.41, out_y, deep.tap.right, out_y + TRACK)
    route.rect(cell, tech.MET3, deep.tap.right - 0.41, out_y + TRACK / 2 - RISER_LENGTH / 2, deep.tap.right,
               out_y + TRACK / 2 + RISER_LENGTH / 2)

    # A AND B: the pin of A on the strap of pocket A, B's drop from CB up to its track
    x_a = next(e.x for e in exits if e.net == "A" and e.ring is not None)
    route.pin(cell, tech.MET4, x_a - STRAP / 2, ca_bottom - CAPM_METAL3 + 0.2, x_a + STRAP / 2, ca_bottom - 0.4, "A")
    if not b_left + STRAP / 2 <= b_drop <= b_right - STRAP / 2:
        raise ValueError(f"the B drop at x = {b_drop:.3f} um is not over the top plates of CB")
    b_track = track_y[track_of["B"]]
    route.rect(cell, tech.MET4, b_drop - STRAP / 2, b_edge - PLATE_OVERLAP, b_drop + STRAP / 2, b_track + TRACK)
    route.pin(cell, tech.MET4, b_drop - STRAP / 2, cb_top + 0.4, b_drop + STRAP / 2, cb_top + 1.2, "B")

    # TRACKS, with the ports on the edges
    for index, track in enumerate(tracks):
        y = track_y[index]
        for net, low, high in track:
            route.rect(cell, tech.MET4, max(low - PORT_BOX / 2, 0.0), y, min(high + PORT_BOX / 2, width), y + TRACK)
            if net in left_nets:
                route.pin(cell, tech.MET4, 0.0, y, 2 * PORT_BOX, y + TRACK, net)
            if net in right_nets:
                route.pin(cell, tech.MET4, width - 2 * PORT_BOX, y, width, y + TRACK, net)
    return cell
