# Cell layouts
from pathlib import Path

import klayout.db as db

from .. import design, kit as kits
from ..cells import CELLS

# cells drawn so far; osc_ref and osc_trim have schematics only
DRAWN = ("osc_cmc", "osc_latch")
from . import pcells, rows

STACK_HALF = 350
TOP_HALF = 820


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


def draw(layout, description):
    cell = layout.create_cell(description.name)
    row = rows.place(layout, cell, description)
    if description.capacitors:
        # the channel depth is known only after routing, so route once to find it
        trial = layout.create_cell(description.name + "_trial")
        probe = rows.place(layout, trial, description)
        bottom, _ = rows.route(probe)
        layout.prune_cell(trial.cell_index(), -1)
        for capacitor in description.capacitors:
            _ramp_cap(row, capacitor, bottom - 4 * rows.TRACK_PITCH)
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
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in DRAWN:
        build = CELLS[name]
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout, build(point))

        # keep only the drawn cell, without the PCell variants it was flattened from
        for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
            if layout.is_valid_cell_index(other):
                layout.delete_cell(other)
        path = out / f"{name}.gds"
        layout.write(str(path))
        written.append(path)
    return written
