# Layout generator
from pathlib import Path

import klayout.db as db
import pytest

from readyramp import cells, design, kit
from readyramp.layout import array
from readyramp.layout import cells as layouts
from readyramp.layout import pcells, rows

ROOT = Path(__file__).resolve().parent.parent
METAL_TEXT = {(8, 25): (8, 0), (10, 25): (10, 0)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    paths = layouts.write(ROOT / "design/osc32m.json", tmp_path_factory.mktemp("gds"))
    loaded = {}
    for path in paths:
        layout = db.Layout()
        layout.read(str(path))
        loaded[path.stem] = layout
    return loaded


@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / "design/osc32m.json")


def _region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def test_drawn_cells_build(drawn):
    assert sorted(drawn) == sorted(layouts.DRAWN)
    for name, layout in drawn.items():
        assert layout.top_cell().name == name
        assert len(list(layout.each_cell())) == 1
        assert not layout.top_cell().bbox().empty()


def test_every_port_labelled_on_metal(drawn, point):
    for name in layouts.DRAWN:
        build = cells.CELLS[name]
        layout = drawn[name]
        found = {}
        for text_layer, metal_layer in METAL_TEXT.items():
            index = layout.find_layer(*text_layer)
            if index is None:
                continue
            metal = _region(layout, metal_layer)
            for shape in layout.top_cell().shapes(index).each():
                if shape.is_text():
                    point_at = shape.text.trans.disp
                    on_metal = not metal.interacting(db.Region(db.Box(point_at, point_at).enlarged(1))).is_empty()
                    found[shape.text.string] = found.get(shape.text.string, False) or on_metal
        for port in build(point).ports:
            assert found.get(port), f"{name}: port {port} has no label on metal"


def _dummies(description):
    return sum(column.dummy for item in layouts.trim_rows(description) if isinstance(item, array.DeviceRow)
               for column in item.columns)


def test_gate_count_matches_netlist(drawn, point):
    # one poly-over-active region for each MOS finger of the schematic and each dummy
    for name in layouts.DRAWN:
        description = cells.CELLS[name](point)
        layout = drawn[name]
        gates = (_region(layout, (5, 0)) & _region(layout, (1, 0))).merged()
        fingers = sum(len(stack.gates) for stack in description.stacks)
        assert gates.count() == fingers + _dummies(description), name
    assert _dummies(cells.osc_trim(point)) == 2 * layouts.END_DUMMIES


def test_binary_order_is_common_centroid():
    order = array.binary_order(5)
    assert len(order) == 31
    assert order == order[::-1]
    assert order[15] == 0
    for bit in range(5):
        places = [place for place, found in enumerate(order) if found == bit]
        assert len(places) == 2 ** bit
        assert sum(places) / len(places) == 15


def test_binary_order_of_three_bits():
    assert array.binary_order(3) == [2, 1, 2, 0, 2, 1, 2]


def test_spread_interleaves_every_group():
    order = array.spread({"NMI": 17, "NMB": 28, "NMC": 28})
    assert len(order) == 73
    assert [order.count(name) for name in ("NMI", "NMB", "NMC")] == [17, 28, 28]
    # no leg holds more than two neighbouring places
    assert all(len(set(order[index:index + 3])) > 1 for index in range(71))


def test_trim_rows(point):
    items = layouts.trim_rows(cells.osc_trim(point))
    kinds = [type(item).__name__ for item in items]
    assert kinds == ["DeviceRow", "DeviceRow", "StripeRow", "DeviceRow", "StripeRow"]
    units = items[3].columns
    assert [column.dummy for column in units[:2] + units[-2:]] == [True] * 4
    drains = [column.drain for column in units[2:-2]]
    assert drains == [f"U{bit}" for bit in array.binary_order(5)]
    legs = [column.name for item in items[:2] for column in item.columns]
    assert sorted(set(legs)) == ["NMB", "NMC", "NMI", "NMR"]
    assert [legs.count(name) for name in ("NMI", "NMB", "NMC", "NMR")] == [17, 28, 28, 8]
    assert items[2].count == items[4].count == len(units)


def test_cmc_has_one_ramp_capacitor(drawn, point):
    mim = _region(drawn["osc_cmc"], (36, 0)).merged()
    assert mim.count() == 1
    cap = point["cmc"]["ramp_cap"]
    box = mim.bbox()
    assert (box.width(), box.height()) == (round(cap["w"] * 1000), round(cap["l"] * 1000))


def test_ref_has_one_rppd_chain(drawn, point):
    layout = drawn["osc_ref"]
    bodies = _region(layout, (128, 0)).merged()
    resistor = point["ref"]["resistor"]
    assert bodies.count() == resistor["segments"] == 16
    for body in bodies.each():
        box = body.bbox()
        assert (box.width(), box.height()) == (round(resistor["w"] * 1000), round(resistor["l"] * 1000))


def test_ref_resistors_sit_alone_in_a_ring(drawn):
    layout = drawn["osc_ref"]
    chain = _region(layout, (128, 0)).bbox()
    activ = _region(layout, (1, 0)).merged()
    gates = _region(layout, (5, 0)) & activ

    # keep diffusion and MOS gates away from the chain
    near = db.Region(chain.enlarged(500))
    assert (activ & near).is_empty()
    assert (gates & db.Region(chain.enlarged(2000))).is_empty()

    # find one diffusion ring with the chain in its hole
    rings = [polygon for polygon in activ.each() if polygon.holes() == 1 and polygon.bbox().contains(chain.p1)
             and polygon.bbox().contains(chain.p2)]
    assert len(rings) == 1


def test_nokit_fails(tmp_path, cases):
    with pytest.raises(design.DesignError, match="nokit"):
        layouts.write(cases / "design_nokit.json", tmp_path)


def test_missing_pcell_library_fails(tmp_path):
    with pytest.raises(pcells.PCellError, match="no KLayout PCell library"):
        pcells.register(tmp_path)


def test_port_without_terminal_fails(point):
    description = cells.osc_cmc(point)
    description.ports.append("SPARE")
    layout = db.Layout()
    layout.dbu = 0.001
    pcells.register(kit.kit(point["kit"])["path"])
    cell = layout.create_cell("probe")
    row = rows.place(layout, cell, description)
    with pytest.raises(rows.RouteError, match="SPARE"):
        rows.route(row)


# Tracks kept apart. TRACK_SPACE is 260 nm, so spans 300 nm apart do not share a track.
SPANS = {"A": (0, 5000), "B": (0, 4000), "C": (4300, 9000)}


def test_tracks_without_apart_stay_neighbours():
    track_of, count = rows._assign(SPANS)
    assert track_of == {"B": 0, "A": 1, "C": 0}
    assert count == 2


@pytest.mark.parametrize("apart", [[(("A",), ("B",))], [(("B",), ("A",))]])
def test_apart_nets_leave_a_free_track(apart):
    # either order of the pair: A may not lie next to B, so it skips track 1 for track 2
    track_of, count = rows._assign(SPANS, apart)
    assert track_of == {"B": 0, "A": 2, "C": 0}
    assert count == 3


@pytest.mark.parametrize("start, tracks", [(4270, {"B": 0, "C": 0}), (4250, {"B": 0, "C": 2})])
def test_apart_nets_end_to_end(start, tracks):
    # B ends at 4000 nm. C starting 270 nm later, past TRACK_SPACE, shares B's track; 250 nm later it
    # counts as overlapping B, cannot follow it on its track and skips the neighbouring one
    track_of, _ = rows._assign({"B": (0, 4000), "C": (start, 9000)}, [(("B",), ("C",))])
    assert track_of == tracks


def test_ref_loop_tracks_are_not_next_to_the_timer(point):
    description = cells.osc_ref(point)
    layout = db.Layout()
    layout.dbu = 0.001
    pcells.register(kit.kit(point["kit"])["path"])
    row = rows.place(layout, layout.create_cell("probe"), description)
    rows.route(row)
    checked = 0
    for channel, heights in row.tracks.items():
        spans = row.spans[channel]
        for quiet in ("VP", "G", "D"):
            for loud in ("T", "TB", "READY", "X"):
                if quiet not in heights or loud not in heights:
                    continue
                (left, right), (start, end) = spans[quiet], spans[loud]
                if start < right + rows.TRACK_SPACE and left < end + rows.TRACK_SPACE:
                    checked += 1
                    assert abs(heights[quiet] - heights[loud]) > rows.TRACK_PITCH, (channel, quiet, loud)
    assert checked > 0


def test_apart_net_not_in_the_row_fails(point):
    description = cells.osc_ref(point)
    description.apart.append((("VP",), ("NOSUCH",)))
    layout = db.Layout()
    layout.dbu = 0.001
    pcells.register(kit.kit(point["kit"])["path"])
    row = rows.place(layout, layout.create_cell("probe"), description)
    with pytest.raises(rows.RouteError, match="NOSUCH"):
        rows.route(row)
