# Bias search against stand-in benches
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

from readyramp import cli, illinois, search, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TARGET = 32e6
UNIT_L = "30.78u"


def cal_folder(tmp_path, logs):
    """A cal output folder with the case file LOGS[corner] as each corner's run log."""
    folder = tmp_path / "cal"
    for corner, case in logs.items():
        (folder / "spec" / "cal" / corner).mkdir(parents=True)
        if case:
            shutil.copy(CASES / case, folder / "spec" / "cal" / corner / "run.log")
    return folder


def fake_signoff(tmp_path, monkeypatch, mode):
    """Put the stand-in signoff first on PATH, answering as MODE."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    script = bin_folder / "signoff"
    script.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'illinois_signoff.py'} \"$@\"\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setenv("ILLINOIS_SIGNOFF_MODE", mode)


def linear(x):
    return TARGET * (0.6 + x / 40)


# roots at 28, 20 and 30.5, and a corner whose second log cannot be read
ROOTS = {"tt": 28.0, "slow_hot": 20.0, "fast_cold": 30.5, "sf_cap_wcs": 16.0}


def bench_model(corner, x, out, unit_l, config):
    if corner == "sf_cap_wcs" and x > 0:
        raise spice.SpiceError(f"{out}/run.log gives freq_mhz = 'abc', which is not a number")
    return TARGET * ((x + 4) / (ROOTS[corner] + 4)) ** 3


def searched(status, x, freq, count):
    return search.Search(status, x, freq, [(float(index), freq) for index in range(count)])


def corner_run(corner, x, illinois_count, bisection_count, status=search.FOUND):
    freq = TARGET * 1.0004 if status == search.FOUND else None
    return illinois.CornerRun(corner, searched(status, x, freq, illinois_count),
                              searched(status, x, freq, bisection_count),
                              [{"search": "illinois", "x": x, "freq_hz": freq, "folder": "f"}])


# cal codes

def test_cal_codes_are_read(tmp_path):
    folder = cal_folder(tmp_path, {"tt": "illinois_cal_tt.txt", "slow_hot": "illinois_cal_slow_hot.txt"})
    codes = illinois.read_cal(folder, ["tt", "slow_hot", "fast_cold"])
    print(f"cal codes: {codes}")
    assert codes == {"tt": 28, "slow_hot": 30, "fast_cold": None}


@pytest.mark.parametrize("case, message", [
    ("illinois_cal_not_a_number.txt", "not a number"),
    ("illinois_cal_twice.txt", "code 2 times"),
    ("illinois_cal_past_31.txt", "not a code from 0 to 31"),
    ("illinois_cal_no_code.txt", "code 0 times"),
    (None, "cannot read the cal run log"),
])
def test_bad_cal_log_fails(tmp_path, case, message):
    folder = cal_folder(tmp_path, {"tt": "illinois_cal_tt.txt", "slow_hot": case})
    with pytest.raises(illinois.IllinoisError, match=message) as error:
        illinois.read_cal(folder, ["tt", "slow_hot"])
    print(f"{case}: {error.value}")


def test_cal_folder_without_cal_runs_fails(tmp_path):
    with pytest.raises(illinois.IllinoisError, match="holds no cal runs"):
        illinois.read_cal(tmp_path, ["tt"])


# cal code against the search

@pytest.mark.parametrize("x, code, verdict", [
    (28.3, 28, illinois.IN_BRACKET),
    (28.3, 29, illinois.IN_BRACKET),
    (28.3, 27, illinois.OUTSIDE_BRACKET),
    (28.3, 30, illinois.OUTSIDE_BRACKET),
    (0.0, 0, illinois.IN_BRACKET),
    (31.0, 31, illinois.IN_BRACKET),
    (31.02, 31, illinois.OUT_OF_RANGE),
    (-0.02, 0, illinois.OUT_OF_RANGE),
    (28.3, None, illinois.NO_CAL),
])
def test_cal_code_against_the_bracket(x, code, verdict):
    check = illinois.compare(searched(search.FOUND, x, TARGET, 5), code)
    print(f"x = {x}, cal code {code}: {check.verdict}, {check.codes}")
    assert check.verdict == verdict


def test_search_without_x_reports_its_status():
    assert illinois.compare(searched(search.NO_OSCILLATION, 35.0, None, 3), 28).verdict == search.NO_OSCILLATION
    assert illinois.compare(None, 28).verdict == illinois.NOT_RUN


def test_bisection_stands_in_where_illinois_missed():
    run = illinois.CornerRun("tt", searched(search.SPENT, 27.0, TARGET * 0.99, 12), searched(search.FOUND, 28.4, TARGET, 9))
    assert illinois.chosen(run) is run.bisection
    run = illinois.CornerRun("tt", searched(search.FOUND, 28.5, TARGET, 5), searched(search.FOUND, 28.4, TARGET, 9))
    assert illinois.chosen(run) is run.illinois


# one evaluation through signoff

def test_evaluation_reads_its_own_run_folder(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "linear")
    out = tmp_path / "work" / "tt" / "illinois_01"
    freq = illinois.evaluate("tt", 16.5, out, UNIT_L)
    log = illinois.run_log(out)
    print(f"x = 16.5: {freq * 1e-6:.4f} MHz from {log}")
    assert freq == pytest.approx(linear(16.5))
    assert log.parent.name == "tt_unit_l_30.78u_x_16.5"
    assert "--at unit_l=30.78u" in (log.parent / "argv.txt").read_text()
    assert (tmp_path / "work" / "tt" / "illinois_01.txt").read_text().startswith("signoff sim: bias at tt")


def test_stopped_clock_reads_as_none(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "stopped")
    assert illinois.evaluate("tt", -4.0, tmp_path / "out", UNIT_L) is None


@pytest.mark.parametrize("mode, error, message", [
    ("crash", illinois.IllinoisError, "exited with 2: signoff sim: bias at tt, x = 3, .* does not build"),
    ("garbled", spice.SpiceError, "not a number"),
    ("silent", spice.SpiceError, "does not say that CLK stopped"),
    ("fault", illinois.IllinoisError, "exited with 1 although"),
    ("twice", illinois.IllinoisError, "holds 2 run logs"),
])
def test_evaluation_that_cannot_be_read_fails(tmp_path, monkeypatch, mode, error, message):
    fake_signoff(tmp_path, monkeypatch, mode)
    with pytest.raises(error, match=message) as raised:
        illinois.evaluate("tt", 3.0, tmp_path / "out", UNIT_L)
    print(f"{mode}: {raised.value}")


def test_run_log_needs_one_run_folder(tmp_path):
    with pytest.raises(illinois.IllinoisError, match="holds 0 run logs"):
        illinois.run_log(tmp_path)
    (tmp_path / "spec" / "bias" / "tt_x_28").mkdir(parents=True)
    (tmp_path / "spec" / "bias" / "tt_x_28" / "run.log").write_text("freq_mhz = 32\n")
    assert illinois.run_log(tmp_path) == tmp_path / "spec" / "bias" / "tt_x_28" / "run.log"


# searches at the corners

def test_corner_searches_in_their_own_folders(tmp_path):
    run = illinois.search_corner("tt", TARGET, UNIT_L, tmp_path, evaluator=bench_model)
    folders = [Path(point["folder"]).name for point in run.points]
    print(f"tt: Illinois {run.illinois.evaluations}, bisection {run.bisection.evaluations}, folders {folders}")
    assert not run.error and run.illinois.found and run.bisection.found
    assert run.illinois.x == pytest.approx(28.0, abs=0.02)
    assert run.illinois.evaluations <= illinois.ILLINOIS_EVALUATIONS
    assert run.illinois.evaluations < run.bisection.evaluations <= illinois.BISECTION_EVALUATIONS
    assert folders[:3] == ["illinois_01", "illinois_02", "illinois_03"]
    assert folders[run.illinois.evaluations] == "bisection_01"
    assert len(folders) == run.illinois.evaluations + run.bisection.evaluations


def test_corner_that_cannot_be_read_keeps_its_points(tmp_path):
    run = illinois.search_corner("sf_cap_wcs", TARGET, UNIT_L, tmp_path, evaluator=bench_model)
    print(f"sf_cap_wcs: {run.error}")
    assert "not a number" in run.error and run.illinois is None
    assert [point["x"] for point in run.points] == [0.0]


def test_corners_run_side_by_side(tmp_path):
    corners = ["tt", "slow_hot", "fast_cold", "sf_cap_wcs"]
    runs = illinois.run_corners(corners, TARGET, UNIT_L, tmp_path, jobs=2, evaluator=bench_model)
    assert list(runs) == corners
    for corner in ["tt", "slow_hot", "fast_cold"]:
        print(illinois.summary(runs[corner], None))
        assert runs[corner].illinois.x == pytest.approx(ROOTS[corner], abs=0.05)
    assert runs["sf_cap_wcs"].error


# goal

@pytest.mark.parametrize("count, met", [(6, True), (7, False)])
def test_goal_on_illinois_evaluations(count, met):
    reasons = illinois.misses(count, 2 * count)
    print(f"{count} evaluations: {reasons}")
    assert (not reasons) == met


@pytest.mark.parametrize("illinois_count, bisection_count, met", [(100, 159, False), (100, 160, True),
                                                                 (5, 8, True), (6, 9, False)])
def test_goal_on_the_ratio(illinois_count, bisection_count, met):
    reasons = [reason for reason in illinois.misses(illinois_count, bisection_count) if "times as many" in reason]
    print(f"{bisection_count}/{illinois_count}: {reasons}")
    assert (not reasons) == met


def test_goal_needs_both_searches_to_find_x():
    spent = illinois.CornerRun("tt", searched(search.FOUND, 28.2, TARGET, 5), searched(search.SPENT, 28.2, TARGET, 20))
    met, reasons = illinois.goal(spent)
    assert not met and reasons == ["bisection ended with evaluations spent"]


# report

def test_report_gives_every_corner_and_the_goal(tmp_path):
    runs = {"tt": corner_run("tt", 28.3, 6, 10),
            "slow_hot": corner_run("slow_hot", 30.4, 7, 12),
            "fast_cold": corner_run("fast_cold", 24.9, 5, 8),
            "sf_cap_wcs": corner_run("sf_cap_wcs", 31.5, 6, 9),
            "fs_cap_bcs": illinois.CornerRun("fs_cap_bcs", error="run.log gives freq_mhz = 'abc'")}
    codes = {"tt": 28, "slow_hot": 29, "fast_cold": None, "sf_cap_wcs": 31, "fs_cap_bcs": 12}
    path = illinois.write_report(tmp_path / "illinois.md", runs, codes, TARGET, UNIT_L,
                                 command="ready-ramp illinois --cal build/cal/corners", date="2027-01-04",
                                 design_path="design/osc32m.json", cal="build/cal/corners")
    text = path.read_text()
    print(text)
    assert "generated by ready-ramp illinois" in "\n".join(text.splitlines()[:3]).lower()
    results = text[text.index("## Results"):text.index("## Goal")]
    goal = text[text.index("## Goal"):text.index("## Evaluations")]
    row = {corner: next(line for line in results.splitlines() if line.startswith(f"| {corner} |")) for corner in runs}
    verdict = {corner: next(line for line in goal.splitlines() if line.startswith(f"| {corner} |")) for corner in runs}
    assert row["tt"].endswith("| 28 and 29 | 28 | in bracket |")
    assert row["slow_hot"].endswith("| 30 and 31 | 29 | outside bracket |")
    assert row["fast_cold"].endswith("| none | no cal run |")
    assert row["sf_cap_wcs"].endswith("| none | 31 | out of trim range |")
    assert "could not run" in row["fs_cap_bcs"]
    assert verdict["tt"].endswith("| 6 | 10 | 1.67 | met |")
    assert "| 7 | 12 | 1.71 | missed, Illinois took 7 evaluations, more than 6 |" in verdict["slow_hot"]
    assert verdict["fast_cold"].endswith("| 5 | 8 | 1.60 | met |")
    assert "| 6 | 9 | 1.50 | missed, bisection took 1.50 times as many, fewer than 1.6 |" in verdict["sf_cap_wcs"]
    assert "missed, the search could not run" in verdict["fs_cap_bcs"]
    assert "The search at fs_cap_bcs could not run" in text
    assert "    ready-ramp illinois --cal build/cal/corners" in text and "2027-01-04" in text
    for corner in runs:
        assert f"### {corner}" in text


def test_points_are_dumped(tmp_path):
    runs = {"tt": corner_run("tt", 28.3, 6, 10)}
    path = illinois.dump(tmp_path / "illinois.json", runs, {"tt": 28}, TARGET, UNIT_L)
    data = json.loads(path.read_text())
    assert data["generated_by"] == "ready-ramp illinois"
    assert data["corners"]["tt"]["check"] == illinois.IN_BRACKET and data["corners"]["tt"]["goal_met"]
    assert data["corners"]["tt"]["illinois"]["evaluations"] == 6


# command line

def test_command_runs_corners_and_writes_the_report(tmp_path, monkeypatch, capsys):
    def fake_runs(corners, target, unit_l, work, config, jobs, evaluator=None):
        assert (target, unit_l, jobs) == (32e6, "30.78u", 2)
        return {corner: corner_run(corner, 28.3, 5, 9) for corner in corners}

    monkeypatch.setattr(illinois, "run_corners", fake_runs)
    cal = cal_folder(tmp_path, {"tt": "illinois_cal_tt.txt"})
    report = tmp_path / "report.md"
    code = cli.main(["illinois", str(ROOT / "design" / "osc32m.json"), "--corner", "tt,slow_hot", "--jobs", "2",
                     "--cal", str(cal), "--work", str(tmp_path / "work"), "--report", str(report)])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0
    assert "tt: x = 28.3000" in printed and "cal code 28 in bracket, goal met" in printed
    assert "slow_hot" in printed and "no cal run" in printed
    assert report.is_file() and (tmp_path / "work" / "illinois.json").is_file()


def test_command_fails_when_a_search_could_not_run(tmp_path, monkeypatch):
    def fake_runs(corners, target, unit_l, work, config, jobs, evaluator=None):
        return {corner: illinois.CornerRun(corner, error="no run log") for corner in corners}

    monkeypatch.setattr(illinois, "run_corners", fake_runs)
    with pytest.raises(SystemExit) as stop:
        cli.main(["illinois", str(ROOT / "design" / "osc32m.json"), "--corner", "tt", "--work", str(tmp_path),
                  "--report", str(tmp_path / "report.md")])
    assert stop.value.code == 1
