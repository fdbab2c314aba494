"""Tapered inverter chain with its NMOS in a p+ ring on the substrate and its PMOS in one n-well ring."""

import math
from dataclasses import dataclass

import klayout.db as db

from sculpt import magic, route, tech
from sculpt.primitives.guard_ring import TAP_WIDTH, ring
from sculpt.primitives.switch_pair import (BAR_OVERHANG, PAD_LENGTH, PORT_BOX, RING_CLEARANCE, RISER_GAP,
                                           STUB, WELL_GAP, bar, gate_bar, placed_device, via_pad)

PORTS = ["IN", "OUT", "VDD", "VSS"]

# SIZE RANGES
STAGES = (1, 6)
WIDTH = (0.42, 4.0)  # first stage's W, um
FANOUT = (1.0, 4.0)
PMOS_LENGTH = (0.35, 1.0)
NMOS_LENGTH = 0.35
WIDEST = 100.0  # total W of any one device, um
FINGER = {"nfet": 2.0, "pfet": 4.0}  # widest finger, um

# SPACINGS (um)
COLUMN_GAP = 0.4  # from one stage's riser pad to the next stage's devices
OVERLAP = 0.1  # of a source strip into its ring's metal
GATE_RISER = 0.3  # met2 from the NMOS gate bar to the PMOS gate bar


@dataclass
class Stage:
    nfet: dict  # finger W, L and finger count
    pfet: dict

    def width(self, kind):
        size = getattr(self, kind)
        return round(size["w"] * size["nf"], 3)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} = {value!r} is not a finite number")
    return value


def _on_grid(value, what):
    _number(value, what)
    if abs(tech.snap(value) - value) > 1e-9:
        raise ValueError(f"{what} = {value} um is off the {tech.GRID} um grid")
    return value


def _fingers(total, kind, length):
    count = max(1, math.ceil(total / FINGER[kind] - 1e-9))
    return {"w": tech.snap(total / count), "l": length, "nf": count}


def stage_sizes(stages, wn, wp, fanout, lp):
    """Each stage's NMOS and PMOS as finger W, L and finger count, or ValueError outside the ranges."""
    if isinstance(stages, bool) or not isinstance(stages, int):
        raise ValueError(f"stages = {stages!r} is not a whole number")
    if not STAGES[0] <= stages <= STAGES[1]:
        raise ValueError(f"stages = {stages} is outside {STAGES[0]} to {STAGES[1]}")
    for what, value in (("wn", wn), ("wp", wp)):
        _on_grid(value, what)
        if not WIDTH[0] <= value <= WIDTH[1]:
            raise ValueError(f"{what} = {value} um is outside {WIDTH[0]} to {WIDTH[1]} um")
    _number(fanout, "fanout")
    if not FANOUT[0] <= fanout <= FANOUT[1]:
        raise ValueError(f"fanout = {fanout} is outside {FANOUT[0]:g} to {FANOUT[1]:g}")
    _on_grid(lp, "lp")
    if not PMOS_LENGTH[0] <= lp <= PMOS_LENGTH[1]:
        raise ValueError(f"lp = {lp} um is outside {PMOS_LENGTH[0]} to {PMOS_LENGTH[1]} um")

    result = []
    widths = {"nfet": wn, "pfet": wp}
    lengths = {"nfet": NMOS_LENGTH, "pfet": lp}
    for index in range(stages):
        sizes = {}
        for kind in ("nfet", "pfet"):
            total = widths[kind] if index == 0 else tech.snap(result[-1].width(kind) * fanout)
            if total > WIDEST + 1e-9:
                raise ValueError(f"stage {index + 1}'s {kind} would be {total:g} um wide, over the {WIDEST:g} um "
                                 f"that a chain stage is drawn to")
            sizes[kind] = _fingers(total, kind, lengths[kind])
        result.append(Stage(sizes["nfet"], sizes["pfet"]))
    return result


@dataclass
class Column:
    """One stage's two devices, centred on the column's x, with the NMOS diffusion on y = 0."""
    nfet: object
    pfet: object
    pfet_y: float = 0.0  # PMOS diffusion centre
    x: float = 0.0  # column offset


def _device(layout, kind, size, gates_on_top, kit):
    return magic.place(layout, f"{kind}_01v8_lvt", kit=kit, w=size["w"], l=size["l"], nf=size["nf"],
                       topc=int(gates_on_top), botc=int(not gates_on_top))


def _diffusion(layout, device):
    return next(device.shapes(layout.layer(*tech.DIFF)).each()).dbox


def _reach(layout, device, gates_on_top):
    """Extent of a device and its gate bar from the diffusion centre, as (bottom, top)."""
    diff = _diffusion(layout, device)
    box = device.dbbox()
    pads = [shape.dbox for shape in device.shapes(layout.layer(*tech.MET1)).each()
            if shape.dbox.bottom >= diff.top - 1e-6 or shape.dbox.top <= diff.bottom + 1e-6]
    if gates_on_top:
        top = max(box.top, min(pad.bottom for pad in pads) + PAD_LENGTH)
        return box.bottom - diff.center().y, top - diff.center().y
    bottom = min(box.bottom, max(pad.top for pad in pads) - PAD_LENGTH)
    return bottom - diff.center().y, box.top - diff.center().y


def _riser(layout, nfet, pfet):
    """x of a stage's output riser from its centre line, clear of both devices' metal."""
    right = max(shape.dbox.right for device in (nfet, pfet) for shape in device.shapes(layout.layer(*tech.MET1)).each())
    return tech.snap(right + BAR_OVERHANG + RISER_GAP + PORT_BOX / 2)


def inverter_chain(layout, name, stages, wn, wp, fanout, lp, kit="sky130"):
    """`stages` inverters in a row, IN on the left and OUT on the right; see stage_sizes for the widths."""
    sizes = stage_sizes(stages, wn, wp, fanout, lp)
    cell = layout.create_cell(name)

    # DEVICES, NMOS gates contacted on top and PMOS gates below, so that both gate bars face the middle
    devices = [(_device(layout, "nfet", size.nfet, True, kit), _device(layout, "pfet", size.pfet, False, kit))
               for size in sizes]

    # X PLACEMENT: each column holds its devices and, on its right, the riser that carries its output
    columns, x = [], 0.0
    for nfet, pfet in devices:
        offset = tech.snap(x + max(nfet.dbbox().width(), pfet.dbbox().width()) / 2)
        columns.append(Column(nfet, pfet, x=offset))
        x = offset + _riser(layout, nfet, pfet) + PORT_BOX / 2 + COLUMN_GAP

    # NMOS ROW, diffusions centred on y = 0
    n_low = min(_reach(layout, nfet, True)[0] for nfet, _ in devices)
    n_high = max(_reach(layout, nfet, True)[1] for nfet, _ in devices)
    n_core = db.DBox(0.0, n_low, x - COLUMN_GAP, n_high)
    n_ring = ring(cell, "substrate", n_core.enlarged(RING_CLEARANCE, RING_CLEARANCE), "VSS")
    n_extent = n_ring.tap.enlarged(tech.IMPLANT_TAP_ENCLOSURE, tech.IMPLANT_TAP_ENCLOSURE)

    # PMOS ROW, bottoms level, with the n-well ring a well gap above the p+ ring's implant
    well_margin = TAP_WIDTH + tech.NWELL_TAP_ENCLOSURE + RING_CLEARANCE
    p_bottom = n_extent.top + WELL_GAP + well_margin
    reaches = [_reach(layout, pfet, False) for _, pfet in devices]
    for column, (low, _) in zip(columns, reaches):
        column.pfet_y = tech.snap(p_bottom - low)
    p_top = max(column.pfet_y + high for column, (_, high) in zip(columns, reaches))
    p_core = db.DBox(n_core.left, p_bottom, n_core.right, p_top)
    p_ring = ring(cell, "nwell", p_core.enlarged(RING_CLEARANCE, RING_CLEARANCE), "VDD")

    # LINK ROW between the two rings, where each output turns right to the next stage's gates
    link_y = tech.snap((n_ring.tap.top + p_ring.tap.bottom) / 2)

    risers = []
    for column in columns:
        if risers:
            _link(cell, risers[-1], column.x, link_y)
        risers.append(_wire_stage(cell, column, n_ring.inner.bottom, p_ring.inner.top))

    # PORTS: IN and OUT on met3 at the left and right edges of the link row, the supplies on the rings
    left = min(n_ring.tap.left, p_ring.extent.left)
    right = max(n_ring.tap.right, p_ring.extent.right)
    first = columns[0].x
    route.rect(cell, tech.MET3, left, link_y - PORT_BOX / 2, first + PORT_BOX / 2, link_y + PORT_BOX / 2)
    route.via_stack(cell, tech.MET2, tech.MET3, first - PORT_BOX / 2, link_y - PORT_BOX / 2,
                    first + PORT_BOX / 2, link_y + PORT_BOX / 2)
    route.pin(cell, tech.MET3, left, link_y - PORT_BOX / 2, left + PORT_BOX, link_y + PORT_BOX / 2, "IN")
    last = risers[-1]
    route.rect(cell, tech.MET3, last - PORT_BOX / 2, link_y - PORT_BOX / 2, right, link_y + PORT_BOX / 2)
    route.pin(cell, tech.MET3, right - PORT_BOX, link_y - PORT_BOX / 2, right, link_y + PORT_BOX / 2, "OUT")
    for node, tap in (("VDD", p_ring.tap), ("VSS", n_ring.tap)):
        middle = tap.center().y
        route.pin(cell, tech.MET1, tap.left, middle - PORT_BOX / 2, tap.left + TAP_WIDTH, middle + PORT_BOX / 2, node)
    return cell


def _wire_stage(cell, column, n_floor, p_ceiling):
    """Place one stage's devices, tie its sources to the rings and return the x of its output riser."""
    layout = cell.layout()
    n_y = -_diffusion(layout, column.nfet).center().y
    p_y = column.pfet_y - _diffusion(layout, column.pfet).center().y
    nfet = placed_device(cell, column.nfet, db.DTrans(db.DVector(column.x, n_y)))
    pfet = placed_device(cell, column.pfet, db.DTrans(db.DVector(column.x, p_y)))
    riser = column.x + _riser(layout, column.nfet, column.pfet)

    # SOURCES straight down to the p+ ring and up to the n+ ring in met1
    for strip in nfet.strips[0::2]:
        route.rect(cell, tech.MET1, strip.left, n_floor - OVERLAP, strip.right, strip.bottom)
    for strip in pfet.strips[0::2]:
        route.rect(cell, tech.MET1, strip.left, strip.top, strip.right, p_ceiling + OVERLAP)

    # DRAINS on a met2 bar through the diffusion's middle, into the riser's via pad
    for placed, y in ((nfet, 0.0), (pfet, column.pfet_y)):
        drains = placed.strips[1::2]
        for strip in drains:
            via_pad(cell, strip.center().x, y)
        bar(cell, min(strip.center().x for strip in drains) - BAR_OVERHANG, riser, y)
        route.via_stack(cell, tech.MET2, tech.MET3, riser - PORT_BOX / 2, y - PORT_BOX / 2,
                        riser + PORT_BOX / 2, y + PORT_BOX / 2)
    route.rect(cell, tech.MET3, riser - STUB / 2, 0.0, riser + STUB / 2, column.pfet_y)

    # GATES joined by a met2 riser on the column's centre line
    lower = gate_bar(cell, nfet.gates, upward=True)
    upper = gate_bar(cell, pfet.gates, upward=False)
    route.rect(cell, tech.MET2, column.x - GATE_RISER / 2, lower.bottom, column.x + GATE_RISER / 2, upper.top)
    return riser


def _link(cell, riser, gate_x, y):
    """One stage's output riser across to the next stage's gate riser, in met3 on the link row."""
    route.rect(cell, tech.MET3, riser - STUB / 2, y - PORT_BOX / 2, gate_x + PORT_BOX / 2, y + PORT_BOX / 2)
    route.via_stack(cell, tech.MET2, tech.MET3, gate_x - PORT_BOX / 2, y - PORT_BOX / 2,
                    gate_x + PORT_BOX / 2, y + PORT_BOX / 2)
