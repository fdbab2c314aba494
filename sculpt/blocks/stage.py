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
    "input": {"w": 0.42, "l": 1.4, "nf": 1},  # MNA, MNB
    "transfer": {"w": 0.42, "l": 4.4, "nf": 1},  # MSA, MSB
    "aux_n": {"w": 0.42, "l": 0.35, "nf": 1},  # MXNA, MXNB
    "aux_p": {"w": 0.42, "l": 0.35, "nf": 1},  # MXPA, MXPB
    "pump": {"side": 24.84, "units": 2},  # CA, CB: units_for(2.5), cap_mim_m3_1 units of one side in um
}

PORTS = ["IN", "OUT", "A", "B", "HA", "HB", "CK1", "CK2", "VSS"]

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


def _moved(group, dx):
    shift = db.DVector(dx, 0)
    exits = [Exit(e.net, e.x + dx, e.y, e.ring.moved(shift) if e.ring else None) for e in group.exits]
    moved = Group(group.cell, exits, group.tap.moved(shift), group.extent.moved(shift))
    moved.dx = dx
    return moved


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
            tie(cell, exit_.x, exit_.ring)
        low, high = spans.get(exit_.net, (exit_.x, exit_.x))
        spans[exit_.net] = (min(low, exit_.x), max(high, exit_.x))

    # DROPS from A and B to the MIM, A left of every riser and B right of them
    pump = sizes["pump"]
    capacitor = mim_array(layout, f"{name}_pump", pump["side"], 1, pump["units"], substrate_ring=False)
    flip = db.DTrans(db.DTrans.M0)  # the top-plate bus faces the tracks
    box, bus = capacitor.dbbox().transformed(flip), _bus(capacitor).transformed(flip)
    mim_y = track_y["B"] + TRACK + MIM_GAP - box.bottom
    x_a = min(exit_.x for exit_ in exits) - 1.0
    ca_dx = x_a - PORT_BOX - bus.left
    cb_dx = ca_dx + box.right + MIM_GAP - box.left
    x_b = max(max(exit_.x for exit_ in exits) + 1.0, cb_dx + bus.left + PORT_BOX)
    cb_dx = max(cb_dx, x_b + PORT_BOX - bus.right)
    for dx in (ca_dx, cb_dx):
        cell.insert(db.DCellInstArray(capacitor.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(dx, mim_y))))
    drop_top = mim_y + bus.top
    for net, x in (("A", x_a), ("B", x_b)):
        low, high = spans[net]
        spans[net] = (min(low, x), max(high, x))
        y = track_y[net]
        route.rect(cell, tech.MET4, x - PORT_BOX / 2, y, x + PORT_BOX / 2, drop_top)
        route.pin(cell, tech.MET4, x - PORT_BOX / 2, y + TRACK, x + PORT_BOX / 2, y + TRACK + 2 * PORT_BOX, net)

    # CLOCK PINS on the far edge of each bottom plate
    top = mim_y + box.top
    for net, dx in (("CK1", ca_dx), ("CK2", cb_dx)):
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
