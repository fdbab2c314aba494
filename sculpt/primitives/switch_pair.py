"""Cross-coupled NMOS switch pair in an isolated p-well pocket inside deep n-well."""

from dataclasses import dataclass, field

import klayout.db as db

from sculpt import magic, route, tech
from sculpt.primitives.guard_ring import ring

PAD_WIDTH = 0.26  # met1 and met2 across a via, via.4a and m2.4
PAD_LENGTH = 0.32  # met1 along a via, via.5a
BAR_OVERHANG = 0.16  # met2 past a via centre, m2.5
VERTICAL = 0.30  # width of the met2 risers
DEVICE_GAP = 0.6  # between the two devices' implants
RISER_GAP = 0.2  # from a device's last via pad to its riser
RING_CLEARANCE = 0.4  # from the devices to the pocket ring
WELL_GAP = 0.3  # between one ring's implant and the next ring's well
PORT_BOX = 0.4  # met3 riser and via stack of the IN port
TWO_ROW_MIN_WIDTH = 0.8  # fingers this wide fit a source row and a drain row
STUB = 0.3  # met3 riser width
PAIR_GAP = 0.6  # between the cores of two pairs in one pocket


@dataclass
class Placed:
    diff: db.DBox
    strips: list = field(default_factory=list)  # met1 source and drain strips, left to right
    gates: list = field(default_factory=list)  # met1 gate contact pads
    extent: db.DBox = None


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


def placed_device(top, device, trans):
    layout = top.layout()
    top.insert(db.DCellInstArray(device.cell_index(), trans))

    def shapes(spec):
        return [shape.dbox.transformed(trans) for shape in device.shapes(layout.layer(*spec)).each()]

    diff = shapes(tech.DIFF)[0]
    result = Placed(diff=diff, extent=device.dbbox().transformed(trans))
    for box in shapes(tech.MET1):
        if box.bottom >= diff.top - 1e-6 or box.top <= diff.bottom + 1e-6:
            result.gates.append(box)
        else:
            result.strips.append(box)
    result.strips.sort(key=lambda box: box.center().x)
    return result


def via_pad(cell, x, y):
    """met1 pad and one via on a source or drain strip."""
    route.rect(cell, tech.MET1, x - PAD_WIDTH / 2, y - PAD_LENGTH / 2, x + PAD_WIDTH / 2, y + PAD_LENGTH / 2)
    route.rect(cell, tech.VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def bar(cell, left, right, y):
    route.rect(cell, tech.MET2, left, y - PAD_WIDTH / 2, right, y + PAD_WIDTH / 2)


def gate_bar(cell, pads, upward):
    """Join a device's gate pads in met1 and bring them up to met2 with a row of vias."""
    left = min(pad.left for pad in pads) - 0.01
    right = max(pad.right for pad in pads) + 0.01
    if upward:
        bottom = min(pad.bottom for pad in pads)
        top = bottom + PAD_LENGTH
    else:
        top = max(pad.top for pad in pads)
        bottom = top - PAD_LENGTH
    route.rect(cell, tech.MET1, left, bottom, right, top)
    route.rect(cell, tech.MET2, left, bottom, right, top)
    route.cut_array(cell, tech.VIA1, 0.15, 0.17, left + 0.085, bottom + 0.085, right - 0.085, top - 0.085)
    return db.DBox(left, bottom, right, top)


def _check_pocket(left, right):
    single = left["nf"] == 1 and right["nf"] == 1
    double = left["nf"] >= 2 and right["nf"] >= 2 and min(left["w"], right["w"]) >= TWO_ROW_MIN_WIDTH
    if not (single or double):
        raise ValueError(f"a pocket's devices are both single fingers, or both two or more fingers of at least "
                         f"{TWO_ROW_MIN_WIDTH} um, not {left} and {right}")


def _check_pair(left, right):
    for device in (left, right):
        if device["nf"] >= 2 and device["w"] < TWO_ROW_MIN_WIDTH:
            raise ValueError(f"fingers of {device['w']} um are too narrow for two via rows, "
                             f"{device['nf']} fingers need {TWO_ROW_MIN_WIDTH} um")


def exit_pad(cell, x, y):
    """A met2 to met3 via pad centred on x with its bottom at y."""
    route.via_stack(cell, tech.MET2, tech.MET3, x - PORT_BOX / 2, y, x + PORT_BOX / 2, y + PORT_BOX)


@dataclass
class Pair:
    """Two NMOS sharing their sources; see `pocket` for the nets and the crossings."""
    left: dict
    right: dict
    nets: dict
    cross_left: bool = False
    cross_right: bool = False


def _rows(size, half):
    """Source and drain via rows of one device."""
    if size["nf"] == 1:
        return 0.0, 0.0
    return half, -half


def _pair(cell, pair, kit):
    """Draw one pair centred on x = 0 and return its exits and its core box."""
    layout = cell.layout()
    left, right, nets = pair.left, pair.right, pair.nets
    cross_left, cross_right = pair.cross_left, pair.cross_right
    upper = magic.place(layout, "nfet_01v8_lvt", kit=kit, w=left["w"], l=left["l"], nf=left["nf"], topc=1, botc=0)
    lower = magic.place(layout, "nfet_01v8_lvt", kit=kit, w=right["w"], l=right["l"], nf=right["nf"], topc=0, botc=1)

    # PLACEMENT, both diffusions centred on y = 0 and the sources facing each other
    mirror = db.DTrans.M90 if left["nf"] == 1 else db.DTrans.R0
    gap = DEVICE_GAP + 2 * STUB  # room for a met3 riser either side of the middle one
    upper_box = upper.dbbox().transformed(db.DTrans(mirror))
    upper_diff = next(upper.shapes(layout.layer(*tech.DIFF)).each()).dbox.transformed(db.DTrans(mirror))
    lower_box = lower.dbbox()
    lower_diff = next(lower.shapes(layout.layer(*tech.DIFF)).each()).dbox
    mleft = placed_device(cell, upper, db.DTrans(mirror, db.DVector(-gap / 2 - upper_box.right, -upper_diff.center().y)))
    mright = placed_device(cell, lower, db.DTrans(db.DTrans.R0, db.DVector(gap / 2 - lower_box.left, -lower_diff.center().y)))

    # SOURCE AND DRAIN ROWS
    mixed = (left["nf"] == 1) != (right["nf"] == 1)
    if left["nf"] == 1:
        left_drains, left_sources = mleft.strips[:1], mleft.strips[1:]
    else:
        left_sources, left_drains = mleft.strips[0::2], mleft.strips[1::2]
    if right["nf"] == 1:
        right_sources, right_drains = mright.strips[:1], mright.strips[1:]
    else:
        right_sources, right_drains = mright.strips[0::2], mright.strips[1::2]
    if mixed:
        # A single finger keeps one via row on y = 0; the two-row device takes rows of its own width.
        left_source_row, left_drain_row = _rows(left, left["w"] / 2 - PAD_LENGTH / 2)
        right_source_row, right_drain_row = _rows(right, right["w"] / 2 - PAD_LENGTH / 2)
    else:
        half = min(left["w"], right["w"]) / 2 - PAD_LENGTH / 2
        left_source_row, left_drain_row = right_source_row, right_drain_row = _rows(left, half)
    for strips, row in ((left_sources, left_source_row), (right_sources, right_source_row),
                        (left_drains, left_drain_row), (right_drains, right_drain_row)):
        for strip in strips:
            via_pad(cell, strip.center().x, row)

    gate_top = gate_bar(cell, mleft.gates, upward=True)
    gate_bottom = gate_bar(cell, mright.gates, upward=False)

    # RISERS outside the devices
    left_riser_right = min(strip.center().x for strip in mleft.strips) - BAR_OVERHANG - RISER_GAP
    left_riser = (left_riser_right - VERTICAL, left_riser_right)
    right_riser_left = max(strip.center().x for strip in mright.strips) + BAR_OVERHANG + RISER_GAP
    right_riser = (right_riser_left, right_riser_left + VERTICAL)
    exit_y = max(gate_top.top, mleft.extent.top, mright.extent.top) + 0.3

    # MIDDLE: the source bars over both devices, up to met3 between them
    if not mixed:
        source_row = left_source_row
        sources = left_sources + right_sources
        bar(cell, min(s.center().x for s in sources) - BAR_OVERHANG, max(s.center().x for s in sources) + BAR_OVERHANG,
            source_row)
        if left["nf"] == 1:
            # Midway between the gate bars, but on the source bar when the two devices differ in width.
            port_y = (gate_bottom.top + gate_top.bottom) / 2 - PORT_BOX / 2
            port_y = min(max(port_y, source_row + PAD_WIDTH / 2 - PORT_BOX), source_row - PAD_WIDTH / 2)
        else:
            port_y = source_row + PAD_WIDTH / 2 - PORT_BOX
    else:
        # MIXED FINGERS: each device's bar runs into a met2 joint as wide as the port, which meets both rows
        bar(cell, min(s.center().x for s in left_sources) - BAR_OVERHANG, PAD_WIDTH / 2, left_source_row)
        bar(cell, -PAD_WIDTH / 2, max(s.center().x for s in right_sources) + BAR_OVERHANG, right_source_row)
        low, high = sorted((left_source_row, right_source_row))
        route.rect(cell, tech.MET2, -PORT_BOX / 2, low - PAD_WIDTH / 2, PORT_BOX / 2, high + PAD_WIDTH / 2)
        port_y = (low + high) / 2 - PORT_BOX / 2
    route.via_stack(cell, tech.MET2, tech.MET3, -PORT_BOX / 2, port_y, PORT_BOX / 2, port_y + PORT_BOX)
    exits = [Exit(nets["middle"], 0.0, port_y, "pocket")]

    # LEFT DRAINS up the left riser, and down to the bottom gate where crossed
    bar(cell, left_riser[0], max(s.center().x for s in left_drains) + BAR_OVERHANG, left_drain_row)
    riser_bottom = gate_bottom.bottom if cross_left else left_drain_row - PAD_WIDTH / 2
    route.rect(cell, tech.MET2, left_riser[0], riser_bottom, left_riser[1], exit_y)
    if cross_left:
        route.rect(cell, tech.MET2, left_riser[0], gate_bottom.bottom, gate_bottom.right, gate_bottom.top)
    centre = (left_riser[0] + left_riser[1]) / 2
    exit_pad(cell, centre, exit_y)
    exits.append(Exit(nets["left"], centre, exit_y))

    # RIGHT DRAINS up the right riser, along the top gate where crossed
    bar(cell, min(s.center().x for s in right_drains) - BAR_OVERHANG, right_riser[1], right_drain_row)
    route.rect(cell, tech.MET2, right_riser[0], right_drain_row - PAD_WIDTH / 2, right_riser[1], exit_y)
    if cross_right:
        route.rect(cell, tech.MET2, gate_top.left, gate_top.bottom, right_riser[1], gate_top.top)
    centre = (right_riser[0] + right_riser[1]) / 2
    exit_pad(cell, centre, exit_y)
    exits.append(Exit(nets["right"], centre, exit_y))

    # GATES that leave the pocket, on a pad at the bar's outer end
    if not cross_right:
        x = gate_top.left + PORT_BOX / 2
        exit_pad(cell, x, gate_top.bottom)
        exits.append(Exit(nets["top"], x, gate_top.bottom))
    if not cross_left:
        x = gate_bottom.right - PORT_BOX / 2
        exit_pad(cell, x, gate_bottom.top - PORT_BOX)
        exits.append(Exit(nets["bottom"], x, gate_bottom.top - PORT_BOX))

    core = mleft.extent + mright.extent + gate_top + gate_bottom
    core += db.DBox(left_riser[0], core.bottom, right_riser[1], exit_y + PORT_BOX)
    return exits, core


def pocket(layout, name, left, right, nets, cross_left, cross_right, kit="sky130"):
    """Two NMOS in an isolated p-well pocket with its ring, sources joined in the middle.

    The left device has its gate contacts at the top, the right one at the bottom. `nets` names the
    middle, left drain, right drain, top gate and bottom gate. A crossed side ties that side's drain
    to the other device's gate, as in the switch pair.
    """
    _check_pocket(left, right)
    return pocket_of_pairs(layout, name, [Pair(left, right, nets, cross_left, cross_right)], kit)


def pocket_of_pairs(layout, name, pairs, kit="sky130"):
    """Pairs side by side, left to right, in one p-well pocket with one ring.

    A single-finger device may share a pair with one of two or more fingers. Each pair's middle exit
    ties to the ring.
    """
    if not pairs:
        raise ValueError(f"pocket {name} has no pairs")
    for pair in pairs:
        _check_pair(pair.left, pair.right)
    cell = layout.create_cell(name)
    if len(pairs) == 1:
        exits, core = _pair(cell, pairs[0], kit)
    else:
        exits, core = [], db.DBox()
        for index, pair in enumerate(pairs):
            child = layout.create_cell(f"{name}_pair{index + 1}")
            pair_exits, pair_core = _pair(child, pair, kit)
            dx = tech.snap(0.0 if core.empty() else core.right + PAIR_GAP - pair_core.left)
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, 0))))
            exits += [Exit(item.net, item.x + dx, item.y, item.ring) for item in pair_exits]
            core += pair_core.moved(db.DVector(dx, 0))

    rung = ring(cell, "pocket", core.enlarged(RING_CLEARANCE, RING_CLEARANCE))
    for item in exits:
        if item.ring == "pocket":
            item.ring = rung.tap
    return Group(cell, exits, rung.tap, rung.tap.enlarged(tech.IMPLANT_TAP_ENCLOSURE, tech.IMPLANT_TAP_ENCLOSURE))


def tie(cell, x, tap):
    """Join a met3 riser to the met1 of a ring tap that it crosses."""
    top = tap.top
    route.via_stack(cell, tech.MET1, tech.MET3, x - PORT_BOX / 2, top - 0.41, x + PORT_BOX / 2, top)


def check_size(w, l, nf):
    if nf > 1 and w < TWO_ROW_MIN_WIDTH:
        raise ValueError(f"fingers of {w} um are too narrow for two via rows, {nf} fingers need {TWO_ROW_MIN_WIDTH} um")
    magic.check("nfet_01v8_lvt", {"w": w, "l": l, "nf": nf})


def switch_pair(layout, name, w, l, nf, kit="sky130"):
    """MNA (A, B, IN, IN) and MNB (B, A, IN, IN) with pocket, deep n-well and substrate rings.

    Ports: IN, A and B on met3 at the top edge, DNW and VSS on the met1 rings.
    """
    check_size(w, l, nf)
    cell = layout.create_cell(name)
    size = {"w": w, "l": l, "nf": nf}
    core = pocket(layout, f"{name}_pocket", size, size, {"middle": "IN", "left": "A", "right": "B"},
                  cross_left=True, cross_right=True, kit=kit)
    cell.insert(db.DCellInstArray(core.cell.cell_index(), db.DTrans()))

    # RINGS
    gap = tech.IMPLANT_TAP_ENCLOSURE + WELL_GAP
    deep = ring(cell, "dnwell", core.tap.enlarged(gap, gap), "DNW")
    substrate = ring(cell, "substrate", deep.extent.enlarged(WELL_GAP, WELL_GAP), "VSS")
    edge = substrate.tap

    # PORTS
    for exit_ in core.exits:
        route.rect(cell, tech.MET3, exit_.x - STUB / 2, exit_.y, exit_.x + STUB / 2, edge.top)
        if exit_.ring is not None:
            tie(cell, exit_.x, exit_.ring)
        route.pin(cell, tech.MET3, exit_.x - STUB / 2, edge.top - PORT_BOX, exit_.x + STUB / 2, edge.top, exit_.net)
    for node, tap in (("DNW", deep.tap), ("VSS", substrate.tap)):
        route.pin(cell, tech.MET1, tap.right - 0.41, tap.center().y - PORT_BOX / 2, tap.right, tap.center().y + PORT_BOX / 2, node)
    return cell
