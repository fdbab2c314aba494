"""One regular stage of the modified Pelliconi pump."""

from dataclasses import dataclass, field

import klayout.db as db

from sculpt import magic, route, tech
from sculpt.primitives.guard_ring import ring
from sculpt.primitives.mim_array import mim_array
from sculpt.primitives.switch_pair import (BAR_OVERHANG, PAD_LENGTH, PAD_WIDTH, PORT_BOX, RING_CLEARANCE,
                                           RISER_GAP, TWO_ROW_MIN_WIDTH, VERTICAL, WELL_GAP, _bar, _gate_bar,
                                           _placed, _via_pad)

# SIZES of the stage cell, shared by its layout, its schematic and its bench
SIZES = {
    "input": {"w": 0.42, "l": 1.4, "nf": 1},  # MNA, MNB
    "transfer": {"w": 0.42, "l": 4.4, "nf": 1},  # MSA, MSB
    "aux_n": {"w": 0.42, "l": 0.35, "nf": 1},  # MXNA, MXNB
    "aux_p": {"w": 0.42, "l": 0.35, "nf": 1},  # MXPA, MXPB
    "pump": {"side": 24.84, "units": 2},  # CA, CB: units_for(2.5), cap_mim_m3_1 units of one side in um
}

PORTS = ["IN", "OUT", "A", "B", "HA", "HB", "CK1", "CK2", "VSS"]

STUB = 0.3  # met3 riser width
STUB_SPACE = 0.3  # m3.2
TRACK = 0.4  # met4 track width
TRACK_PITCH = 0.8
POCKET_GAP = 1.7  # tap to tap across an n-well wall: 0.425 + 0.84 + 0.425, rounded up
WALL = 0.84  # nwell.1
DNWELL_TO_NWELL = 4.6  # nwell.7 from the deep n-well edge to an unrelated n-well, with margin
NWELL_SPACE = 1.4  # nwell.2a between the two PMOS wells
CHANNEL_GAP = 0.6  # from the substrate ring to the first track
MIM_GAP = 2.0  # from the last track to the MIM's met3
EDGE = 0.5  # from the outermost shape to a track's end

# TRACKS from the transistors up to the MIM; A and B come last so their drops to the MIM cross no other track
TRACKS = ["IN", "OUT", "HA", "HB", "GA", "GB", "A", "B"]


@dataclass
class Exit:
    """The foot of a met3 riser that a net leaves a group of devices by, in the group's coordinates."""
    net: str
    x: float
    y: float
    ring: str = None  # the ring this riser crosses and ties, if any


@dataclass
class Group:
    cell: db.Cell
    exits: list = field(default_factory=list)
    tap: db.DBox = None  # outer edge of the group's own ring tap
    extent: db.DBox = None


def _check_pocket(left, right):
    single = left["nf"] == 1 and right["nf"] == 1
    double = left["nf"] >= 2 and right["nf"] >= 2 and min(left["w"], right["w"]) >= TWO_ROW_MIN_WIDTH
    if not (single or double):
        raise ValueError(f"a pocket's devices are both single fingers, or both two or more fingers of at least "
                         f"{TWO_ROW_MIN_WIDTH} um, not {left} and {right}")


def _exit_pad(cell, x, y):
    """A met2 to met3 via pad centred on x with its bottom at y."""
    route.via_stack(cell, tech.MET2, tech.MET3, x - PORT_BOX / 2, y, x + PORT_BOX / 2, y + PORT_BOX)


def pocket(layout, name, left, right, nets, cross_left, cross_right, kit="sky130"):
    """Two NMOS in an isolated p-well pocket with its ring, sources joined in the middle.

    The left device has its gate contacts at the top, the right one at the bottom. `nets` names the
    middle, left drain, right drain, top gate and bottom gate. A crossed side ties that side's drain
    to the other device's gate, as in the switch pair.
    """
    _check_pocket(left, right)
    cell = layout.create_cell(name)
    upper = magic.place(layout, "nfet_01v8_lvt", kit=kit, w=left["w"], l=left["l"], nf=left["nf"], topc=1, botc=0)
    lower = magic.place(layout, "nfet_01v8_lvt", kit=kit, w=right["w"], l=right["l"], nf=right["nf"], topc=0, botc=1)

    # PLACEMENT, both diffusions centred on y = 0 and the sources facing each other
    mirror = db.DTrans.M90 if left["nf"] == 1 else db.DTrans.R0
    gap = 0.6 + 2 * STUB
    upper_box = upper.dbbox().transformed(db.DTrans(mirror))
    upper_diff = next(upper.shapes(layout.layer(*tech.DIFF)).each()).dbox.transformed(db.DTrans(mirror))
    lower_box = lower.dbbox()
    lower_diff = next(lower.shapes(layout.layer(*tech.DIFF)).each()).dbox
    mleft = _placed(cell, upper, db.DTrans(mirror, db.DVector(-gap / 2 - upper_box.right, -upper_diff.center().y)))
    mright = _placed(cell, lower, db.DTrans(db.DTrans.R0, db.DVector(gap / 2 - lower_box.left, -lower_diff.center().y)))

    # SOURCE AND DRAIN ROWS
    if left["nf"] == 1:
        source_row = drain_row = 0.0
        left_drains, left_sources = mleft.strips[:1], mleft.strips[1:]
        right_sources, right_drains = mright.strips[:1], mright.strips[1:]
    else:
        half = min(left["w"], right["w"]) / 2 - PAD_LENGTH / 2
        source_row, drain_row = half, -half
        left_sources, left_drains = mleft.strips[0::2], mleft.strips[1::2]
        right_sources, right_drains = mright.strips[0::2], mright.strips[1::2]
    for strip in left_sources + right_sources:
        _via_pad(cell, strip.center().x, source_row)
    for strip in left_drains + right_drains:
        _via_pad(cell, strip.center().x, drain_row)

    gate_top = _gate_bar(cell, mleft.gates, upward=True)
    gate_bottom = _gate_bar(cell, mright.gates, upward=False)

    # RISERS outside the devices
    left_riser_right = min(strip.center().x for strip in mleft.strips) - BAR_OVERHANG - RISER_GAP
    left_riser = (left_riser_right - VERTICAL, left_riser_right)
    right_riser_left = max(strip.center().x for strip in mright.strips) + BAR_OVERHANG + RISER_GAP
    right_riser = (right_riser_left, right_riser_left + VERTICAL)
    exit_y = max(gate_top.top, mleft.extent.top, mright.extent.top) + 0.3

    # MIDDLE: one source bar over both devices, up to met3 between them
    sources = left_sources + right_sources
    _bar(cell, min(s.center().x for s in sources) - BAR_OVERHANG, max(s.center().x for s in sources) + BAR_OVERHANG, source_row)
    if left["nf"] == 1:
        port_y = (gate_bottom.top + gate_top.bottom) / 2 - PORT_BOX / 2
    else:
        port_y = source_row + PAD_WIDTH / 2 - PORT_BOX
    route.via_stack(cell, tech.MET2, tech.MET3, -PORT_BOX / 2, port_y, PORT_BOX / 2, port_y + PORT_BOX)
    exits = [Exit(nets["middle"], 0.0, port_y, "pocket")]

    # LEFT DRAINS up the left riser, and down to the bottom gate where crossed
    _bar(cell, left_riser[0], max(s.center().x for s in left_drains) + BAR_OVERHANG, drain_row)
    riser_bottom = gate_bottom.bottom if cross_left else drain_row - PAD_WIDTH / 2
    route.rect(cell, tech.MET2, left_riser[0], riser_bottom, left_riser[1], exit_y)
    if cross_left:
        route.rect(cell, tech.MET2, left_riser[0], gate_bottom.bottom, gate_bottom.right, gate_bottom.top)
    centre = (left_riser[0] + left_riser[1]) / 2
    _exit_pad(cell, centre, exit_y)
    exits.append(Exit(nets["left"], centre, exit_y))

    # RIGHT DRAINS up the right riser, along the top gate where crossed
    _bar(cell, min(s.center().x for s in right_drains) - BAR_OVERHANG, right_riser[1], drain_row)
    route.rect(cell, tech.MET2, right_riser[0], drain_row - PAD_WIDTH / 2, right_riser[1], exit_y)
    if cross_right:
        route.rect(cell, tech.MET2, gate_top.left, gate_top.bottom, right_riser[1], gate_top.top)
    centre = (right_riser[0] + right_riser[1]) / 2
    _exit_pad(cell, centre, exit_y)
    exits.append(Exit(nets["right"], centre, exit_y))

    # GATES that leave the pocket, on a pad at the bar's outer end
    if not cross_right:
        x = gate_top.left + PORT_BOX / 2
        _exit_pad(cell, x, gate_top.bottom)
        exits.append(Exit(nets["top"], x, gate_top.bottom))
    if not cross_left:
        x = gate_bottom.right - PORT_BOX / 2
        _exit_pad(cell, x, gate_bottom.top - PORT_BOX)
        exits.append(Exit(nets["bottom"], x, gate_bottom.top - PORT_BOX))

    core = mleft.extent + mright.extent + gate_top + gate_bottom
    core += db.DBox(left_riser[0], core.bottom, right_riser[1], exit_y + PORT_BOX)
    rung = ring(cell, "pocket", core.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    for item in exits:
        if item.ring == "pocket":
            item.ring = rung.tap
    return Group(cell, exits, rung.tap, rung.tap.enlarged(tech.IMPLANT_TAP_ENCLOSURE, tech.IMPLANT_TAP_ENCLOSURE))


def pmos(layout, name, size, nets, kit="sky130"):
    """One PMOS in its own n-well ring; source and ring are one net, drain and gate leave by met3."""
    if size["nf"] != 1:
        raise ValueError(f"the auxiliary PMOS is drawn with one finger, not {size['nf']}")
    cell = layout.create_cell(name)
    device = magic.place(layout, "pfet_01v8_lvt", kit=kit, w=size["w"], l=size["l"], nf=1, topc=1, botc=0)
    diff = next(device.shapes(layout.layer(*tech.DIFF)).each()).dbox
    placed = _placed(cell, device, db.DTrans(db.DVector(0, -diff.center().y)))
    source, drain = placed.strips
    gate = _gate_bar(cell, placed.gates, upward=True)
    exit_y = max(gate.top, placed.extent.top) + 0.3

    # SOURCE straight up through the ring
    _via_pad(cell, source.center().x, 0.0)
    x_source = source.center().x - PORT_BOX / 2 - 0.3
    _bar(cell, x_source - PORT_BOX / 2, source.center().x + BAR_OVERHANG, 0.0)
    _exit_pad(cell, x_source, -PORT_BOX / 2)

    # DRAIN up a riser on the right
    _via_pad(cell, drain.center().x, 0.0)
    riser = drain.center().x + BAR_OVERHANG + RISER_GAP
    _bar(cell, drain.center().x - BAR_OVERHANG, riser + VERTICAL, 0.0)
    route.rect(cell, tech.MET2, riser, -PAD_WIDTH / 2, riser + VERTICAL, exit_y)
    _exit_pad(cell, riser + VERTICAL / 2, exit_y)

    # GATE from the left end of its bar
    x_gate = gate.left + PORT_BOX / 2
    _exit_pad(cell, x_gate, gate.bottom)

    core = placed.extent + gate + db.DBox(x_source - PORT_BOX / 2, -PORT_BOX / 2, riser + VERTICAL, exit_y + PORT_BOX)
    rung = ring(cell, "nwell", core.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    exits = [Exit(nets["source"], x_source, -PORT_BOX / 2, rung.tap),
             Exit(nets["drain"], riser + VERTICAL / 2, exit_y),
             Exit(nets["gate"], x_gate, gate.bottom)]
    return Group(cell, exits, rung.tap, rung.extent)


def _moved(group, dx):
    shift = db.DVector(dx, 0)
    exits = [Exit(e.net, e.x + dx, e.y, e.ring.moved(shift) if e.ring else None) for e in group.exits]
    moved = Group(group.cell, exits, group.tap.moved(shift), group.extent.moved(shift))
    moved.dx = dx
    return moved


def _tie(cell, x, tap):
    """Join a met3 riser to the met1 of a ring tap that it crosses."""
    top = tap.top
    route.via_stack(cell, tech.MET1, tech.MET3, x - PORT_BOX / 2, top - 0.41, x + PORT_BOX / 2, top)


def _check_risers(exits):
    ordered = sorted(exits, key=lambda e: e.x)
    for first, second in zip(ordered, ordered[1:]):
        if second.x - first.x < PORT_BOX + STUB_SPACE - 1e-6:
            raise ValueError(f"risers of {first.net} and {second.net} at x = {first.x:.3f} and {second.x:.3f} um are too close")


def stage(layout, name, sizes=None, kit="sky130"):
    """MNA, MNB, MSA, MSB, MXNA, MXNB, MXPA, MXPB, CA and CB with their pockets, deep n-well and rings."""
    sizes = sizes or SIZES
    cell = layout.create_cell(name)

    # DEVICE GROUPS, left to right: pocket A, pocket IN, pocket B, then the PMOS wells at HA and HB
    groups = [
        pocket(layout, f"{name}_pocket_a", sizes["aux_n"], sizes["transfer"],
               {"middle": "A", "left": "GA", "right": "OUT", "top": "B"}, cross_left=True, cross_right=False, kit=kit),
        pocket(layout, f"{name}_pocket_in", sizes["input"], sizes["input"],
               {"middle": "IN", "left": "A", "right": "B"}, cross_left=True, cross_right=True, kit=kit),
        pocket(layout, f"{name}_pocket_b", sizes["transfer"], sizes["aux_n"],
               {"middle": "B", "left": "OUT", "right": "GB", "bottom": "A"}, cross_left=False, cross_right=True, kit=kit),
    ]
    wells = [
        pmos(layout, f"{name}_aux_pa", sizes["aux_p"], {"source": "HA", "drain": "GA", "gate": "B"}, kit=kit),
        pmos(layout, f"{name}_aux_pb", sizes["aux_p"], {"source": "HB", "drain": "GB", "gate": "A"}, kit=kit),
    ]

    placed = []
    x = 0.0
    for group in groups:
        placed.append(_moved(group, x - group.tap.left))
        x = placed[-1].tap.right + POCKET_GAP

    # DEEP N-WELL at OUT around the pockets, with n-well walls between them
    pockets_box = db.DBox()
    for group in placed:
        pockets_box += group.tap
    margin = tech.IMPLANT_TAP_ENCLOSURE + WELL_GAP
    deep = ring(cell, "dnwell", pockets_box.enlarged(margin, margin), "OUT")
    for first, second in zip(placed, placed[1:]):
        middle = (first.tap.right + second.tap.left) / 2
        route.rect(cell, tech.NWELL, middle - WALL / 2, deep.inner.bottom - 0.2, middle + WALL / 2, deep.inner.top + 0.2)
    for item in placed:
        for exit_ in item.exits:
            if exit_.net == "OUT":
                exit_.ring = deep.tap

    # PMOS WELLS past the deep n-well
    deep_edge = deep.inner.enlarged(tech.DNWELL_NWELL_INSIDE, tech.DNWELL_NWELL_INSIDE)
    x = deep_edge.right + DNWELL_TO_NWELL
    for well in wells:
        placed.append(_moved(well, x - well.extent.left))
        x = placed[-1].extent.right + NWELL_SPACE
    for group in placed:
        cell.insert(db.DCellInstArray(group.cell.cell_index(), db.DTrans(db.DVector(group.dx, 0))))

    # SUBSTRATE RING around every well
    wells_box = deep.extent
    for group in placed:
        wells_box += group.extent
    substrate = ring(cell, "substrate", wells_box.enlarged(WELL_GAP, WELL_GAP), "VSS")
    route.pin(cell, tech.MET1, substrate.tap.left, substrate.tap.center().y - PORT_BOX / 2,
              substrate.tap.left + 0.41, substrate.tap.center().y + PORT_BOX / 2, "VSS")

    # RISERS up to one met4 track a net
    exits = [exit_ for group in placed for exit_ in group.exits]
    _check_risers(exits)
    first_track = substrate.tap.top + CHANNEL_GAP
    track_y = {net: first_track + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    spans = {}
    for exit_ in exits:
        y = track_y[exit_.net]
        route.rect(cell, tech.MET3, exit_.x - STUB / 2, exit_.y, exit_.x + STUB / 2, y + TRACK)
        route.rect(cell, tech.MET3, exit_.x - PORT_BOX / 2, y, exit_.x + PORT_BOX / 2, y + TRACK)
        route.rect(cell, tech.VIA3, exit_.x - 0.1, y + TRACK / 2 - 0.1, exit_.x + 0.1, y + TRACK / 2 + 0.1)
        if exit_.ring is not None:
            _tie(cell, exit_.x, exit_.ring)
        low, high = spans.get(exit_.net, (exit_.x, exit_.x))
        spans[exit_.net] = (min(low, exit_.x), max(high, exit_.x))

    # DROPS from A and B to the MIM, A left of every riser and B right of them
    pump = sizes["pump"]
    ca = mim_array(layout, f"{name}_ca", pump["side"], 1, pump["units"], substrate_ring=False)
    cb = mim_array(layout, f"{name}_cb", pump["side"], 1, pump["units"], substrate_ring=False)
    flip = db.DTrans.M0  # the arrays' top-plate bus faces the tracks
    box_a, box_b = ca.dbbox().transformed(db.DTrans(flip)), cb.dbbox().transformed(db.DTrans(flip))
    bus_a, bus_b = _bus(ca).transformed(db.DTrans(flip)), _bus(cb).transformed(db.DTrans(flip))
    mim_y = track_y["B"] + TRACK + MIM_GAP - box_a.bottom
    x_a = min(exit_.x for exit_ in exits) - 1.0
    ca_dx = x_a - PORT_BOX - bus_a.left
    cb_dx = ca_dx + box_a.right + MIM_GAP - box_b.left
    x_b = max(max(exit_.x for exit_ in exits) + 1.0, cb_dx + bus_b.left + PORT_BOX)
    cb_dx = max(cb_dx, x_b + PORT_BOX - bus_b.right)
    cell.insert(db.DCellInstArray(ca.cell_index(), db.DTrans(flip, db.DVector(ca_dx, mim_y))))
    cell.insert(db.DCellInstArray(cb.cell_index(), db.DTrans(flip, db.DVector(cb_dx, mim_y))))
    for net, x, bus in (("A", x_a, bus_a.moved(db.DVector(ca_dx, mim_y))), ("B", x_b, bus_b.moved(db.DVector(cb_dx, mim_y)))):
        low, high = spans[net]
        spans[net] = (min(low, x), max(high, x))
        y = track_y[net]
        route.rect(cell, tech.MET4, x - PORT_BOX / 2, y, x + PORT_BOX / 2, bus.top)
        route.pin(cell, tech.MET4, x - PORT_BOX / 2, y + TRACK, x + PORT_BOX / 2, y + TRACK + 2 * PORT_BOX, net)

    # CLOCK PINS on the far edge of each bottom plate
    for net, box, dx in (("CK1", box_a, ca_dx), ("CK2", box_b, cb_dx)):
        top = mim_y + box.top
        route.pin(cell, tech.MET3, dx + box.left, top - 0.6, dx + box.left + 1.0, top, net)

    # TRACKS: IN reaches the left edge, OUT, HA and HB the right edge
    left_edge = substrate.extent.left
    right_edge = substrate.extent.right
    spans["IN"] = (left_edge, spans["IN"][1])
    for net in ("OUT", "HA", "HB"):
        spans[net] = (spans[net][0], right_edge)
    for net, (low, high) in spans.items():
        y = track_y[net]
        route.rect(cell, tech.MET4, low - PORT_BOX / 2, y, high + PORT_BOX / 2, y + TRACK)
    low = spans["IN"][0] - PORT_BOX / 2
    route.pin(cell, tech.MET4, low, track_y["IN"], low + 2 * PORT_BOX, track_y["IN"] + TRACK, "IN")
    for net in ("OUT", "HA", "HB"):
        high = spans[net][1] + PORT_BOX / 2
        route.pin(cell, tech.MET4, high - 2 * PORT_BOX, track_y[net], high, track_y[net] + TRACK, net)
    return cell


def _bus(array):
    """The met4 box under the TOP pin of a MIM array, in the array's coordinates."""
    layout = array.layout()
    pins = [shape.dbox for shape in array.shapes(layout.layer(*tech.PIN[tech.MET4])).each() if shape.is_box()]
    if len(pins) != 1:
        raise ValueError(f"{array.name} has {len(pins)} TOP pin boxes, not one")
    for shape in array.shapes(layout.layer(*tech.MET4)).each():
        if shape.dbox.contains(pins[0].center()) and shape.dbox.width() > pins[0].width():
            return shape.dbox
    raise ValueError(f"{array.name} has no met4 bus under its TOP pin")
