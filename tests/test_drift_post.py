# Drift bench post script
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("drift_post", ROOT / "benches" / "drift_post.py")
drift_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift_post)


def read(cases, name):
    return drift_post.points((cases / f"drift_post_{name}.txt").read_text())


def test_drift_against_hand_calculation(cases):
    # the largest departure from 32.0 MHz is 31.5 MHz at 125 C and 1.08 V, 1.5625 %
    value, worst = drift_post.drift(read(cases, "nominal"))
    assert value == pytest.approx(1.5625)
    assert worst == (125.0, 1.08)


@pytest.mark.parametrize("name, corner, value", [
    ("hot_worst", (125.0, 1.08), 6.25),
    ("cold_worst", (-40.0, 1.32), 6.25),
])
def test_worst_point_in_both_orders(cases, name, corner, value):
    found, worst = drift_post.drift(read(cases, name))
    assert worst == corner
    assert found == pytest.approx(value)


@pytest.mark.parametrize("name, words", [
    ("missing", "no frequency at 125 C 1.32 V"),
    ("repeated", "given twice"),
    ("zero", "has frequency 0"),
    ("garbled", "cannot read"),
    ("late", "starts 100.1 ns into its window"),
])
def test_bad_log_fails(cases, name, words):
    with pytest.raises(ValueError, match=words):
        read(cases, name)


def test_empty_log_fails():
    with pytest.raises(ValueError, match="no frequency"):
        drift_post.points("")


def test_point_just_inside_lateness_limit_is_kept(cases):
    assert read(cases, "nearly_late")[(-40.0, 1.08)] == pytest.approx(32.0)
