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


@dataclass
class Placed:
    diff: db.DBox
    strips: list = field(default_factory=list)  # met1 source and drain strips, left to right
    gates: list = field(default_factory=list)  # met1 gate contact pads
    extent: db.DBox = None


def _placed(top, device, trans):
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


def _via_pad(cell, x, y):
    """met1 pad and one via on a source or drain strip."""
    route.rect(cell, tech.MET1, x - PAD_WIDTH / 2, y - PAD_LENGTH / 2, x + PAD_WIDTH / 2, y + PAD_LENGTH / 2)
    route.rect(cell, tech.VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def _bar(cell, left, right, y):
    route.rect(cell, tech.MET2, left, y - PAD_WIDTH / 2, right, y + PAD_WIDTH / 2)


def _gate_bar(cell, pads, upward):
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


def check_size(w, l, nf):
    if nf > 1 and w < TWO_ROW_MIN_WIDTH:
        raise ValueError(f"fingers of {w} um are too narrow for two via rows, {nf} fingers need {TWO_ROW_MIN_WIDTH} um")
    magic.check("nfet_01v8_lvt", {"w": w, "l": l, "nf": nf})


def switch_pair(layout, name, w, l, nf, kit="sky130"):
    """MNA (A, B, IN, IN) and MNB (B, A, IN, IN) with pocket, deep n-well and substrate rings.

    Ports: IN (met3, top), A (met2, bottom), B (met2, top), DNW and VSS (met1 rings).
    """
    check_size(w, l, nf)
    cell = layout.create_cell(name)
    upper = magic.place(layout, "nfet_01v8_lvt", kit=kit, w=w, l=l, nf=nf, topc=1, botc=0)
    lower = magic.place(layout, "nfet_01v8_lvt", kit=kit, w=w, l=l, nf=nf, topc=0, botc=1)

    # PLACEMENT, both diffusions from y = 0 to w
    mirror = db.DTrans.M90 if nf == 1 else db.DTrans.R0
    upper_box = upper.dbbox().transformed(db.DTrans(mirror))
    upper_diff = next(upper.shapes(layout.layer(*tech.DIFF)).each()).dbox.transformed(db.DTrans(mirror))
    lower_box = lower.dbbox()
    lower_diff = next(lower.shapes(layout.layer(*tech.DIFF)).each()).dbox
    mna = _placed(cell, upper, db.DTrans(mirror, db.DVector(-DEVICE_GAP / 2 - upper_box.right, -upper_diff.bottom)))
    mnb = _placed(cell, lower, db.DTrans(db.DTrans.R0, db.DVector(DEVICE_GAP / 2 - lower_box.left, -lower_diff.bottom)))

    # SOURCE AND DRAIN ROWS
    if nf == 1:
        source_row = drain_row = w / 2
        a_drains, a_sources = mna.strips[:1], mna.strips[1:]
        b_sources, b_drains = mnb.strips[:1], mnb.strips[1:]
    else:
        source_row, drain_row = w - PAD_LENGTH / 2, PAD_LENGTH / 2
        a_sources, a_drains = mna.strips[0::2], mna.strips[1::2]
        b_sources, b_drains = mnb.strips[0::2], mnb.strips[1::2]
    for strip in a_sources + b_sources:
        _via_pad(cell, strip.center().x, source_row)
    for strip in a_drains + b_drains:
        _via_pad(cell, strip.center().x, drain_row)

    # GATES, MNA's at the top and MNB's at the bottom
    gate_b = _gate_bar(cell, mna.gates, upward=True)
    gate_a = _gate_bar(cell, mnb.gates, upward=False)

    # RISERS outside the devices
    a_riser_right = min(strip.center().x for strip in mna.strips) - BAR_OVERHANG - RISER_GAP
    a_riser = (a_riser_right - VERTICAL, a_riser_right)
    b_riser_left = max(strip.center().x for strip in mnb.strips) + BAR_OVERHANG + RISER_GAP
    b_riser = (b_riser_left, b_riser_left + VERTICAL)

    # IN: one source bar over both devices
    sources = a_sources + b_sources
    _bar(cell, min(s.center().x for s in sources) - BAR_OVERHANG, max(s.center().x for s in sources) + BAR_OVERHANG, source_row)

    # A: MNA's drains, down the left riser, along MNB's gate
    _bar(cell, a_riser[0], max(s.center().x for s in a_drains) + BAR_OVERHANG, drain_row)
    route.rect(cell, tech.MET2, a_riser[0], gate_a.bottom, a_riser[1], drain_row + PAD_WIDTH / 2)
    route.rect(cell, tech.MET2, a_riser[0], gate_a.bottom, gate_a.right, gate_a.top)

    # B: MNB's drains, up the right riser, along MNA's gate
    _bar(cell, min(s.center().x for s in b_drains) - BAR_OVERHANG, b_riser[1], drain_row)
    route.rect(cell, tech.MET2, b_riser[0], drain_row - PAD_WIDTH / 2, b_riser[1], gate_b.top)
    route.rect(cell, tech.MET2, gate_b.left, gate_b.bottom, b_riser[1], gate_b.top)

    # IN up to met3 between the devices
    if nf == 1:
        port_y = (gate_a.top + gate_b.bottom) / 2 - PORT_BOX / 2
    else:
        port_y = source_row + PAD_WIDTH / 2 - PORT_BOX
    route.via_stack(cell, tech.MET2, tech.MET3, -PORT_BOX / 2, port_y, PORT_BOX / 2, port_y + PORT_BOX)

    # RINGS
    core = mna.extent + mnb.extent + gate_a + gate_b
    pocket = ring(cell, "pocket", core.enlarged(RING_CLEARANCE, RING_CLEARANCE), "IN")
    gap = tech.IMPLANT_TAP_ENCLOSURE + WELL_GAP
    deep = ring(cell, "dnwell", pocket.tap.enlarged(gap, gap), "DNW")
    substrate = ring(cell, "substrate", deep.extent.enlarged(WELL_GAP, WELL_GAP), "VSS")
    edge = substrate.tap

    # PORTS
    route.via_stack(cell, tech.MET1, tech.MET3, -PORT_BOX / 2, pocket.tap.top - PORT_BOX, PORT_BOX / 2, pocket.tap.top)
    route.rect(cell, tech.MET3, -PORT_BOX / 2, port_y, PORT_BOX / 2, edge.top)
    route.pin(cell, tech.MET3, -PORT_BOX / 2, edge.top - PORT_BOX, PORT_BOX / 2, edge.top, "IN")
    route.rect(cell, tech.MET2, a_riser[0], edge.bottom, a_riser[1], gate_a.top)
    route.pin(cell, tech.MET2, a_riser[0], edge.bottom, a_riser[1], edge.bottom + PORT_BOX, "A")
    route.rect(cell, tech.MET2, b_riser[0], gate_b.bottom, b_riser[1], edge.top)
    route.pin(cell, tech.MET2, b_riser[0], edge.top - PORT_BOX, b_riser[1], edge.top, "B")
    for node, tap in (("DNW", deep.tap), ("VSS", substrate.tap)):
        route.pin(cell, tech.MET1, tap.right - 0.41, tap.center().y - PORT_BOX / 2, tap.right, tap.center().y + PORT_BOX / 2, node)
    return cell
