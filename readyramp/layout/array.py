# Device arrays in a guard ring
from dataclasses import dataclass

import klayout.db as db

from . import rows
from .pcells import PCellError, boxes, um, variant

# rules in nm
POLY_END = 180
PAD_OUT = 370
CONT_IN = 140
PAD_HALF = 150
COLUMN_GAP = 740
ROW_GAP = 500
STRIPE_GAP = 300
STRIPE_LENGTH = 500
TIE = 300
TIE_INSET = 400
RING_CLEAR = 600
CONT_PITCH = 340
GATE_RISE = 400
SD_INNER = 70
SD_OUTER = 230
BAR_INNER = 20
BAR_OUTER = 280
EXIT_CLEAR = 250


class ArrayError(Exception):
    pass


@dataclass
class Column:
    """One single-finger NMOS standing upright: source at the bottom, drain at the top."""

    name: str
    drain: str
    gate: str
    dummy: bool = False


@dataclass
class DeviceRow:
    w: float
    l: float
    columns: list
    tie_below: bool = False
    y: int = 0


@dataclass
class StripeRow:
    """Dummy gate poly over field, one stripe over each column of a device row."""

    w: float
    count: int
    tie_below: bool = False
    y: int = 0


def dummy():
    return Column("dummy", "VSS", "VSS", dummy=True)


def binary_order(bits):
    """Common-centroid order of binary legs 1, 2, 4 ... over 2**bits - 1 places.

    Place p takes the leg of bit (bits - 1 - trailing zeros of p), so every leg is symmetric
    about the middle place, which the LSB holds alone.
    """
    order = []
    for place in range(1, 2 ** bits):
        zeros = (place & -place).bit_length() - 1
        order.append(bits - 1 - zeros)
    return order


def spread(counts):
    """Interleave groups of the given sizes so that each is spread evenly over the sequence."""
    total = sum(counts.values())
    slots = []
    for name, count in counts.items():
        slots += [((index + 0.5) * total / count, name) for index in range(count)]
    return [name for _, name in sorted(slots, key=lambda slot: (slot[0], list(counts).index(slot[1])))]


def pitch(w):
    return round(w * 1000) + COLUMN_GAP


def _tracks(device_row):
    """Nets of a device row that need a Metal2 track, gate nets first."""
    nets = []
    for column in device_row.columns:
        if not column.dummy and column.gate not in nets:
            nets.append(column.gate)
    for column in device_row.columns:
        if not column.dummy and column.drain not in nets and column.drain != "VSS":
            nets.append(column.drain)
    return nets


def _heights(layout, items):
    """Set the bottom of every row from y = 0 upward; return the tie strips and the top."""
    ties, y, previous = [], 0, None
    for item in items:
        if item.tie_below:
            if previous is not None:
                y += ROW_GAP
            ties.append(y)
            y += TIE + ROW_GAP
        elif previous is not None:
            y += STRIPE_GAP if isinstance(item, StripeRow) or isinstance(previous, StripeRow) else ROW_GAP
        item.y = y
        if isinstance(item, DeviceRow):
            device = _device(layout, item)
            y += max(box.right for box in boxes(layout, device, "Activ"))
        else:
            y += STRIPE_LENGTH
        previous = item
    return ties, y


def _device(layout, device_row):
    return variant(layout, "nmos", {"w": um(device_row.w), "l": um(device_row.l), "ng": "1"})


def ring_box(inner):
    """Outer box of the ring that ring() draws around INNER.

    The ptap1 PCell centres its contacts, so a side bar of any length can put its end contact
    closer than Cnt.b to the bottom bar's. The bottom is lowered until the side bars are
    340k + 140 nm long, which keeps the usual 160 nm end.
    """
    bottom = inner.bottom - (140 - inner.height()) % CONT_PITCH
    return db.Box(inner.left - TIE, bottom - TIE, inner.right + TIE, inner.top + TIE)


def ring(row, inner):
    """Closed ptap1 ring around INNER, drawn from four bars; return its outer box."""
    box = ring_box(inner)
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    _bar(row, left, top - TIE, right, top)
    _bar(row, left, bottom, right, bottom + TIE)
    _bar(row, left, bottom + TIE, left + TIE, top - TIE)
    _bar(row, right - TIE, bottom + TIE, right, top - TIE)

    # join the bar metal at the corners
    for x in (left, right - TIE):
        row.shape("Metal1", x + 70, bottom + 20, x + 230, top - 20)
    return box


def _bar(row, left, bottom, right, top):
    size = {"w": um((right - left) / 1000), "l": um((top - bottom) / 1000)}
    bar = variant(row.layout, "ptap1", size)
    activ = boxes(row.layout, bar, "Activ")[0]
    row.cell.insert(db.CellInstArray(bar.cell_index(), db.Trans(left - activ.left, bottom - activ.bottom)))


def nets(items):
    """Nets that leave the array on tracks, VSS aside."""
    found = []
    for item in items:
        if isinstance(item, DeviceRow):
            found += [net for net in _tracks(item) if net not in found]
    return found


def _right(items):
    right = 0
    for item in items:
        count = len(item.columns) if isinstance(item, DeviceRow) else item.count
        w = round(item.w * 1000)
        right = max(right, (count - 1) * pitch(item.w) + w + PAD_OUT)
    return right


def draw(row, items, left, top, exits):
    """Draw device and stripe rows, tie strips and the ring below a row's lower channel.

    The ring's outer box has its left edge at LEFT and its top at TOP. Every track leaves the
    ring on the left on Metal2 and turns up on Metal1 at its net's column in EXITS, where a
    lower-channel terminal of ROW takes it on. Sources, dummies and ties are joined to the
    ring on Metal1. Returns the ring's outer box.
    """
    missing = [net for net in nets(items) if net not in exits]
    if missing:
        raise ArrayError(f"no exit column for array nets {', '.join(missing)}")
    ties, height = _heights(row.layout, items)
    width = _right(items) + POLY_END

    # place the content inside the ring's clearance
    inner = db.Box(-POLY_END - RING_CLEAR, -RING_CLEAR, width - POLY_END + RING_CLEAR, height + RING_CLEAR)
    outline = ring_box(inner)
    dx = left - outline.left
    dy = top - outline.top
    box = ring(row, inner.moved(dx, dy))
    for net, x in exits.items():
        if x > box.left - EXIT_CLEAR:
            raise ArrayError(f"exit column of {net} at {x} nm is not left of the ring at {box.left} nm")

    # tie strips, strapped to both sides of the ring
    for y in ties:
        strip = db.Box(box.left + TIE + TIE_INSET, dy + y, box.right - TIE - TIE_INSET, dy + y + TIE)
        _bar(row, strip.left, strip.bottom, strip.right, strip.top)
        row.shape("Metal1", box.left + 70, strip.bottom + BAR_INNER, box.right - 70, strip.bottom + BAR_OUTER)

    vias = {}
    for item in items:
        if isinstance(item, StripeRow):
            _stripes(row, item, dx, dy)
        else:
            _device_row(row, item, dx, dy, box, exits, vias)

    # bring every track to its column and up towards the channel
    for net, ys in vias.items():
        x = exits[net]
        for y in ys:
            row.via1(x, y)
        row.shape("Metal1", x - rows.M1_HALF, min(ys), x + rows.M1_HALF, max(ys))
        row.terminals.append(rows.Terminal(net, x, max(ys), "lower"))
    return box


def _stripes(row, item, dx, dy):
    w, step = round(item.w * 1000), pitch(item.w)
    for index in range(item.count):
        x = dx + index * step
        row.shape("GatPoly", x - POLY_END, dy + item.y, x + w + POLY_END, dy + item.y + STRIPE_LENGTH)


def _device_row(row, item, dx, dy, box, exits, vias):
    layout = row.layout
    device = _device(layout, item)
    activ = boxes(layout, device, "Activ")
    gates = boxes(layout, device, "GatPoly")
    strips = boxes(layout, device, "Metal1")
    if len(gates) != 1 or len(strips) != 2:
        raise PCellError(f"nmos PCell drew {len(gates)} gates and {len(strips)} strips for one finger")
    w = max(box_.top for box_ in activ)
    length = max(box_.right for box_ in activ)
    step = pitch(item.w)
    y0 = dy + item.y

    # tracks in the middle of the channel length, the gate contacts just below them
    nets = _tracks(item)
    first = y0 + length // 2 - (len(nets) - 1) * rows.TRACK_PITCH // 2
    track_y = {net: first + index * rows.TRACK_PITCH for index, net in enumerate(nets)}
    contact_y = first - GATE_RISE
    if nets and (contact_y - PAD_HALF < y0 + gates[0].left or max(track_y.values()) > y0 + gates[0].right):
        raise ArrayError(f"{len(nets)} tracks do not fit along a {item.l} um channel")

    # sources of the row on one bar joined to the ring, and drains too where every one is on VSS
    row.shape("Metal1", box.left + 70, y0 + BAR_INNER, box.right - 70, y0 + BAR_OUTER)
    grounded = [column.drain == "VSS" for column in item.columns if not column.dummy]
    if any(grounded) and not all(grounded):
        raise ArrayError("a row must have all its drains on VSS or none")
    if any(grounded):
        row.shape("Metal1", box.left + 70, y0 + length - BAR_OUTER, box.right - 70, y0 + length - BAR_INNER)

    spans = {}
    for index, column in enumerate(item.columns):
        x = dx + index * step
        row.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.R90, x + w, y0)))

        # gate contact on a poly pad to the right of the active
        cx = x + w + CONT_IN + 80
        row.shape("GatPoly", x + w, contact_y - PAD_HALF, x + w + PAD_OUT, contact_y + PAD_HALF)
        row.shape("Cont", cx - 80, contact_y - 80, cx + 80, contact_y + 80)
        if column.dummy:
            # gate, drain and source of a dummy all on the source bar
            row.shape("Metal1", cx - 80, y0 + BAR_INNER, cx + 80, y0 + length - BAR_INNER)
            row.shape("Metal1", x, y0 + length - SD_OUTER, cx + 80, y0 + length - SD_INNER)
            continue

        gate_y = track_y[column.gate]
        row.shape("Metal1", cx - rows.VIA_PAD_X, contact_y - 130, cx + rows.VIA_PAD_X, gate_y)
        row.via1(cx, gate_y)
        spans.setdefault(column.gate, []).append(cx)

        # drain down from the top strip to its track
        if column.drain == "VSS":
            continue
        middle = x + w // 2
        drain_y = track_y[column.drain]
        row.shape("Metal1", middle - rows.M1_HALF, drain_y, middle + rows.M1_HALF, y0 + length - SD_INNER)
        row.via1(middle, drain_y)
        spans.setdefault(column.drain, []).append(middle)

    # tracks from their last via out to the exit column left of the ring
    for net, xs in spans.items():
        y = track_y[net]
        exit_x = exits[net]
        row.shape("Metal2", exit_x - rows.TRACK_END, y - rows.M2_HALF, max(xs) + rows.TRACK_END, y + rows.M2_HALF)
        vias.setdefault(net, []).append(y)
