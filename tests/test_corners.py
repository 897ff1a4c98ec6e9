# Worst-corner reduction
import math

import pytest

from readyramp.corners import CornerError, reduce, worst

IDD = {"name": "idd", "figure": "trim.idd_max_ua", "max": 80}
CAL = {"name": "cal", "figure": "cal.error_pct", "min": -1, "max": 1}
FREQ = {"name": "freq_mid", "figure": "osc.freq_mhz", "min": 30, "max": 34, "corners": ["tt"]}
STEP_FLOOR = {"name": "trim_monotonic", "figure": "trim.monotonic", "min": 1}
JITTER = {"name": "jitter", "figure": "jitter.period_rms_ps"}


def picked(values, row, expected):
    corner, _ = worst(values, row)
    assert corner == expected, f"picked corner {corner}, worst is {expected}"


@pytest.mark.parametrize("values, expected", [
    ({"tt": 52.0, "slow_hot": 61.5}, "slow_hot"),
    ({"tt": 61.5, "slow_hot": 52.0}, "tt"),
])
def test_maximum_row_takes_largest(values, expected):
    picked(values, IDD, expected)


@pytest.mark.parametrize("values, expected", [
    ({"tt": 1, "fast_cold": 0}, "fast_cold"),
    ({"tt": 0, "fast_cold": 1}, "tt"),
])
def test_minimum_row_takes_smallest(values, expected):
    picked(values, STEP_FLOOR, expected)


@pytest.mark.parametrize("values, expected", [
    ({"tt": 0.2, "slow_hot": -0.9}, "slow_hot"),
    ({"tt": -0.9, "slow_hot": 0.2}, "tt"),
    ({"tt": 0.95, "slow_hot": -0.3}, "tt"),
    ({"tt": -0.3, "slow_hot": 0.95}, "slow_hot"),
])
def test_two_sided_row_takes_nearest_limit(values, expected):
    picked(values, CAL, expected)


@pytest.mark.parametrize("values, expected", [
    ({"tt": 3.0, "slow_hot": 5.0}, "slow_hot"),
    ({"tt": 5.0, "slow_hot": 3.0}, "tt"),
])
def test_measured_row_takes_largest(values, expected):
    picked(values, JITTER, expected)


def test_limits_hold_at_and_fail_just_past():
    corners = ["tt", "slow_hot"]
    at_limit = reduce({"tt": {"trim.idd_max_ua": 60.0}, "slow_hot": {"trim.idd_max_ua": 80.0}}, [IDD], corners)
    assert at_limit["idd"].passed and at_limit["idd"].corner == "slow_hot"
    past = reduce({"tt": {"trim.idd_max_ua": 60.0}, "slow_hot": {"trim.idd_max_ua": 80.01}}, [IDD], corners)
    assert not past["idd"].passed
    low = reduce({"tt": {"cal.error_pct": -1.01}, "slow_hot": {"cal.error_pct": 0.0}}, [CAL], corners)
    assert not low["cal"].passed and low["cal"].corner == "tt"


def test_row_corners_limit_the_reduction():
    figures = {"tt": {"osc.freq_mhz": 31.0}, "slow_hot": {"osc.freq_mhz": 27.0}}
    result = reduce(figures, [FREQ], ["tt", "slow_hot"])
    assert result["freq_mid"].corner == "tt" and result["freq_mid"].passed


@pytest.mark.parametrize("figures, words", [
    ({"tt": {"trim.idd_max_ua": 50.0}}, "slow_hot was not run"),
    ({"tt": {"trim.idd_max_ua": 50.0}, "slow_hot": {}}, "no figure trim.idd_max_ua"),
    ({"tt": {"trim.idd_max_ua": 50.0}, "slow_hot": {"trim.idd_max_ua": None}}, "not a number"),
    ({"tt": {"trim.idd_max_ua": 50.0}, "slow_hot": {"trim.idd_max_ua": math.nan}}, "not a number"),
    ({"tt": {"trim.idd_max_ua": 50.0}, "slow_hot": {"trim.idd_max_ua": "61"}}, "not a number"),
])
def test_missing_or_garbled_figure_fails(figures, words):
    with pytest.raises(CornerError, match=words):
        reduce(figures, [IDD], ["tt", "slow_hot"])


def test_empty_and_unnamed_rows_fail():
    with pytest.raises(CornerError, match="no corner was measured"):
        worst({}, IDD)
    with pytest.raises(CornerError, match="names no figure"):
        reduce({"tt": {}}, [{"name": "idd", "max": 80}], ["tt"])
