"""Guard rings: pocket, deep n-well, PMOS n-well and substrate."""

from dataclasses import dataclass

import klayout.db as db

from sculpt import route, tech

TAP_WIDTH = 0.41  # licon in the middle with licon.7's 0.12 on each side
CONTACT_MARGIN = 0.12
NWELL_BAND = 1.45  # nwell.5a outside plus nwell.6 inside, rounded up
KINDS = ("pocket", "substrate", "nwell", "dnwell")


@dataclass
class Ring:
    kind: str
    inner: db.DBox  # clear area inside the ring
    tap: db.DBox  # outer edge of the tap
    extent: db.DBox  # outer edge of everything drawn, wells and implants included


def _frame(cell, spec, inner, outer):
    """Four rectangles between two boxes; the top and bottom ones carry the corners."""
    route.rect(cell, spec, outer.left, inner.top, outer.right, outer.top)
    route.rect(cell, spec, outer.left, outer.bottom, outer.right, inner.bottom)
    route.rect(cell, spec, outer.left, inner.bottom, inner.left, inner.top)
    route.rect(cell, spec, inner.right, inner.bottom, outer.right, inner.top)


def _contacts(cell, cut, size, space, inner, outer):
    """One row of cuts along each side, centred in the ring's width."""
    margin = CONTACT_MARGIN
    sides = [
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.bottom + margin, inner.left, inner.top - margin),
        (inner.right, inner.bottom + margin, outer.right, inner.top - margin),
    ]
    for left, bottom, right, top in sides:
        route.cut_array(cell, cut, size, space, left + margin, bottom + margin, right - margin, top - margin)


def _tap_ring(cell, inner, implant):
    outer = inner.enlarged(TAP_WIDTH, TAP_WIDTH)
    _frame(cell, tech.TAP, inner, outer)
    _frame(cell, implant, inner.enlarged(-tech.IMPLANT_TAP_ENCLOSURE, -tech.IMPLANT_TAP_ENCLOSURE),
           outer.enlarged(tech.IMPLANT_TAP_ENCLOSURE, tech.IMPLANT_TAP_ENCLOSURE))
    _frame(cell, tech.LI1, inner, outer)
    _frame(cell, tech.MET1, inner, outer)
    _contacts(cell, tech.LICON, tech.LICON_SIZE, tech.LICON_SPACE, inner, outer)
    cut, _, _, size, space = tech.CUTS[(tech.LI1, tech.MET1)][:5]
    _contacts(cell, cut, size, space, inner, outer)
    return outer


def ring(cell, kind, inner, node=None):
    """Draw a closed guard ring around `inner` (um) and label its metal with `node`."""
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind {kind!r}, one of {', '.join(KINDS)}")
    inner = db.DBox(tech.snap(inner.left), tech.snap(inner.bottom), tech.snap(inner.right), tech.snap(inner.top))
    implant_margin = tech.IMPLANT_TAP_ENCLOSURE

    if kind in ("pocket", "substrate"):
        tap = _tap_ring(cell, inner, tech.PSDM)
        extent = tap.enlarged(implant_margin, implant_margin)
    elif kind == "nwell":
        tap = _tap_ring(cell, inner, tech.NSDM)
        extent = tap.enlarged(tech.NWELL_TAP_ENCLOSURE, tech.NWELL_TAP_ENCLOSURE)
        route.box_rect(cell, tech.NWELL, extent)
    else:
        band_outer = inner.enlarged(NWELL_BAND, NWELL_BAND)
        _frame(cell, tech.NWELL, inner, band_outer)
        route.box_rect(cell, tech.DNWELL, inner.enlarged(tech.DNWELL_NWELL_INSIDE, tech.DNWELL_NWELL_INSIDE))
        offset = (NWELL_BAND - TAP_WIDTH) / 2
        tap = _tap_ring(cell, inner.enlarged(offset, offset), tech.NSDM)
        extent = band_outer

    if node:
        route.label(cell, tech.MET1, (tap.left + tap.right) / 2, tap.bottom + TAP_WIDTH / 2, node)
    return Ring(kind, inner, tap, extent)
