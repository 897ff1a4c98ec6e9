# Row placement and channel routing
from dataclasses import dataclass, field

import klayout.db as db

from .pcells import LAYERS, PCellError, boxes, um, variant

# rules in nm
M1_HALF = 80
M2_HALF = 100
VIA_HALF = 95
VIA_PAD_X = 105
VIA_PAD_Y = 145
TRACK_PITCH = 500
TRACK_END = 150
TRACK_MIN = 1000
TRACK_SPACE = 260
GAP = 720
GROUP_GAP = 1600
POLY_PAD = 150
CONT_HALF = 80
POLY_CONT = 70
M1_END = 50
TIE_REACH = 19000
TIE_MARGIN = 2000


class RouteError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    channel: str


@dataclass
class Placed:
    name: str
    left: int
    right: int
    height: int


@dataclass
class Row:
    layout: db.Layout
    cell: db.Cell
    ports: list
    terminals: list = field(default_factory=list)
    placed: list = field(default_factory=list)
    reserved: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    apart: list = field(default_factory=list)

    def shape(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def via1(self, x, y):
        self.shape("Via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        self.shape("Metal1", x - VIA_PAD_X, y - VIA_PAD_Y, x + VIA_PAD_X, y + VIA_PAD_Y)

    def gaps(self):
        """Free Metal1 columns between and beside the devices."""
        columns = []
        for before, after in zip(self.placed, self.placed[1:]):
            middle = (before.right + after.left) // 2
            if after.left - before.right >= GROUP_GAP:
                columns += [middle - 400, middle + 400]
            else:
                columns.append(middle)
        right = self.placed[-1].right
        columns = [_grid(column) for column in columns] + self.left_columns(4)
        return columns + [_grid(right + 400 + 500 * index) for index in range(4)]

    def left_columns(self, count):
        """Metal1 columns left of the row, nearest first."""
        return [_grid(self.placed[0].left - 400 - 500 * index) for index in range(count)]


def _grid(value, step=10):
    return int(round(value / step)) * step


def _device(layout, stack):
    params = {"w": um(stack.w * len(stack.gates)), "l": um(stack.l), "ng": str(len(stack.gates))}
    return variant(layout, stack.kind, params)


def _place_stack(row, stack, x):
    layout = row.layout
    device = _device(layout, stack)
    activ = boxes(layout, device, "Activ")
    strips = [box for box in boxes(layout, device, "Metal1")]
    gates = boxes(layout, device, "GatPoly")
    left = min(box.left for box in activ)
    right = max(box.right for box in activ)
    top = max(box.top for box in activ)
    if len(strips) != len(stack.strips) or len(gates) != len(stack.gates):
        raise PCellError(f"{stack.name}: PCell drew {len(strips)} strips and {len(gates)} gates "
                         f"for {len(stack.strips)} and {len(stack.gates)}")
    dx = x - left
    row.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(dx, 0)))

    # source and drain strips down, gates up through a contacted poly pad
    for box, net in zip(strips, stack.strips):
        row.terminals.append(Terminal(net, _grid(dx + box.center().x, 5), box.bottom, "lower"))
    for box, net in zip(gates, stack.gates):
        gx = dx + box.center().x
        end = box.top
        row.shape("GatPoly", gx - POLY_PAD, end, gx + POLY_PAD, end + 2 * POLY_PAD)
        cont = end + POLY_PAD
        row.shape("Cont", gx - CONT_HALF, cont - CONT_HALF, gx + CONT_HALF, cont + CONT_HALF)
        row.terminals.append(Terminal(net, gx, cont - CONT_HALF - M1_END, "upper"))
    row.placed.append(Placed(stack.name, dx + left, dx + right, top))
    return dx + right


def _place_tap(row, name, net, x, size):
    device = variant(row.layout, name, {"w": um(size), "l": um(size)})
    activ = boxes(row.layout, device, "Activ")
    metal = boxes(row.layout, device, "Metal1")
    left = min(box.left for box in activ)
    dx = x - left
    row.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(dx, 0)))
    bottom = min(box.bottom for box in metal)
    center = _grid(dx + (min(box.left for box in metal) + max(box.right for box in metal)) // 2)
    row.terminals.append(Terminal(net, center, bottom, "lower"))
    right = dx + max(box.right for box in activ)
    row.placed.append(Placed(name, dx + left, right, max(box.top for box in activ)))
    return right


def place(layout, cell, description):
    """Place the taps and every stack of DESCRIPTION in one row; return the Row."""
    row = Row(layout, cell, list(description.ports), apart=list(description.apart))
    x = _place_tap(row, "ptap1", "VSS", 0, 0.78) + GAP
    nmos = [stack for stack in description.stacks if stack.kind == "nmos"]
    pmos = [stack for stack in description.stacks if stack.kind == "pmos"]
    for stack in nmos:
        x = _place_stack(row, stack, x) + GAP
    x += GROUP_GAP - GAP
    first_p = len(row.placed)

    # Give a long PMOS group an ntap1 at its left end, and another wherever the stretch since the
    # last one would pass twice the reach, because LU.a allows at most 20 um to a well tie.
    widths = []
    for stack in pmos:
        activ = boxes(layout, _device(layout, stack), "Activ")
        widths.append(max(box.right for box in activ) - min(box.left for box in activ) + GAP)
    if sum(widths) > TIE_REACH:
        x = _place_tap(row, "ntap1", "VDD", x, 1.0) + GAP
    stretch = 0
    for stack, width in zip(pmos, widths):
        if stretch and stretch + width > 2 * TIE_REACH - TIE_MARGIN:
            x = _place_tap(row, "ntap1", "VDD", x, 1.0) + GAP
            stretch = 0
        x = _place_stack(row, stack, x) + GAP
        stretch += width

    # one well over every PMOS and the ntap1, because separate wells would sit too close
    _place_tap(row, "ntap1", "VDD", x, 1.0)
    well = row.placed[first_p:]
    height = max(item.height for item in well)
    row.shape("NWell", well[0].left - 310, -310, well[-1].right + 310, height + 310)
    return row


def _columns(row):
    """Give each net that needs both channels a free column to cross the row."""
    free = [column for column in row.gaps() if column not in row.reserved]
    channels = {}
    for terminal in row.terminals:
        channels.setdefault(terminal.net, set()).add(terminal.channel)
    crossing = {}
    needs = sorted((net for net, seen in channels.items() if len(seen) > 1),
                   key=lambda net: -sum(t.net == net for t in row.terminals))
    for net in needs:
        xs = [t.x for t in row.terminals if t.net == net]
        middle = sum(xs) / len(xs)
        if not free:
            raise RouteError(f"no free column left for net {net}")
        column = min(free, key=lambda c: abs(c - middle))
        free.remove(column)
        crossing[net] = column
    return crossing


def _assign(intervals, apart=()):
    """Left-edge track assignment; INTERVALS maps net to (left, right).

    APART holds pairs of net groups that must not lie on neighbouring tracks where their spans
    overlap, so that a switching net does not couple into a quiet one along a shared run. Such a
    net moves to a further track, which leaves a free track between the two.
    """
    def clash(net, other):
        return any((net in one and other in two) or (net in two and other in one) for one, two in apart)

    tracks = []
    track_of = {}
    for net, (left, right) in sorted(intervals.items(), key=lambda item: item[1]):
        index = 0
        while True:
            if index == len(tracks):
                tracks.append([])
            fits = not tracks[index] or left >= tracks[index][-1][2] + TRACK_SPACE
            near = [item for side in (index - 1, index + 1) if 0 <= side < len(tracks) for item in tracks[side]]
            quiet = not any(clash(net, other) and start < right + TRACK_SPACE and left < end + TRACK_SPACE
                            for other, start, end in near)
            if fits and quiet:
                tracks[index].append((net, left, right))
                track_of[net] = index
                break
            index += 1
    return track_of, len(tracks)


def _intervals(points):
    intervals = {}
    for net, xs in points.items():
        left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
        if right - left < TRACK_MIN:
            grow = (TRACK_MIN - (right - left)) // 2
            left, right = left - grow, right + grow
        intervals[net] = (_grid(left, 5), _grid(right, 5))
    return intervals


def route(row):
    """Draw tracks, stubs, crossings and port labels; return the routed extent.

    Sources and drains reach the channel below the row and gates the channel above it. A net
    that needs both crosses the row on Metal1 in a free gap. No two nets share a Metal1 column,
    so a stub meets tracks of other nets only across layers.
    """
    used = {}
    for terminal in row.terminals:
        used.setdefault(terminal.net, []).append(terminal)

    # a net with one terminal that is no port is an inner node of a stack
    nets = {net: found for net, found in used.items() if len(found) > 1 or net in row.ports}
    missing = [port for port in row.ports if port not in nets]
    if missing:
        raise RouteError(f"ports with no terminal in the row: {', '.join(missing)}")
    row.terminals = [t for t in row.terminals if t.net in nets]
    unknown = sorted({net for pair in row.apart for group in pair for net in group} - set(nets))
    if unknown:
        raise RouteError(f"nets to keep apart that the row does not route: {', '.join(unknown)}")
    crossing = _columns(row)

    # lay tracks in each channel
    rails = {}
    for channel in ("lower", "upper"):
        points = {}
        for terminal in row.terminals:
            if terminal.channel == channel:
                points.setdefault(terminal.net, []).append(terminal.x)
        for net, column in crossing.items():
            points.setdefault(net, []).append(column)
        rails[channel] = (_intervals(points), *_assign(_intervals(points), row.apart))

    top = max(t.y for t in row.terminals if t.channel == "upper") + 300 + TRACK_PITCH // 2
    lower_y = {net: -(TRACK_PITCH + TRACK_PITCH * index) for net, index in rails["lower"][1].items()}
    upper_y = {net: top + TRACK_PITCH * index for net, index in rails["upper"][1].items()}
    row.tracks = {"lower": lower_y, "upper": upper_y}
    row.spans = {channel: rails[channel][0] for channel in rails}

    for channel, heights in row.tracks.items():
        intervals = rails[channel][0]
        for net, y in heights.items():
            left, right = intervals[net]
            row.shape("Metal2", left, y - M2_HALF, right, y + M2_HALF)

    # stubs from each terminal to its track
    for terminal in row.terminals:
        y = row.tracks[terminal.channel][terminal.net]
        low, high = sorted((terminal.y, y))
        row.shape("Metal1", terminal.x - M1_HALF, low, terminal.x + M1_HALF, high)
        row.via1(terminal.x, y)

    # crossings from the lower track to the upper one
    for net, column in crossing.items():
        low, high = row.tracks["lower"][net], row.tracks["upper"][net]
        row.shape("Metal1", column - M1_HALF, low, column + M1_HALF, high)
        row.via1(column, low)
        row.via1(column, high)

    # port labels on their tracks
    for port in row.ports:
        channel = "lower" if port in row.tracks["lower"] else "upper"
        left, right = rails[channel][0][port]
        y = row.tracks[channel][port]
        row.shape("Metal2.pin", left, y - M2_HALF, right, y + M2_HALF)
        text = db.Text(port, db.Trans((left + right) // 2, y))
        row.cell.shapes(row.layout.layer(*LAYERS["Metal2.text"])).insert(text)

    bottom = min(lower_y.values()) - TRACK_PITCH
    return bottom, max(upper_y.values()) + TRACK_PITCH
