"""klayout.db wires, via stacks, pins and labels, in um."""

import math

import klayout.db as db

from sculpt import tech


def layer(cell, spec):
    layout = cell.layout()
    return layout.layer(spec[0], spec[1])


def rect(cell, spec, left, bottom, right, top):
    box = db.DBox(tech.snap(left), tech.snap(bottom), tech.snap(right), tech.snap(top))
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty rectangle on {spec}: {box}")
    cell.shapes(layer(cell, spec)).insert(box)
    return box


def box_rect(cell, spec, box):
    return rect(cell, spec, box.left, box.bottom, box.right, box.top)


def cut_array(cell, cut, size, space, left, bottom, right, top):
    """Fill a region with as many cuts as fit, centred, and return their count."""
    pitch = size + space
    columns = int(math.floor((right - left - size) / pitch + 1e-9)) + 1
    rows = int(math.floor((top - bottom - size) / pitch + 1e-9)) + 1
    if right - left < size - 1e-9 or top - bottom < size - 1e-9:
        raise ValueError(f"no room for a {size} um cut in ({left}, {bottom}; {right}, {top})")
    x0 = tech.snap((left + right) / 2 - ((columns - 1) * pitch + size) / 2)
    y0 = tech.snap((bottom + top) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via_stack(cell, lower, upper, left, bottom, right, top):
    """Draw the same box on every routing layer from lower to upper, with cuts between each pair."""
    first, last = tech.STACK.index(lower), tech.STACK.index(upper)
    if first >= last:
        raise ValueError(f"via stack from {lower} to {upper} goes nowhere")
    for spec in tech.STACK[first:last + 1]:
        rect(cell, spec, left, bottom, right, top)
    for below, above in zip(tech.STACK[first:last], tech.STACK[first + 1:last + 1]):
        cut, _, _, size, space, enclosure, adjacent, upper_enclosure, upper_adjacent = tech.CUTS[(below, above)]
        margin = max(enclosure, adjacent, upper_enclosure, upper_adjacent)
        cut_array(cell, cut, size, space, left + margin, bottom + margin, right - margin, top - margin)


def pin(cell, spec, left, bottom, right, top, name):
    """A port: pin rectangle and text on the layer's pin purpose, text also on its label purpose."""
    rect(cell, spec, left, bottom, right, top)
    rect(cell, tech.PIN[spec], left, bottom, right, top)
    centre = db.DTrans(tech.snap((left + right) / 2), tech.snap((bottom + top) / 2))
    cell.shapes(layer(cell, tech.PIN[spec])).insert(db.DText(name, centre))
    cell.shapes(layer(cell, tech.LABEL[spec])).insert(db.DText(name, centre))


def label(cell, spec, x, y, name):
    """A text label on the layer's label purpose, naming the net under it."""
    cell.shapes(layer(cell, tech.LABEL[spec])).insert(db.DText(name, db.DTrans(tech.snap(x), tech.snap(y))))


def region(cell, spec):
    """Every shape of a layer in the cell and below it, merged, in database units."""
    return db.Region(cell.begin_shapes_rec(layer(cell, spec))).merged()


def boxes(cell, spec):
    """Bounding boxes of the merged shapes of one layer in a cell (not below it), in um."""
    dbu = cell.layout().dbu
    merged = db.Region(cell.shapes(layer(cell, spec))).merged()
    return [polygon.bbox().to_dtype(dbu) for polygon in merged.each()]
