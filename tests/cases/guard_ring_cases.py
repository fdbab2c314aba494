import random
from pathlib import Path

import klayout.db as db

from sculpt import route, tech
from sculpt.primitives.guard_ring import KINDS, TAP_WIDTH, ring

CHANNEL_WIDTH = 1.0
CHANNEL_LENGTH = 0.35
DIFF_EXTENSION = 0.29  # source and drain past the gate
POLY_EXTENSION = 0.13  # gate endcap past the diffusion
CLEARANCE = 0.4  # device implant to the ring's clear area
WELL_GAP = 0.3  # one ring's outer edge to the next ring's clear area
POCKET_GAP = tech.IMPLANT_TAP_ENCLOSURE + WELL_GAP
PAIR_PITCH = 12.0  # between the two devices of a pair, far enough apart for separate rings

STYLES = ("ring", "missing", "gap", "notch", "swapped", "no dnwell")


# LAYOUTS


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, layout.create_cell("TOP")


def write(layout, folder, name, stream_format="GDS2"):
    """Write a layout to `name`.gds, in another stream format when asked."""
    path = Path(folder) / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.format = stream_format
    layout.write(str(path), options)
    return path


def garbled(folder, name, header=b"", size=4096, seed=130):
    """A file of random bytes, optionally behind a valid GDSII header record."""
    path = Path(folder) / f"{name}.gds"
    path.write_bytes(header + random.Random(seed).randbytes(size))
    return path


def truncated(source, folder, name):
    path = Path(folder) / f"{name}.gds"
    data = Path(source).read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


# DEVICES, gate centred on (x, y)


def _transistor(cell, x, y, implant):
    half_length = CHANNEL_LENGTH / 2
    diff = route.rect(cell, tech.DIFF, x - half_length - DIFF_EXTENSION, y - CHANNEL_WIDTH / 2,
                      x + half_length + DIFF_EXTENSION, y + CHANNEL_WIDTH / 2)
    poly = route.rect(cell, tech.POLY, x - half_length, y - CHANNEL_WIDTH / 2 - POLY_EXTENSION,
                      x + half_length, y + CHANNEL_WIDTH / 2 + POLY_EXTENSION)
    margin = tech.IMPLANT_TAP_ENCLOSURE
    return route.box_rect(cell, implant, diff.enlarged(margin, margin)) + poly


def nmos(cell, x, y):
    return _transistor(cell, x, y, tech.NSDM)


def pmos(cell, x, y):
    """A p+ device in an n-well of its own. Returns the n-well box."""
    extent = _transistor(cell, x, y, tech.PSDM)
    return route.box_rect(cell, tech.NWELL, extent.enlarged(tech.NWELL_TAP_ENCLOSURE, tech.NWELL_TAP_ENCLOSURE))


# RINGS


def _geometry(kind, inner):
    """The Ring that the primitive would return, drawn into a scratch layout."""
    layout, cell = new_layout()
    return ring(cell, kind, inner)


def _clear_except(cell, keep):
    for index in cell.layout().layer_indexes():
        info = cell.layout().get_info(index)
        if (info.layer, info.datatype) not in keep:
            cell.clear(index)


def _cut_tap(cell, box):
    layer = route.layer(cell, tech.TAP)
    kept = db.Region(cell.shapes(layer)) - db.Region(box.to_itype(cell.layout().dbu))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(kept)


def draw(top, kind, inner, node, style="ring"):
    """Draw a ring of `kind` around `inner` in its own cell, spoiled as `style` says, and return its geometry.

    A style is one of STYLES or a tuple of them, applied in order. A ring kind
    at the front of the tuple draws that kind in place of `kind`.
    """
    steps = (style,) if isinstance(style, str) else tuple(style)
    drawn = kind
    if steps and steps[0] in KINDS:
        drawn, steps = steps[0], steps[1:]
    unknown = [step for step in steps if step not in STYLES]
    if unknown:
        raise ValueError(f"unknown ring style {unknown}")
    geometry = _geometry(kind, inner)
    layout = top.layout()
    cell = layout.create_cell(f"RING_{kind.upper()}")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    tap = ring(cell, drawn, inner, node).tap

    # Cut across the middle of the tap's left side. A gap leaves one grid step
    # open, and a notch leaves one grid step of tap standing, so it stays closed.
    middle = tech.snap(tap.center().y)
    for step in steps:
        if step == "gap":
            _cut_tap(cell, db.DBox(tap.left - 0.05, middle, tap.left + TAP_WIDTH + 0.05, middle + tech.GRID))
        elif step == "notch":
            _cut_tap(cell, db.DBox(tap.left - 0.05, middle, tap.left + TAP_WIDTH - tech.GRID, middle + tech.GRID))
        elif step == "swapped":
            cell.swap(route.layer(cell, tech.PSDM), route.layer(cell, tech.NSDM))
        elif step == "missing":
            # A deep n-well without its ring keeps the well itself.
            _clear_except(cell, {tech.DNWELL})
        elif step == "no dnwell":
            cell.clear(route.layer(cell, tech.DNWELL))
    return geometry


# SCENES, each returning (layout, positions in um)


def substrate_nmos(x=3.0, y=-2.0, substrate="ring"):
    layout, top = new_layout()
    device = nmos(top, x, y)
    draw(top, "substrate", device.enlarged(CLEARANCE, CLEARANCE), "VSS", substrate)
    return layout, {"device": (x, y)}


def split_gate(x=3.0, y=-2.0):
    """A ringed substrate NMOS whose poly is drawn as two abutting halves, one of them in a child cell."""
    layout, top = new_layout()
    device = nmos(top, x, y)
    draw(top, "substrate", device.enlarged(CLEARANCE, CLEARANCE), "VSS")
    child = layout.create_cell("HALF")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    poly = route.layer(top, tech.POLY)
    top.shapes(poly).clear()
    half_length = CHANNEL_LENGTH / 2
    route.rect(top, tech.POLY, x - half_length, device.bottom, x, device.top)
    route.rect(child, tech.POLY, x, device.bottom, x + half_length, device.top)
    return layout, {"device": (x, y)}


def nwell_pmos(x=3.0, y=-2.0, nwell="ring"):
    layout, top = new_layout()
    well = pmos(top, x, y)
    margin = CLEARANCE - tech.NWELL_TAP_ENCLOSURE
    draw(top, "nwell", well.enlarged(margin, margin), "VPB", nwell)
    return layout, {"device": (x, y)}


def pocket_nmos(x=3.0, y=-2.0, pocket="ring", dnwell="ring", substrate="ring"):
    layout, top = new_layout()
    device = nmos(top, x, y)
    inside = draw(top, "pocket", device.enlarged(CLEARANCE, CLEARANCE), "IN", pocket)
    deep = draw(top, "dnwell", inside.tap.enlarged(POCKET_GAP, POCKET_GAP), "DNW", dnwell)
    draw(top, "substrate", deep.extent.enlarged(WELL_GAP, WELL_GAP), "VSS", substrate)
    centre = deep.inner.center()
    return layout, {"device": (x, y), "deep well": (round(centre.x, 3), round(centre.y, 3))}


def straddling(spec, x=3.0, y=-2.0):
    """A ringed substrate NMOS with a well box of `spec` over the right half of its gate."""
    layout, top = new_layout()
    device = nmos(top, x, y)
    draw(top, "substrate", device.enlarged(CLEARANCE, CLEARANCE), "VSS")
    well = route.rect(top, spec, x, device.bottom, device.right, device.top)
    centre = well.center()
    return layout, {"device": (x, y), "well": (round(centre.x, 3), round(centre.y, 3))}


def pmos_in_deep_nwell(x=3.0, y=-2.0):
    """A PMOS in an n-well of its own inside a ringed deep n-well, with no n-well ring."""
    layout, top = new_layout()
    well = pmos(top, x, y)
    deep = draw(top, "dnwell", well.enlarged(tech.DNWELL_NWELL_SPACE, tech.DNWELL_NWELL_SPACE), "DNW")
    draw(top, "substrate", deep.extent.enlarged(WELL_GAP, WELL_GAP), "VSS")
    return layout, {"device": (x, y)}


def stray_pocket_tap(x=3.0, y=-2.0):
    """A complete pocket stack whose deep n-well reaches out past its n+ ring to a p+ tap."""
    layout, top = new_layout()
    device = nmos(top, x, y)
    inside = draw(top, "pocket", device.enlarged(CLEARANCE, CLEARANCE), "IN")
    deep = draw(top, "dnwell", inside.tap.enlarged(POCKET_GAP, POCKET_GAP), "DNW")
    well = deep.inner.enlarged(tech.DNWELL_NWELL_INSIDE, tech.DNWELL_NWELL_INSIDE)
    reach = route.rect(top, tech.DNWELL, well.right - 1.0, well.bottom, deep.extent.right + 3.0, well.top)
    centre = reach.center()
    tap = route.rect(top, tech.TAP, centre.x + 0.5, centre.y - 0.5, centre.x + 1.5, centre.y + 0.5)
    route.box_rect(top, tech.PSDM, tap.enlarged(tech.IMPLANT_TAP_ENCLOSURE, tech.IMPLANT_TAP_ENCLOSURE))
    draw(top, "substrate", (deep.extent + reach).enlarged(WELL_GAP, WELL_GAP), "VSS")
    merged = (well + reach).center()
    return layout, {"device": (x, y), "deep well": (round(merged.x, 3), round(merged.y, 3))}


def bare_deep_nwell(x=3.0, y=-2.0, dnwell="ring"):
    """A deep n-well with nothing inside, in a substrate ring."""
    layout, top = new_layout()
    deep = draw(top, "dnwell", db.DBox(x - 2.0, y - 2.0, x + 2.0, y + 2.0), "DNW", dnwell)
    draw(top, "substrate", deep.extent.enlarged(WELL_GAP, WELL_GAP), "VSS")
    return layout, {"deep well": (x, y)}


def pair(scene, ringed_first, mirrored, x=3.0, y=-2.0):
    """One ringed and one bare device of a scene, drawn in either order, the ringed one on the left unless mirrored."""
    layout, top = new_layout()
    ringed, bare = (x, y), (x + PAIR_PITCH, y)
    if mirrored:
        ringed, bare = bare, ringed

    def place_ringed():
        if scene == "substrate":
            device = nmos(top, *ringed)
            draw(top, "substrate", device.enlarged(CLEARANCE, CLEARANCE), "VSS")
        elif scene == "nwell":
            well = pmos(top, *ringed)
            margin = CLEARANCE - tech.NWELL_TAP_ENCLOSURE
            draw(top, "nwell", well.enlarged(margin, margin), "VPB")
        else:
            device = nmos(top, *ringed)
            return draw(top, "pocket", device.enlarged(CLEARANCE, CLEARANCE), "IN").tap
        return None

    def place_bare():
        return nmos(top, *bare) if scene in ("substrate", "pocket") else pmos(top, *bare)

    if ringed_first:
        ringed_extent, bare_extent = place_ringed(), place_bare()
    else:
        bare_extent, ringed_extent = place_bare(), place_ringed()

    if scene == "pocket":
        # Both devices share one deep n-well, but only the ringed one has a pocket ring.
        core = ringed_extent + bare_extent.enlarged(CLEARANCE, CLEARANCE)
        deep = draw(top, "dnwell", core.enlarged(POCKET_GAP, POCKET_GAP), "DNW")
        draw(top, "substrate", deep.extent.enlarged(WELL_GAP, WELL_GAP), "VSS")
    return layout, {"ringed": ringed, "bare": bare}


def nothing(with_metal=True):
    """A top cell with no transistor and no deep n-well, only a stretch of met1."""
    layout, top = new_layout()
    if with_metal:
        route.rect(top, tech.MET1, 0, 0, 5, 0.5)
    return layout


def two_tops():
    """A ringed NMOS in one top cell and a bare one in a second top cell."""
    layout = substrate_nmos()[0]
    other = layout.create_cell("OTHER")
    nmos(other, 0, 0)
    return layout


# BUILT CELLS, flattened and spoiled


def _flat(source):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    top.flatten(True)
    return layout, top


def _region(top, spec):
    return db.Region(top.shapes(route.layer(top, spec)))


def _remove_tap(top, region):
    shapes = top.shapes(route.layer(top, tech.TAP))
    kept = _region(top, tech.TAP) - region
    shapes.clear()
    shapes.insert(kept)


def without_pocket_tap(source, folder, name):
    """A built cell with the p+ tap of every pocket ring removed."""
    layout, top = _flat(source)
    pocket = (_region(top, tech.TAP) & _region(top, tech.PSDM) & _region(top, tech.DNWELL)) - _region(top, tech.NWELL)
    _remove_tap(top, pocket)
    return write(layout, folder, name)


def with_substrate_gap(source, folder, name):
    """A built cell with a gap of one grid step across the left side of its substrate ring's tap."""
    layout, top = _flat(source)
    substrate = (_region(top, tech.TAP) & _region(top, tech.PSDM)) - _region(top, tech.NWELL) - _region(top, tech.DNWELL)
    edge = substrate.bbox().to_dtype(layout.dbu)
    middle = tech.snap(edge.center().y)
    cut = db.DBox(edge.left - 0.05, middle, edge.left + TAP_WIDTH + 0.05, middle + tech.GRID)
    _remove_tap(top, substrate & db.Region(cut.to_itype(layout.dbu)))
    return write(layout, folder, name)
