import klayout.db as db

from sculpt import route, tech
from tests.cases.guard_ring_cases import garbled, new_layout, truncated, write  # noqa: F401

SIDE = 10.0  # um, one MIM unit
PLATE_ENCLOSURE = 0.14  # capm.3, met3 around capm
UNIT_PITCH = 20.0  # between the units of a pair
ISLAND_MARGIN = 1.0  # island to the unit edge

LAYERS = {"nwell": tech.NWELL, "diff": tech.DIFF, "tap": tech.TAP,
          "poly": tech.POLY, "li1": tech.LI1, "met1": tech.MET1}


# UNITS


def unit(cell, x=0.0, y=0.0, side=SIDE):
    """A capm square on its met3 bottom plate, centred on (x, y). Returns the capm box."""
    half = side / 2
    capm = route.rect(cell, tech.CAPM, x - half, y - half, x + half, y + half)
    route.box_rect(cell, tech.MET3, capm.enlarged(PLATE_ENCLOSURE, PLATE_ENCLOSURE))
    return capm


def crossing(cell, spec, capm, reach=1.0, width=2.0):
    """A shape of `spec` across the right edge of `capm`, `reach` um each side of it. Returns the centre of the overlap."""
    centre = capm.center()
    route.rect(cell, spec, capm.right - reach, centre.y - width / 2, capm.right + reach, centre.y + width / 2)
    return round(capm.right - reach / 2, 3), round(centre.y, 3)


# SCENES, each returning (layout, positions in um)


def straddle(name, x=0.0, y=0.0):
    layout, top = new_layout()
    capm = unit(top, x, y)
    return layout, {"crossing": crossing(top, LAYERS[name], capm)}


def met1_edge(past):
    """met1 from inside the unit to `past` um beyond its right edge (negative stays inside)."""
    layout, top = new_layout()
    capm = unit(top)
    left = capm.right - 3.0
    route.rect(top, tech.MET1, left, -1.0, capm.right + past, 1.0)
    return layout, {"crossing": (round((left + capm.right) / 2, 3), 0.0)}


def island(x=0.0, y=0.0):
    """A PMOS capacitor island wholly inside one unit, with its n+ tap, li1 and met1.

    Every edge of every layer lies inside the unit, so each layer is named once, at the centre of its shape.
    """
    layout, top = new_layout()
    capm = unit(top, x, y)
    well = capm.enlarged(-ISLAND_MARGIN, -ISLAND_MARGIN)
    shapes = {"nwell": route.box_rect(top, tech.NWELL, well)}
    diff = shapes["diff"] = route.box_rect(top, tech.DIFF, well.enlarged(-1.5, -2.5))
    shapes["poly"] = route.rect(top, tech.POLY, diff.left + 0.5, diff.bottom - 0.5, diff.right - 0.5, diff.top + 0.5)
    shapes["tap"] = route.rect(top, tech.TAP, well.left + 0.3, well.top - 1.0, well.right - 0.3, well.top - 0.6)
    shapes["li1"] = route.rect(top, tech.LI1, well.left + 0.3, well.top - 1.1, well.right - 0.3, well.top - 0.5)
    shapes["met1"] = route.rect(top, tech.MET1, well.left + 0.3, well.bottom + 0.3, well.right - 0.3, well.bottom + 1.0)
    return layout, {name: (round(box.center().x, 3), round(box.center().y, 3)) for name, box in shapes.items()}


def outside(gap=0.0):
    """met1 along the right edge of the unit, `gap` um away from it on the outside."""
    layout, top = new_layout()
    capm = unit(top)
    route.rect(top, tech.MET1, capm.right + gap, -1.0, capm.right + gap + 2.0, 1.0)
    return layout, {}


def enclosing(margin=2.0, name="nwell"):
    """A shape of layer `name` over the whole unit, `margin` um past it on every side.

    A margin of 0 lays every edge on the capm edge, and a negative one leaves a square island inside the unit.
    """
    layout, top = new_layout()
    capm = unit(top)
    route.box_rect(top, LAYERS[name], capm.enlarged(margin, margin))
    centre = capm.center()
    return layout, {"unit": (round(centre.x, 3), round(centre.y, 3))}


def flush(past, name="nwell"):
    """A shape of layer `name` 2 um past the unit on three sides, its right edge `past` um beyond the capm edge.

    A `past` of 0 lays that edge exactly on the capm edge, and a negative one leaves it inside the unit.
    """
    layout, top = new_layout()
    capm = unit(top)
    right = capm.right + past
    route.rect(top, LAYERS[name], capm.left - 2.0, capm.bottom - 2.0, right, capm.top + 2.0)
    return layout, {"edge": (round(right, 3), round(capm.center().y, 3))}


def bridge():
    """One met1 strip from inside the left unit to inside the right unit of a pair."""
    layout, top = new_layout()
    left, right = unit(top, 0.0, 0.0), unit(top, UNIT_PITCH, 0.0)
    route.rect(top, tech.MET1, left.right - 1.0, -0.5, right.left + 1.0, 0.5)
    return layout, {"left": (left.right - 0.5, 0.0), "right": (right.left + 0.5, 0.0)}


def pair(left_first, mirrored):
    """Two units in child cells of their own, a met1 straddle on one and a larger poly straddle on the other.

    The met1 unit is drawn first when `left_first`, and sits on the right when `mirrored`.
    """
    layout, top = new_layout()
    places = {"met1": (0.0, 0.0), "poly": (UNIT_PITCH, -3.0)}
    if mirrored:
        places = {"met1": places["poly"], "poly": places["met1"]}
    sizes = {"met1": (1.0, 2.0), "poly": (1.5, 3.0)}
    order = ["met1", "poly"] if left_first else ["poly", "met1"]

    positions = {}
    for name in order:
        cell = layout.create_cell(f"UNIT_{name.upper()}")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        capm = unit(cell, *places[name])
        reach, width = sizes[name]
        positions[name] = crossing(cell, LAYERS[name], capm, reach, width)
    return layout, positions


def no_capm():
    layout, top = new_layout()
    route.rect(top, tech.MET1, 0.0, 0.0, 5.0, 0.5)
    return layout


def two_tops():
    layout, _ = straddle("met1")
    unit(layout.create_cell("OTHER"))
    return layout


def text_file(folder, name):
    path = folder / f"{name}.gds"
    path.write_text("* not a layout\n.end\n")
    return path
