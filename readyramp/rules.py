# Trim array structure check
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

# farthest a dummy stripe may stand from the end of a unit's diffusion, nm
STRIPE_REACH = 1000


class RulesError(Exception):
    pass


@dataclass
class Array:
    """What the trim array must hold: UNITS devices of W by L um and ENDS dummies at each end."""

    w: float
    l: float
    units: int
    ends: int


def load(path):
    """Read a GDS file with one top cell; raise RulesError if it can't be read."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read layout {path}: {error}") from None
    if len(layout.top_cells()) != 1:
        raise RulesError(f"layout {path} has {len(layout.top_cells())} top cells, not one")
    return layout


def _region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def _row(gates, w, l):
    """Largest set of unit-sized gates that stand side by side on the same span."""
    sizes = {(w, l), (l, w)}
    spans = {}
    for polygon in gates.each():
        box = polygon.bbox()
        if polygon.is_box() and (box.width(), box.height()) in sizes:
            upright = box.height() == l and box.width() == w
            key = (box.bottom, box.top) if upright else (box.left, box.right)
            spans.setdefault((upright, key), []).append(box)
    if not spans:
        return None, []
    (upright, _), boxes = max(spans.items(), key=lambda item: len(item[1]))
    return upright, sorted(boxes, key=lambda box: box.left if upright else box.bottom)


def check(layout, array):
    """Return the findings against ARRAY in LAYOUT's top cell; none means it holds."""
    w, l = round(array.w * 1000), round(array.l * 1000)
    activ = _region(layout, ACTIV)
    poly = _region(layout, GATPOLY)
    gates = (poly & activ).merged()
    upright, row = _row(gates, w, l)
    if not row:
        return [f"no gate of the unit's size ({array.w:g} um by {array.l:g} um) is drawn"]
    findings = []

    # one row of units with its end dummies, on one pitch
    wanted = array.units + 2 * array.ends
    if len(row) != wanted:
        findings.append(f"the unit row holds {len(row)} devices, not {array.units} units and {array.ends} "
                        f"dummies at each end")
    starts = [box.left if upright else box.bottom for box in row]
    steps = sorted({after - before for before, after in zip(starts, starts[1:])})
    if len(steps) > 1:
        findings.append(f"the unit row is not on one pitch: steps of {steps[0]} nm to {steps[-1]} nm")

    # a dummy stripe beyond each end of every column
    stripes = poly.not_interacting(activ)
    for index, gate in enumerate(row):
        diffusion = activ.interacting(db.Region(gate)).bbox()
        for side in ("above", "below") if upright else ("right", "left"):
            if not _stripe(stripes, gate, diffusion, side):
                findings.append(f"column {index} of the unit row has no dummy stripe {side} it within "
                                f"{STRIPE_REACH} nm")

    # a closed ring of p+ diffusion around the row and its stripes
    ties = (activ & _region(layout, PSD)) - _region(layout, NWELL)
    inside = row[0] + row[-1]
    for polygon in stripes.each():
        box = polygon.bbox()
        if box.overlaps(inside.enlarged(STRIPE_REACH + l, STRIPE_REACH + l)):
            inside += box
    if not any(_surrounds(polygon, inside) for polygon in ties.merged().each()):
        findings.append("no closed guard ring of p+ diffusion surrounds the unit row and its dummy stripes")
    return findings


def _stripe(stripes, gate, diffusion, side):
    """True when a stripe covers GATE's width just beyond DIFFUSION on SIDE."""
    for polygon in stripes.each():
        box = polygon.bbox()
        if side == "above":
            found = box.left <= gate.left and box.right >= gate.right and \
                diffusion.top < box.bottom <= diffusion.top + STRIPE_REACH
        elif side == "below":
            found = box.left <= gate.left and box.right >= gate.right and \
                diffusion.bottom - STRIPE_REACH <= box.top < diffusion.bottom
        elif side == "right":
            found = box.bottom <= gate.bottom and box.top >= gate.top and \
                diffusion.right < box.left <= diffusion.right + STRIPE_REACH
        else:
            found = box.bottom <= gate.bottom and box.top >= gate.top and \
                diffusion.left - STRIPE_REACH <= box.right < diffusion.left
        if found:
            return True
    return False


def _surrounds(polygon, box):
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (db.Region(box) - hole).is_empty():
            return True
    return False
