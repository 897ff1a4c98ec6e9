# Design point checks and all-or-nothing writers
import os
import re

import pytest

from readyramp import design, netlist
from readyramp.layout import cells as layouts
from readyramp.layout import rows

# the four cases that the review found to pass the old check
FOUND = [
    ("design_ref_negative_width.json", "ref.mr.w must be positive, got -0.5"),
    ("design_ref_zero_length.json", "ref.mr.l must be positive, got 0"),
    ("design_ref_negative_segments.json", "ref.resistor.segments must be a positive integer, got -3"),
    ("design_no_trim_unit.json", "trim.unit is missing"),
]
REFUSED = FOUND + [
    ("design_fractional_count.json", "trim.input_fingers must be a positive integer, got 16.5"),
    ("design_float_count.json", "ref.resistor.segments must be a positive integer, got 16.0"),
    ("design_bool_count.json", "trim.copy_fingers must be a positive integer, got True"),
    ("design_zero_fingers.json", "trim.base_fingers must be a positive integer, got 0"),
    ("design_odd_segments.json", "ref.resistor.segments must be even for the folded osc_ref layout, got 15"),
    ("design_text_width.json", "trim.switch.w must be a finite number, got '0.5'"),
    ("design_nan_length.json", "ref.loop_n.l must be a finite number, got nan"),
    ("design_no_leg_length.json", "trim.leg_length is missing"),
    ("design_no_ibias1.json", "currents.ibias1_mid_ua is missing"),
    ("design_mid_code_past.json", "target.mid_code must be an integer code from 0 to 31, got 32"),
    ("design_six_trim_bits.json", "target.trim_bits must be 5"),
    ("design_garbled.json", "is not valid JSON"),
]


def _snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def _filled(folder, names):
    """A folder that already holds stale outputs and a file of its own."""
    folder.mkdir()
    for name in names:
        (folder / name).write_text(f"* stale {name}\n")
    (folder / "notes.txt").write_text("kept\n")
    return folder


@pytest.mark.parametrize("case, message", REFUSED)
def test_bad_entry_is_refused(cases, case, message):
    print(f"loading {case}")
    with pytest.raises(design.DesignError) as raised:
        design.load(cases / case)
    assert str(raised.value).startswith(f"design point {cases / case}")
    assert message in str(raised.value)


def test_entries_just_inside_their_limits_pass(cases):
    point = design.load(cases / "design_edge.json")
    assert point["ref"]["mr"]["w"] == 0.001
    assert point["ref"]["resistor"]["segments"] == 2
    assert point["trim"]["input_fingers"] == 1
    assert point["target"]["mid_code"] == 31


def test_committed_point_passes(root):
    point = design.load(root / "design/osc32m.json")
    assert isinstance(point["ref"]["resistor"]["segments"], int)
    assert isinstance(point["cmc"]["nm0"]["w"], float)


@pytest.mark.parametrize("case, message", FOUND)
def test_refused_point_leaves_netlists_alone(tmp_path, cases, case, message):
    out = _filled(tmp_path / "cells", [f"{name}.spice" for name in ("osc_cmc", "osc_latch", "osc_ref")])
    before = _snapshot(out)
    print(f"netlist from {case} into {out}")
    with pytest.raises(design.DesignError, match=re.escape(message)):
        netlist.write(cases / case, out)
    assert _snapshot(out) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells"]


@pytest.mark.parametrize("case, message", FOUND)
def test_refused_point_leaves_layouts_alone(tmp_path, cases, case, message):
    out = _filled(tmp_path / "gds", [f"{name}.gds" for name in layouts.DRAWN])
    before = _snapshot(out)
    print(f"layout from {case} into {out}")
    with pytest.raises(design.DesignError, match=re.escape(message)):
        layouts.write(cases / case, out)
    assert _snapshot(out) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gds"]


def test_odd_segments_refused_by_both_writers(tmp_path, cases):
    for write in (netlist.write, layouts.write):
        with pytest.raises(design.DesignError, match="ref.resistor.segments must be even"):
            write(cases / "design_odd_segments.json", tmp_path / "out")
    assert not list(tmp_path.iterdir())


def test_netlists_replace_stale_ones_and_keep_other_files(tmp_path, root):
    out = _filled(tmp_path / "cells", ["osc_ref.spice"])
    written = netlist.write(root / "design/osc32m.json", out)
    assert sorted(path.name for path in out.iterdir()) == sorted([path.name for path in written] + ["notes.txt"])
    assert (out / "notes.txt").read_text() == "kept\n"
    assert "stale" not in (out / "osc_ref.spice").read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells"]


def test_edge_point_netlist(tmp_path, cases):
    written = {path.stem: path.read_text() for path in netlist.write(cases / "design_edge.json", tmp_path / "cells")}
    assert " w=0.001u l=4u ng=1 " in next(line for line in written["osc_ref"].splitlines()
                                           if line.startswith("XMR "))
    assert sum(line.startswith("XR") for line in written["osc_ref"].splitlines()) == 2
    assert "ng=1 " in next(line for line in written["osc_trim"].splitlines() if line.startswith("XNMI "))


def test_netlist_failing_midway_leaves_folder_alone(tmp_path, root, monkeypatch):
    out = _filled(tmp_path / "cells", ["osc_cmc.spice", "osc_ref.spice"])
    before = _snapshot(out)

    # fail on the third cell, after two netlists are built
    def broken(point):
        raise RuntimeError("osc_ref failed")
    monkeypatch.setitem(netlist.CELLS, "osc_ref", broken)
    with pytest.raises(RuntimeError, match="osc_ref failed"):
        netlist.write(root / "design/osc32m.json", out)
    assert _snapshot(out) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells"]


def test_layout_failing_midway_leaves_folder_alone(tmp_path, root, monkeypatch):
    out = _filled(tmp_path / "gds", ["osc_cmc.gds"])
    before = _snapshot(out)
    draw = layouts.draw

    # draw osc_cmc and osc_latch, then fail on osc_ref
    def failing(layout, description):
        if description.name == "osc_ref":
            raise rows.RouteError("osc_ref failed")
        return draw(layout, description)
    monkeypatch.setattr(layouts, "draw", failing)
    with pytest.raises(rows.RouteError, match="osc_ref failed"):
        layouts.write(root / "design/osc32m.json", out)
    assert _snapshot(out) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gds"]


def test_failed_move_puts_folder_back(tmp_path, monkeypatch):
    out = _filled(tmp_path / "out", ["a.txt", "b.txt"])
    before = _snapshot(out)
    replace = os.replace
    moves = []

    # let the first two moves through, then fail
    def failing(source, target):
        moves.append(target)
        if len(moves) == 3:
            raise OSError("disk full")
        return replace(source, target)
    with pytest.raises(OSError, match="disk full"):
        with design.staged(out) as staging:
            for name in ("a.txt", "b.txt", "c.txt"):
                (staging / name).write_text(f"new {name}\n")
            monkeypatch.setattr(design.os, "replace", failing)
    monkeypatch.undo()
    assert _snapshot(out) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


def test_failed_move_removes_created_folder(tmp_path, monkeypatch):
    def failing(source, target):
        raise OSError("read-only")
    with pytest.raises(OSError, match="read-only"):
        with design.staged(tmp_path / "new" / "out") as staging:
            (staging / "a.txt").write_text("new\n")
            monkeypatch.setattr(design.os, "replace", failing)
    assert not list(tmp_path.iterdir())
