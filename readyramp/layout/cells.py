# Cell layouts
import dataclasses
import math
from pathlib import Path

import klayout.db as db

from .. import design, kit as kits
from ..cells import CELLS
from . import array, pcells, rows

# cells drawn so far; the top cell osc32m has a schematic only
DRAWN = ("osc_cmc", "osc_latch", "osc_ref", "osc_trim")

STACK_HALF = 350
TOP_HALF = 820

# resistor chain, nm
SEGMENT_PITCH = 860
RING_CLEAR = 600
RING_BAR = array.TIE
HOP_RISE = 650

# trim array, nm
END_DUMMIES = 2
TRIAL_DEPTH = 200000
ARRAY_DROP = 4 * rows.TRACK_PITCH


def _ramp_cap(row, capacitor, bottom):
    """Ramp cap_cmim below the lower channel, reached through two via stacks.

    The top plate (TopMetal1) takes the ramp node and the bottom plate (Metal5) takes VSS, so the
    plate with the larger substrate capacitance sits on ground.
    """
    layout = row.layout
    cap = pcells.variant(layout, "cmim", {"w": pcells.um(capacitor.w), "l": pcells.um(capacitor.l)})
    mim = pcells.boxes(layout, cap, "MIM")[0]
    plate = pcells.boxes(layout, cap, "Metal5")[0]

    # two free columns over the plate, one for each net
    columns = sorted(row.gaps())
    first = columns[len(columns) // 2 - 1]
    wanted = [column for column in columns if column >= first + 3000]
    if not wanted:
        raise rows.RouteError("no second column for the ramp capacitor")
    x_bottom, x_top = first, wanted[0]
    row.reserved += [x_bottom, x_top]

    stack_y = bottom - TOP_HALF - 400
    origin_x = x_bottom - 1500 - mim.left
    origin_y = stack_y - TOP_HALF - 1200 - plate.top
    row.cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(origin_x, origin_y)))
    if x_top + TOP_HALF > origin_x + mim.right:
        raise rows.RouteError("ramp capacitor too narrow for its two via stacks")

    # VSS to Metal5, the ramp node to TopMetal1
    low = pcells.variant(layout, "via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                               "vn_columns": 2, "vn_rows": 2})
    high = pcells.variant(layout, "via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                                "vn_columns": 2, "vn_rows": 2,
                                                "vt1_columns": 1, "vt1_rows": 1})
    row.cell.insert(db.CellInstArray(low.cell_index(), db.Trans(x_bottom, stack_y)))
    row.cell.insert(db.CellInstArray(high.cell_index(), db.Trans(x_top, stack_y)))
    row.shape("Metal5", x_bottom - STACK_HALF, origin_y + plate.top - 200, x_bottom + STACK_HALF, stack_y)
    row.shape("TopMetal1", x_top - TOP_HALF, origin_y + mim.top - 200, x_top + TOP_HALF, stack_y)
    row.terminals.append(rows.Terminal(capacitor.bottom, x_bottom, stack_y + 310, "lower"))
    row.terminals.append(rows.Terminal(capacitor.top, x_top, stack_y + 310, "lower"))


def _resistor_chain(row, resistors, bottom, right_of=None):
    """Series rppd chain below the lower channel, in its own ptap1 ring.

    The segments stand side by side and are joined at alternating ends, so with an even count
    both chain ends lie at the top. The VSS end is strapped to the ring, whose top bar is taken
    up to the channel, and the other end hops over the ring on Metal2.
    """
    layout = row.layout
    count = len(resistors)
    for before, after in zip(resistors, resistors[1:]):
        if before.second != after.first or (before.w, before.l) != (after.w, after.l):
            raise rows.RouteError(f"{before.name} and {after.name} do not form one chain of equal segments")
    if count % 2 or resistors[-1].second != "VSS":
        raise rows.RouteError("the resistor chain needs an even number of segments and its last end on VSS")
    segment = pcells.variant(layout, "rppd", {"w": pcells.um(resistors[0].w), "l": pcells.um(resistors[0].l),
                                              "b": "0"})
    extent = segment.bbox()
    low_pad, high_pad = pcells.boxes(layout, segment, "Metal1")
    pad_x = rows._grid((low_pad.left + low_pad.right) // 2)

    # pick a free column for the signal end and one over the ring for VSS
    columns = sorted(column for column in row.gaps() if column not in row.reserved)
    middle = (row.placed[0].left + row.placed[-1].right) // 2
    if right_of is not None:
        columns = [column for column in columns if column - RING_CLEAR - RING_BAR - pad_x + extent.left >= right_of]
        if not columns:
            raise rows.RouteError("no free column for the resistor chain right of the capacitor")
    width = (count - 1) * SEGMENT_PITCH + extent.width()
    x_signal = min(columns, key=lambda column: abs(column - (middle - width // 2)))
    origin_x = x_signal - pad_x
    ring_left = origin_x + extent.left - RING_CLEAR - RING_BAR
    ring_right = origin_x + (count - 1) * SEGMENT_PITCH + extent.right + RING_CLEAR + RING_BAR
    wanted = [column for column in columns if x_signal + 1000 <= column <= ring_right - 1000]
    if not wanted:
        raise rows.RouteError("no free column over the resistor ring for VSS")
    x_ground = wanted[0]
    row.reserved += [x_signal, x_ground]

    # set the heights of the hop, the ring and the chain
    hop_y = bottom - 150
    ring_top = hop_y - HOP_RISE
    origin_y = ring_top - RING_BAR - RING_CLEAR - extent.top
    ring_bottom = origin_y + extent.bottom - RING_CLEAR - RING_BAR

    # place the segments
    for index in range(count):
        x = origin_x + index * SEGMENT_PITCH
        row.cell.insert(db.CellInstArray(segment.cell_index(), db.Trans(x, origin_y)))

    # join neighbours at the bottom after even segments and at the top after odd ones
    for index in range(count - 1):
        pad = low_pad if index % 2 == 0 else high_pad
        left = origin_x + index * SEGMENT_PITCH + pad.left
        right = origin_x + (index + 1) * SEGMENT_PITCH + pad.right
        row.shape("Metal1", left, origin_y + pad.bottom, right, origin_y + pad.top)

    # ring the chain with ptap1
    array.ring(row, db.Box(ring_left + RING_BAR, ring_bottom + RING_BAR, ring_right - RING_BAR, ring_top - RING_BAR))

    # strap the VSS end to the ring and take the top bar up
    ground_pad = origin_x + (count - 1) * SEGMENT_PITCH + pad_x
    row.shape("Metal1", ground_pad - rows.M1_HALF, origin_y + high_pad.bottom, ground_pad + rows.M1_HALF,
              ring_top - RING_BAR // 2)
    row.terminals.append(rows.Terminal("VSS", x_ground, ring_top - RING_BAR // 2, "lower"))

    # hop the signal end over the ring on Metal2
    pad_y = origin_y + (high_pad.bottom + high_pad.top) // 2
    row.via1(x_signal, pad_y)
    row.via1(x_signal, hop_y)
    row.shape("Metal2", x_signal - rows.M2_HALF, pad_y - rows.VIA_PAD_Y, x_signal + rows.M2_HALF,
              hop_y + rows.VIA_PAD_Y)
    row.terminals.append(rows.Terminal(resistors[0].first, x_signal, hop_y, "lower"))


def trim_rows(description):
    """Rows of the trim array from the bottom: leg fingers, then the binary units between dummy stripes.

    The units stand in common-centroid order with two dummies at each end. The fingers of the
    input, base and copy legs are interleaved over two rows, the second one reversed.
    """
    units = [stack for stack in description.stacks if stack.group == "units"]
    legs = [stack for stack in description.stacks if stack.group == "legs"]
    if not units:
        return []
    if any(stack.strips[0] != "VSS" for stack in units + legs):
        raise array.ArrayError("every device of the trim array must have its source on VSS")

    # units of each leg, the leg of 2**k units being bit k
    by_drain = {}
    for stack in units:
        by_drain.setdefault(stack.strips[1], []).append(stack)
    bits = len(by_drain)
    by_bit = {}
    for drain, members in by_drain.items():
        bit = int(math.log2(len(members)))
        if 2 ** bit != len(members) or bit in by_bit:
            raise array.ArrayError(f"trim legs of {sorted(len(m) for m in by_drain.values())} units are not binary")
        by_bit[bit] = list(members)
    columns = [array.dummy() for _ in range(END_DUMMIES)]
    for bit in array.binary_order(bits):
        stack = by_bit[bit].pop()
        columns.append(array.Column(stack.name, stack.strips[1], stack.gates[0]))
    columns += [array.dummy() for _ in range(END_DUMMIES)]
    unit = units[0]
    items = []

    # leg fingers spread over two rows
    if legs:
        fingers = {stack.name: len(stack.gates) for stack in legs}
        named = {stack.name: stack for stack in legs}
        order = array.spread(fingers)
        half = (len(order) + 1) // 2
        for part in (list(reversed(order[half:])), order[:half]):
            items.append(array.DeviceRow(legs[0].w, legs[0].l, [
                array.Column(name, named[name].strips[1], named[name].gates[0]) for name in part]))

    items += [
        array.StripeRow(unit.w, len(columns), tie_below=bool(legs)),
        array.DeviceRow(unit.w, unit.l, columns),
        array.StripeRow(unit.w, len(columns)),
    ]
    return items


def cap_rows(description):
    """Row of a MOS capacitor drawn as upright fingers in its own ring, one column a finger."""
    caps = [stack for stack in description.stacks if stack.group == "cap"]
    items = []
    for stack in caps:
        if any(net != "VSS" for net in stack.strips):
            raise array.ArrayError(f"{stack.name}: a capacitor of the array must have its drains and sources on VSS")
        columns = [array.Column(stack.name, "VSS", gate) for gate in stack.gates]
        items.append(array.DeviceRow(stack.w, stack.l, columns))
    return items


def _array(row, items, top):
    """Array below the lower channel, its tracks taken up left of it and VSS from its ring; return the ring."""
    left = row.placed[0].left
    nets = array.nets(items)
    free = [column for column in row.left_columns(len(nets) + 8)
            if column <= left - array.EXIT_CLEAR and column not in row.reserved]
    if len(free) < len(nets):
        raise rows.RouteError(f"no free columns for the trim array's {len(nets)} nets")
    exits = dict(zip(nets, free))
    row.reserved += list(exits.values())
    ring = array.draw(row, items, left, top, exits)

    # VSS from the ring's top bar
    inside = [column for column in row.gaps() if column not in row.reserved
              and ring.left + 1000 <= column <= ring.right - 1000]
    if not inside:
        raise rows.RouteError("no free column over the trim array's ring for VSS")
    row.reserved.append(inside[0])
    row.terminals.append(rows.Terminal("VSS", inside[0], ring.top - array.TIE // 2, "lower"))
    return ring


def _below(row, description, items, bottom):
    """Ramp capacitor, device array and resistor chain below a channel whose lowest track is at BOTTOM."""
    for capacitor in description.capacitors:
        _ramp_cap(row, capacitor, bottom - 4 * rows.TRACK_PITCH)
    ring = _array(row, items, bottom - ARRAY_DROP) if items else None
    if description.resistors:
        _resistor_chain(row, description.resistors, bottom - 4 * rows.TRACK_PITCH,
                        right_of=ring.right + RING_CLEAR if ring else None)


def draw(layout, description):
    cell = layout.create_cell(description.name)
    in_row = dataclasses.replace(description, stacks=[s for s in description.stacks if s.group == "row"])
    items = trim_rows(description) + cap_rows(description)
    row = rows.place(layout, cell, in_row)
    if description.capacitors or description.resistors or items:
        # the channel depth is known only after routing, so route once to find it
        trial = layout.create_cell(description.name + "_trial")
        probe = rows.place(layout, trial, in_row)
        _below(probe, description, items, -TRIAL_DEPTH)
        bottom, _ = rows.route(probe)
        layout.prune_cell(trial.cell_index(), -1)
        _below(row, description, items, bottom)
    rows.route(row)
    cell.flatten(True)

    # the ntap1 PCell draws an nBuLay that the deck finds too narrow once merged, and a plain well tie needs none
    cell.shapes(layout.layer(32, 0)).clear()
    return cell


def write(point_path="design/osc32m.json", out="build/gds"):
    """Draw every cell into OUT/NAME.gds; return the paths."""
    point = design.load(point_path)
    facts = kits.kit(point["kit"])
    pcells.register(facts["path"])

    # draw every cell before any of them replaces the ones in OUT
    with design.staged(out) as staging:
        for name in DRAWN:
            build = CELLS[name]
            layout = db.Layout()
            layout.dbu = 0.001
            cell = draw(layout, build(point))

            # keep only the drawn cell, without the PCell variants it was flattened from
            for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
                if layout.is_valid_cell_index(other):
                    layout.delete_cell(other)
            layout.write(str(staging / f"{name}.gds"))
    return [Path(out) / f"{name}.gds" for name in DRAWN]
