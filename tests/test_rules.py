# Trim array structure check
import json
from pathlib import Path

import klayout.db as db
import pytest

from readyramp import cli, rules
from readyramp.layout import cells as layouts

ROOT = Path(__file__).resolve().parent.parent
SMALL = rules.Array(0.5, 2, 3, 1)
PITCH = 1240
LENGTH = 2680
GAP = 300


def _box(layout, layer, left, bottom, right, top):
    layout.top_cell().shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def _small(columns=5, stripe_gap=GAP, ring_gap=0, step=PITCH, stray_at=None):
    """A row of upright 0.5 um by 2 um devices with stripes and a ring, as the check expects."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("array")
    x = 0
    for _ in range(columns):
        _box(layout, rules.ACTIV, x, 0, x + 500, LENGTH)
        _box(layout, rules.GATPOLY, x - 180, 340, x + 680, LENGTH - 340)
        _box(layout, rules.GATPOLY, x - 180, LENGTH + stripe_gap, x + 680, LENGTH + stripe_gap + 500)
        _box(layout, rules.GATPOLY, x - 180, -stripe_gap - 500, x + 680, -stripe_gap)
        x += step

    # ring of p+ diffusion, its top bar cut by RING_GAP
    left, bottom, right, top = -2000, -3000, x + 1500, LENGTH + 3000
    middle = (left + right) // 2
    for layer in (rules.ACTIV, rules.PSD):
        _box(layout, layer, left, bottom, right, bottom + 300)
        _box(layout, layer, left, bottom, left + 300, top)
        _box(layout, layer, right - 300, bottom, right, top)
        _box(layout, layer, left, top - 300, middle, top)
        _box(layout, layer, middle + ring_gap, top - 300, right, top)

    # two more devices of the unit's size outside the ring
    if stray_at is not None:
        for index in range(2):
            _box(layout, rules.ACTIV, index * PITCH, stray_at, index * PITCH + 500, stray_at + LENGTH)
            _box(layout, rules.GATPOLY, index * PITCH - 180, stray_at + 340, index * PITCH + 680,
                 stray_at + LENGTH - 340)
    return layout


def test_small_array_holds():
    print("checking a small array drawn as the check expects")
    assert rules.check(_small(), SMALL) == []


def test_turned_array_holds():
    layout = _small()
    layout.top_cell().transform(db.Trans(db.Trans.R90))
    assert rules.check(layout, SMALL) == []


def test_ring_gap_of_the_minimum_width_fails():
    findings = rules.check(_small(ring_gap=210), SMALL)
    assert findings == ["no closed guard ring of p+ diffusion surrounds the unit row and its dummy stripes"]


def test_missing_dummy_fails():
    findings = rules.check(_small(columns=4), SMALL)
    assert findings == ["the unit row holds 4 devices, not 3 units and 1 dummies at each end"]


def test_extra_column_fails():
    findings = rules.check(_small(columns=6), SMALL)
    assert findings == ["the unit row holds 6 devices, not 3 units and 1 dummies at each end"]


@pytest.mark.parametrize("gap, holds", [(rules.STRIPE_REACH, True), (rules.STRIPE_REACH + 1, False)])
def test_stripe_reach(gap, holds):
    findings = rules.check(_small(stripe_gap=gap), SMALL)
    if holds:
        assert findings == []
    else:
        assert len(findings) == 10
        assert findings[0] == f"column 0 of the unit row has no dummy stripe above it within {rules.STRIPE_REACH} nm"


@pytest.mark.parametrize("stray_at", [-20000, 20000])
def test_row_is_the_largest_group_wherever_a_smaller_one_lies(stray_at):
    assert rules.check(_small(stray_at=stray_at), SMALL) == []


def test_uneven_pitch_fails():
    layout = _small()
    _box(layout, rules.ACTIV, 5 * PITCH + 100, 0, 5 * PITCH + 600, LENGTH)
    _box(layout, rules.GATPOLY, 5 * PITCH - 80, 340, 5 * PITCH + 780, LENGTH - 340)
    findings = rules.check(layout, SMALL)
    assert "the unit row is not on one pitch: steps of 1240 nm to 1340 nm" in findings


def test_no_unit_fails():
    findings = rules.check(_small(), rules.Array(0.5, 4, 3, 1))
    assert findings == ["no gate of the unit's size (0.5 um by 4 um) is drawn"]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no layout"):
        rules.load(tmp_path / "osc_trim.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "osc_trim.gds"
    path.write_bytes(b"not a layout\n" * 8)
    with pytest.raises(rules.RulesError, match="cannot read layout"):
        rules.load(path)


@pytest.fixture(scope="module")
def trim_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    print("drawing the cells to check osc_trim")
    layouts.write(ROOT / "design/osc32m.json", folder)
    return folder / "osc_trim.gds"


def test_drawn_trim_array_holds(trim_gds):
    with pytest.raises(SystemExit) as done:
        cli.main(["check-array", "--gds", str(trim_gds), "--design", str(ROOT / "design/osc32m.json")])
    assert done.value.code == 0


def test_drawn_trim_array_without_an_end_dummy_fails(trim_gds, tmp_path):
    unit = json.loads((ROOT / "design/osc32m.json").read_text())["trim"]["unit"]
    layout = rules.load(trim_gds)
    gates = (rules._region(layout, rules.GATPOLY) & rules._region(layout, rules.ACTIV)).merged()
    _, row = rules._row(gates, round(unit["w"] * 1000), round(unit["l"] * 1000))
    poly = layout.top_cell().shapes(layout.find_layer(*rules.GATPOLY))
    for shape in list(poly.each_overlapping(row[0])):
        poly.erase(shape)
    findings = rules.check(layout, rules.Array(unit["w"], unit["l"], 31, layouts.END_DUMMIES))
    assert "the unit row holds 34 devices, not 31 units and 2 dummies at each end" in findings


def test_check_array_without_layout_exits_2(tmp_path):
    with pytest.raises(SystemExit) as done:
        cli.main(["check-array", "--gds", str(tmp_path / "none.gds"), "--design", str(ROOT / "design/osc32m.json")])
    assert done.value.code == 2
