# Refinement against a stub simulator
import copy
import json
import math
import shutil
from pathlib import Path

import numpy
import pytest

from readyramp import design, refine, spec, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TARGET = spec.load_target(ROOT / "specs" / "osc32m.toml")
ROWS = {row["name"]: row for row in spec.load(ROOT / "signoff" / "osc32m.limits.toml").corners}

# corner scale of the stub's frequency, and seeds' offsets of its mismatch
SCALE = {"tt": 1.0, "slow_hot": 0.9, "fast_cold": 1.115, "sf_cap_wcs": 0.94, "fs_cap_bcs": 1.07}
OFFSETS = numpy.linspace(-1.0, 1.0, 30)


class Stub:
    """Smooth frequencies of the ramp capacitor, NM0 and the unit length, with a known optimum."""

    rows = ROWS

    def __init__(self, nm0_flat=4.45, spread=0.01, broken=None, spreads=None):
        self.nm0_flat, self.spread, self.broken = nm0_flat, spread, broken
        self.spreads = spreads or {}
        self.calls = 0

    def s0(self, point):
        return 0.0125 * 32.0 / point["trim"]["unit"]["l"]

    def freq(self, point, condition):
        cap, nm0 = point["cmc"]["ramp_cap"]["w"], point["cmc"]["nm0"]["w"]
        temp = ROWS[condition.corner]["temp"] if condition.temp is None else condition.temp
        current = (1 + condition.code * self.s0(point)) ** 0.92
        tempco = 0.02 * (nm0 - self.nm0_flat) * (temp - 27) / 100
        spread = self.spreads.get(condition.corner, self.spread)
        offset = 0 if condition.seed is None else spread * OFFSETS[condition.seed - 1]
        return 32.0 * 9.84 / cap * SCALE[condition.corner] * current / (1 + 16 * 0.012) ** 0.92 * (1 + tempco) * (1 + offset)

    def run(self, points, conditions, progress=lambda line: None):
        self.calls += 1
        found = []
        for point in points:
            figures = {}
            for condition in conditions:
                if self.broken == condition.name:
                    figures[condition.name] = refine.Figure(reason="CLK rose 0 times")
                else:
                    figures[condition.name] = refine.Figure(freq_mhz=self.freq(point, condition), cpu_s=1.0)
            found.append(figures)
        return found


def optimum(stub):
    """Known optimum of the stub: NM0 flat, the step on its goal, and the margins equal."""
    goal = TARGET.cal_step_pct - refine.STEP_GUARD_PCT
    s0 = (1 + goal / 100) ** (1 / 0.92) - 1
    length = 0.0125 * 32.0 / s0
    sigma = stub.spread * numpy.std(OFFSETS, ddof=1) / numpy.mean(1 + stub.spread * OFFSETS)
    norm = (1 + 16 * 0.012) ** 0.92
    top = min(SCALE[name] for name in refine.SLOW_CORNERS) * (1 + 31 * s0) ** 0.92 / norm
    bottom = max(SCALE[name] for name in refine.FAST_CORNERS) / norm
    # slow margin top*k*(1-3s)/low - 1 equals fast margin 1 - bottom*k*(1+3s)/high, with k = 32*9.84/C
    k = 2 / (top * (1 - 3 * sigma) / TARGET.low_mhz + bottom * (1 + 3 * sigma) / TARGET.high_mhz)
    return {"ramp_cap": 32.0 * 9.84 / k, "nm0": stub.nm0_flat, "unit_length": length}


@pytest.fixture
def point():
    return design.load(ROOT / "design" / "osc32m.json")


def test_reaches_the_known_optimum(point):
    stub = Stub()
    refiner = refine.Refiner(point, TARGET, stub, max_evaluations=24)
    outcome = refiner.run()
    best = outcome.best.sizes
    known = optimum(stub)
    print(f"refine on the stub: {len(outcome.trajectory)} evaluations, {best}, optimum {known}")
    assert outcome.met, outcome.misses
    assert len(outcome.trajectory) <= 24
    assert best["nm0"] == pytest.approx(known["nm0"], abs=0.05)
    assert best["ramp_cap"] == pytest.approx(known["ramp_cap"], abs=0.02)
    assert best["unit_length"] == pytest.approx(known["unit_length"], abs=0.2)
    assert abs(outcome.best.metrics["balance_pct"]) <= refine.BALANCE_LIMIT_PCT


def test_out_of_reach_slope_is_named_and_the_point_kept(point, tmp_path):
    # no NM0 inside its bounds flattens this stub
    stub = Stub(nm0_flat=30.0)
    path = tmp_path / "osc32m.json"
    shutil.copy(ROOT / "design" / "osc32m.json", path)
    before = path.read_bytes()
    refiner = refine.Refiner(point, TARGET, stub, max_evaluations=12)
    outcome = refiner.run()
    names = [miss[0] for miss in outcome.misses]
    print(f"out of reach: {outcome.stopped}; misses {outcome.misses}")
    assert not outcome.met
    assert "slope_cold" in names and "slope_hot" in names
    written = refine.conclude(outcome, refiner, path, tmp_path / "report.md", TARGET, ROWS, "build/tables")
    assert written == [tmp_path / "report.md"]
    assert path.read_bytes() == before
    assert "slope_hot" in (tmp_path / "report.md").read_text()


def test_evaluation_count_is_a_hard_limit(point):
    stub = Stub(nm0_flat=30.0)
    refiner = refine.Refiner(point, TARGET, stub, max_evaluations=5)
    outcome = refiner.run()
    assert len(outcome.trajectory) <= 5
    assert outcome.stopped == "the search used its 5 evaluations"


def test_run_without_figure_is_reported(point):
    stub = Stub(broken="slow_hot_top")
    refiner = refine.Refiner(point, TARGET, stub, max_evaluations=6)
    with pytest.raises(refine.RefineError, match="slow_hot_top gave no figure: CLK rose 0 times"):
        refiner.run()
    assert refiner.trajectory[0].metrics == {}


def test_mismatch_run_without_figure_is_reported(point):
    stub = Stub(broken="fast_cold_seed7")
    refiner = refine.Refiner(point, TARGET, stub, max_evaluations=6)
    with pytest.raises(refine.RefineError, match="fast_cold_seed7 at the start gave no figure"):
        refiner.run()


def test_deck_that_does_not_oscillate_gives_no_figure(tmp_path):
    # CLK held at a level by a source, as from an oscillator that never started
    deck = (CASES / "refine_flat_clk.sp").read_text()
    figure = refine.transient(deck, tmp_path / "flat", 1.2, "ihp-sg13g2")
    print(f"flat CLK: {figure}")
    assert figure.freq_mhz is None
    assert "CLK rose 0 times" in figure.reason


def test_deck_that_fails_gives_no_figure(tmp_path):
    figure = refine.transient("refine: broken\nxdut a b nothing\n.control\nset num_threads=1\nrun\n.endc\n.end\n",
                              tmp_path / "broken", 1.2, "ihp-sg13g2")
    assert figure.freq_mhz is None and figure.reason


def test_slope_against_hand_calculation():
    # 32.0, 32.4 and 32.7 MHz: -0.4/32.4 = -1.2346 %, +0.3/32.4 = +0.9259 %, 0.7/32.4 = 2.1605 %
    cold, hot, span = refine.slope(32.0, 32.4, 32.7)
    assert cold == pytest.approx(-1.2346, abs=1e-4)
    assert hot == pytest.approx(0.9259, abs=1e-4)
    assert span == pytest.approx(2.1605, abs=1e-4)


def test_margins_pick_the_least_in_either_order():
    low, high = TARGET.low_mhz, TARGET.high_mhz
    for top in ({"slow_hot": 33.0, "sf_cap_wcs": 34.0}, {"slow_hot": 34.0, "sf_cap_wcs": 33.0}):
        for bottom in ({"fast_cold": 30.0, "fs_cap_bcs": 31.0}, {"fast_cold": 31.0, "fs_cap_bcs": 30.0}):
            slow, slow_corner, fast, fast_corner = refine.margins(top, bottom, 0.01, 0.02, low, high)
            assert top[slow_corner] == 33.0 and bottom[fast_corner] == 31.0
            assert slow == pytest.approx((33.0 * 0.97 / low - 1) * 100)
            assert fast == pytest.approx((1 - 31.0 * 1.06 / high) * 100)


def test_margins_need_both_sides():
    with pytest.raises(refine.RefineError, match="coverage needs"):
        refine.margins({}, {"fast_cold": 30.0}, 0.01, 0.01, 31.68, 32.32)


def test_sigma_needs_two_samples():
    assert refine.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2) / 2)
    with pytest.raises(refine.RefineError, match="at least 2"):
        refine.sigma([1.0])


def final(metrics, steps):
    evaluation = refine.Evaluation(1, "search", {}, {}, metrics=dict(metrics, steps_pct=steps))
    return evaluation


GOOD = {"slope_cold_pct": 0.2, "slope_hot_pct": 0.2, "f_mid_mhz": 32.0, "balance_pct": 0.0, "slow_margin_pct": 0.1,
        "fast_margin_pct": 0.1, "slow_corner": "slow_hot", "fast_corner": "fast_cold"}


@pytest.mark.parametrize("key, inside, outside, miss", [
    ("slope_cold_pct", -0.499, -0.501, "slope_cold"),
    ("slope_hot_pct", 0.499, 0.501, "slope_hot"),
    ("f_mid_mhz", 30.0, 29.99, "f_mid"),
    ("f_mid_mhz", 34.0, 34.01, "f_mid"),
    ("balance_pct", 0.299, 0.301, "balance"),
    ("balance_pct", -0.299, -0.301, "balance"),
    ("slow_margin_pct", 0.0, -0.001, "coverage_slow"),
    ("fast_margin_pct", 0.0, -0.001, "coverage_fast"),
])
def test_each_target_just_either_side(point, key, inside, outside, miss):
    refiner = refine.Refiner(point, TARGET, Stub())
    steps = {"tt": 1.1, "sf_cap_wcs": 1.19}
    assert refiner.misses(final(dict(GOOD, **{key: inside}), steps)) == []
    assert [found[0] for found in refiner.misses(final(dict(GOOD, **{key: outside}), steps))] == [miss]


def test_step_just_either_side(point):
    refiner = refine.Refiner(point, TARGET, Stub())
    assert refiner.misses(final(GOOD, {"tt": 1.2, "fast_cold": 1.1})) == []
    for steps in ({"tt": 1.2001, "fast_cold": 1.1}, {"tt": 1.1, "fast_cold": 1.2001}):
        assert [found[0] for found in refiner.misses(final(GOOD, steps))] == [f"step0_{max(steps, key=steps.get)}"]


def edges_wave(periods, stop=3.6e-6):
    """A square CLK whose rising edges fall at the cumulative sums of PERIODS from 2.6 us."""
    rises = 2.6e-6 + numpy.cumsum(periods)
    time = numpy.sort(numpy.r_[2.6e-6, rises - 1e-12, rises + 1e-12, rises + periods / 2, stop])
    clk = numpy.zeros_like(time)
    for rise, period in zip(rises, periods):
        clk[(time >= rise) & (time < rise + period / 2)] = 1.2
    return time, clk, numpy.full_like(time, -36e-6)


def test_measure_settled_clock():
    time, clk, supply = edges_wave(numpy.full(30, 31.25e-9))
    figure = refine.measure(time, clk, supply, 1.2)
    assert figure.freq_mhz == pytest.approx(32.0, rel=1e-6)
    assert figure.idd_ua == pytest.approx(36.0, rel=1e-6)


def test_measure_refuses_a_moving_period():
    periods = numpy.linspace(31.0e-9, 31.2e-9, 30)
    figure = refine.measure(*edges_wave(periods), 1.2)
    assert figure.freq_mhz is None and "moved by" in figure.reason


def test_measure_refuses_too_few_edges():
    figure = refine.measure(*edges_wave(numpy.full(10, 31.25e-9)), 1.2)
    assert figure.freq_mhz is None and "fewer than" in figure.reason


def test_mismatch_header_uses_the_mismatch_sections():
    header = refine.corner_header(ROWS["slow_hot"], refine.Condition("s", "slow_hot", 16, seed=7), "ihp-sg13g2")
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in header and ".option seed=7" in header and ".temp 125" in header
    plain = refine.corner_header(ROWS["tt"], refine.Condition("t", "tt", 16, temp=-40), "ihp-sg13g2")
    assert "mismatch" not in plain and ".temp -40" in plain


def test_wrong_kit_fails():
    from readyramp import kit
    with pytest.raises(kit.KitError, match="nokit"):
        refine.corner_header(ROWS["tt"], refine.Condition("t", "tt", 16), "nokit")


def test_each_side_takes_its_own_corners_spread(point):
    for slow, fast in ((0.01, 0.02), (0.02, 0.01)):
        stub = Stub(spreads={"slow_hot": slow, "fast_cold": fast})
        refiner = refine.Refiner(point, TARGET, stub)
        sigmas, _ = refiner.measure_sigma(point, "the start")
        assert sigmas["slow"] == pytest.approx(slow * numpy.std(OFFSETS, ddof=1), rel=1e-3)
        assert sigmas["fast"] == pytest.approx(fast * numpy.std(OFFSETS, ddof=1), rel=1e-3)


def test_equal_samples_fail():
    with pytest.raises(refine.RefineError, match="mismatch did not act"):
        refine.sigma([32.0] * 30)


def test_best_is_the_least_worst_residual_in_either_order():
    first = refine.Evaluation(1, "search", {}, {}, residuals=[0.5, -3.0, 0.1])
    second = refine.Evaluation(2, "search", {}, {}, residuals=[2.0, 0.2, -0.3])
    for trajectory in ([first, second], [second, first]):
        assert min(trajectory, key=refine.worst_residual) is second


def test_measure_just_either_side_of_its_limits():
    # 20 periods need 21 rising edges
    assert refine.measure(*edges_wave(numpy.full(refine.WINDOW + 1, 31.25e-9)), 1.2).freq_mhz is not None
    assert refine.measure(*edges_wave(numpy.full(refine.WINDOW, 31.25e-9)), 1.2).freq_mhz is None
    # the second half of the window 0.099 % and 0.101 % longer than the first
    for moved, settled in ((0.099, True), (0.101, False)):
        half = refine.WINDOW // 2
        periods = numpy.r_[numpy.full(half + 1, 31.25e-9), numpy.full(half, 31.25e-9 * (1 + moved / 100))]
        figure = refine.measure(*edges_wave(periods), 1.2)
        assert (figure.freq_mhz is not None) == settled, (moved, figure.reason)


def test_a_simulated_point_is_not_simulated_again(point):
    stub = Stub()
    refiner = refine.Refiner(point, TARGET, stub)
    refiner.sigmas = {"slow": 0.01, "fast": 0.01}
    vector = [9.84, 4.6, 32.0]
    refiner.evaluate([vector], "search")
    calls = stub.calls
    again = refiner.evaluate([vector, [9.841, 4.6, 32.0]], "search")
    assert stub.calls == calls and again[0] is again[1] and len(refiner.trajectory) == 1


def test_too_few_evaluations_are_refused(point):
    with pytest.raises(refine.RefineError, match="3 derivatives"):
        refine.Refiner(point, TARGET, Stub(), max_evaluations=3).run()


def test_start_outside_the_bounds_is_refused(point):
    wide = copy.deepcopy(point)
    wide["cmc"]["nm0"]["w"] = 12.5
    with pytest.raises(refine.RefineError, match="cmc.nm0.w is 12.5 um, outside"):
        refine.Refiner(wide, TARGET, Stub()).run()


def table_widths(text):
    return {len(line.split("|")) - 2 for line in text.splitlines() if line.startswith("|") and "---" not in line}


def tables_of(text):
    """Column count of each header and separator pair."""
    lines = text.splitlines()
    return [(len(lines[index].split("|")), len(lines[index + 1].split("|")))
            for index in range(len(lines) - 1) if lines[index + 1].startswith("| ---")]


def test_report_of_a_met_run_and_the_written_point(point, tmp_path):
    stub = Stub()
    refiner = refine.Refiner(point, TARGET, stub, model=lambda point, conditions: {"tt": 32.0})
    outcome = refiner.run()
    path = tmp_path / "osc32m.json"
    shutil.copy(ROOT / "design" / "osc32m.json", path)
    written = refine.conclude(outcome, refiner, path, tmp_path / "report.md", TARGET, ROWS, "build/tables",
                              command="ready-ramp refine design/osc32m.json", date="2026-12-25", s0=0.0123)
    assert written == [tmp_path / "report.md", path]
    refined = design.load(path)
    assert refined["note"].startswith(refine.REFINED_BY)
    assert refined["cmc"]["nm0"]["w"] == outcome.best.sizes["nm0"]
    assert refined["trim"]["unit"]["l"] == outcome.best.sizes["unit_length"]
    assert refined["currents"]["s0_pct"] == 1.23
    text = (tmp_path / "report.md").read_text()
    assert all(header == separator for header, separator in tables_of(text))
    assert "| tt | 16 |" in text and "no model figure" in text


def test_report_of_a_run_without_figure(point, tmp_path):
    refiner = refine.Refiner(point, TARGET, Stub(broken="tt_hot"), max_evaluations=6)
    with pytest.raises(refine.RefineError) as error:
        refiner.run()
    text = refine.write_report(tmp_path / "report.md", refiner, error=str(error.value)).read_text()
    assert "no figure at tt_hot: CLK rose 0 times" in text and "was not changed" in text
    assert all(header == separator for header, separator in tables_of(text))


def test_spec_of_another_design_is_refused(tmp_path, capsys):
    from readyramp import cli
    path = tmp_path / "osc32m.json"
    shutil.copy(ROOT / "design" / "osc32m.json", path)
    before = path.read_bytes()
    with pytest.raises(SystemExit) as stop:
        cli.main(["refine", str(path), "--spec", str(ROOT / "specs" / "osc32m_lp.toml"),
                  "--report", str(tmp_path / "report.md")])
    assert stop.value.code == 2
    assert "specifies osc32m_lp" in capsys.readouterr().err
    assert path.read_bytes() == before


def test_ngspice_runner_reports_an_oscillator_not_yet_running(point, tmp_path, monkeypatch):
    # stop the transient at 0.3 us, before the bias has started the oscillator
    monkeypatch.setattr(refine, "TSTART_US", 0.0)
    monkeypatch.setattr(refine, "TSTOP_US", 0.3)
    simulator = refine.Ngspice(ROWS, tmp_path, jobs=1)
    figures = simulator.run([point], [refine.Condition("tt", "tt", 16, 27.0)])
    print(f"osc32m at 0.3 us: {figures}")
    assert figures[0]["tt"].freq_mhz is None
    assert "CLK rose" in figures[0]["tt"].reason
