import math
from dataclasses import dataclass
from numbers import Real

import klayout.db as db

from sculpt import magic, route, tech
from sculpt.primitives.guard_ring import ring

# KIT VALUES of cap_mim_m3_1, from the kit's ngspice r+c corner files and its r+c model file.
# The model draws C = camimc·wc·lc + cpmimc·2·(wc + lc) with wc = w + m3_dw + tol_m3.
# Note that the kit's combined models, which signoff simulates, have no perimeter term and take
# sw_cap_mim_ca = 2.00 fF/um2 on w + sw_cap_mim_dw (0.15 um), which is 0.6 % lower at a 2 um side.
M3_DW = -0.025  # m3_dw, um
CORNERS = {  # kit library section: (camimc in fF/um2, cpmimc in fF/um, tol_m3 in um)
    "tt": (2.00, 0.19, 0.0),  # res_typical__cap_typical
    "hh": (2.231, 0.35, -0.0455),  # res_high__cap_high
    "ll": (1.778, 0.03, 0.0455),  # res_low__cap_low
    "hl": (1.778, 0.03, -0.065),  # res_high__cap_low
    "lh": (2.231, 0.35, 0.065),  # res_low__cap_high
}

# RULES between units
CAPM_SPACE = 0.84  # capm.2a
CAPM_VIA3_SPACE = 0.14  # capm.5
WIDE_MET4_SPACE = 0.4  # m4.5ab, the top plate is wider than 3 um from a side of 3.4 um
MET4_SPACE = 0.3  # m4.2

STRAP = 1.0  # met4 up each column, over every top plate and the gaps between rows, to the bus
BUS = 1.0  # met4 bus beyond the last row
PIN = 1.0  # length of the TOP and BOT pins
BOT_TAB = 0.6  # met3 below the first row that carries the BOT pin clear of every capm
RING_CLEARANCE = 0.5  # from the plates and the bus to the substrate ring


@dataclass
class Unit:
    """One generated unit, in its own coordinates (um)."""
    met3: db.DBox
    capm: db.DBox
    plate: db.DBox  # met4 top plate
    strip: db.DBox  # met4 strip over the bottom plate's via3
    via3: db.DBox  # bounding box of the strip's via3


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{what} = {value!r} is not a finite number")
    return float(value)


def _side(side):
    side = _number(side, "MIM side")
    try:
        magic.check("cap_mim_m3_1", {"w": side, "l": side})
    except magic.MagicError as error:
        raise ValueError(str(error)) from error
    return tech.snap(side)


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{what} = {value!r} is not a whole number of at least 1")
    return value


def _up_to_grid(length):
    return tech.snap(math.ceil(length / tech.GRID - 1e-6) * tech.GRID)


def _unit_pf(side, corner):
    area, perimeter, tolerance = CORNERS[corner]
    width = side + M3_DW + tolerance
    return (area * width * width + perimeter * 4 * width) / 1000


def capacitance_pf(side, units, corner="tt"):
    """Capacitance of `units` square units of `side` um by the kit's area and perimeter values."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, one of {', '.join(CORNERS)}")
    return _count(units, "unit count") * _unit_pf(_side(side), corner)


def units_for(target_pf, max_side=30):
    """Fewest equal units, and the least side on the grid, whose capacitance at tt reaches the target."""
    target = _number(target_pf, "target capacitance")
    if target <= 0:
        raise ValueError(f"target capacitance of {target} pF is not positive")
    max_side = _side(max_side)
    largest = _unit_pf(max_side, "tt")
    units = max(1, math.ceil(target / largest - 1e-12))

    # SIDE from the quadratic in the drawn width, then settled on the grid
    area, perimeter, tolerance = CORNERS["tt"]
    share = target / units * 1000
    width = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * share)) / (2 * area)
    side = _up_to_grid(width - M3_DW - tolerance)
    if side < tech.MIM_SIDE_MIN:
        raise ValueError(f"{target} pF is under one unit of the smallest side, {tech.MIM_SIDE_MIN} um")

    # The square root can leave the side a grid step either way.
    for _ in range(3):
        if units * _unit_pf(tech.snap(side - tech.GRID), "tt") >= target:
            side = tech.snap(side - tech.GRID)
    for _ in range(3):
        if units * _unit_pf(side, "tt") < target:
            side = tech.snap(side + tech.GRID)
    if not tech.MIM_SIDE_MIN <= side <= max_side or units * _unit_pf(side, "tt") < target:
        raise ValueError(f"no side on the grid gives {target} pF with {units} units")
    return units, side


def _unit(layout, side):
    cell = magic.place(layout, "cap_mim_m3_1", w=side, l=side)

    def boxes(spec):
        return sorted((shape.dbox for shape in cell.shapes(layout.layer(*spec)).each()), key=lambda box: box.left)

    met3, capm, met4 = boxes(tech.MET3), boxes(tech.CAPM), boxes(tech.MET4)
    if len(met3) != 1 or len(capm) != 1 or len(met4) != 2:
        raise ValueError(f"Magic's MIM unit of {side} um is not one met3 plate, one capm and two met4 shapes")
    plate, strip = met4
    if not plate.inside(capm[0]) or strip.overlaps(capm[0]):
        raise ValueError(f"Magic's MIM unit of {side} um has its met4 where the array does not expect it")
    via3 = db.DBox()
    for box in boxes(tech.VIA3):
        if box.inside(strip):
            via3 += box
    return cell, Unit(met3[0], capm[0], plate, strip, via3)


def pitch(unit):
    """Centre-to-centre distance of the units in x and y, in um."""
    across = max(unit.strip.right + WIDE_MET4_SPACE - unit.plate.left,
                 unit.capm.width() + CAPM_SPACE,
                 unit.via3.right + CAPM_VIA3_SPACE - unit.capm.left)
    up = max(unit.capm.height() + CAPM_SPACE, unit.strip.height() + MET4_SPACE)
    return _up_to_grid(across), _up_to_grid(up)


def mim_array(layout, name, side, columns, rows, substrate_ring=True):
    """columns x rows cap_mim_m3_1 units with the top plates on TOP (met4) and the bottom plates on BOT (met3)."""
    side = _side(side)
    columns, rows = _count(columns, "column count"), _count(rows, "row count")
    device, unit = _unit(layout, side)
    across, up = pitch(unit)
    cell = layout.create_cell(name)

    # UNITS
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(), db.DVector(across, 0), db.DVector(0, up),
                                  columns, rows))

    # BOTTOM PLATES, one met3 sheet with a tab for the pin
    last_x, last_y = (columns - 1) * across, (rows - 1) * up
    sheet = route.rect(cell, tech.MET3, unit.met3.left, unit.met3.bottom - BOT_TAB,
                       last_x + unit.met3.right, last_y + unit.met3.top)
    route.pin(cell, tech.MET3, sheet.left, sheet.bottom, sheet.left + PIN, unit.met3.bottom, "BOT")

    # TOP PLATES, a strap up each column to the bus
    centre = unit.plate.center().x
    bus_bottom = last_y + max(unit.strip.top + WIDE_MET4_SPACE, unit.plate.top)
    for column in range(columns):
        x = column * across + centre
        route.rect(cell, tech.MET4, x - STRAP / 2, unit.plate.top - STRAP, x + STRAP / 2, bus_bottom + BUS / 2)
    bus = route.rect(cell, tech.MET4, unit.plate.left, bus_bottom, last_x + unit.plate.right, bus_bottom + BUS)
    route.pin(cell, tech.MET4, bus.left, bus.bottom, bus.left + PIN, bus.top, "TOP")

    # SUBSTRATE RING, the reference of the bottom plate's parasitic
    if substrate_ring:
        extent = sheet + bus
        substrate = ring(cell, "substrate", extent.enlarged(RING_CLEARANCE, RING_CLEARANCE), "VSS")
        tap = substrate.tap
        route.pin(cell, tech.MET1, tap.right - 0.41, tap.center().y - 0.2, tap.right, tap.center().y + 0.2, "VSS")
    return cell
