# Bench report checks
import pytest

from readyramp import reports


def trip_report(cases, name):
    return reports.trip(reports.read(cases / name, "trip"))


def core_report(cases, name):
    return reports.core(reports.read(cases / name, "core"))


def test_trip_nominal_passes(cases):
    report = trip_report(cases, "trip_nominal.txt")
    assert report.passed, report.failures
    assert "| 16 | 10.00 | 0.41342 | 0.41183 | 0.41032 | 0.386 |" in report.lines


def test_trip_just_inside_limit_passes(cases):
    # code 16 moves by +0.991 % at 1.08 V and -0.991 % at 1.32 V
    report = trip_report(cases, "trip_inside.txt")
    assert report.passed, report.failures


@pytest.mark.parametrize("name, code", [
    ("trip_past_at_low_supply.txt", 16),
    ("trip_past_at_high_supply.txt", 16),
    ("trip_past_at_code0.txt", 0),
    ("trip_past_at_code31.txt", 31),
])
def test_trip_just_past_limit_fails(cases, name, code):
    # each case moves one trip by about 1.01 %, above or below the nominal supply's
    report = trip_report(cases, name)
    assert len(report.failures) == 1
    assert f"at code {code} moves by 1.01" in report.failures[0]


@pytest.mark.parametrize("name, low, high", [
    ("trip_falls_0_to_16.txt", 0, 16),
    ("trip_falls_16_to_31.txt", 16, 31),
])
def test_trip_falling_with_current_fails(cases, name, low, high):
    report = trip_report(cases, name)
    falls = [failure for failure in report.failures if "does not rise" in failure]
    assert len(falls) == 3
    assert all(f"from code {low} to code {high}" in failure for failure in falls)


@pytest.mark.parametrize("name, says", [
    ("trip_missing_run.txt", "no trip voltage at tt, code 31 and 1.32 V"),
    ("trip_no_trip_figure.txt", "has no figure trip_v"),
    ("trip_duplicate.txt", "a second run at code 16"),
])
def test_trip_incomplete_report_raises(cases, name, says):
    with pytest.raises(reports.ReportError, match=says):
        trip_report(cases, name)


@pytest.mark.parametrize("name, says", [
    ("trip_none.txt", "trip_v is 'none', not a number"),
    ("trip_garbled.txt", "trip_garbled.txt:2: cannot read 'su' as name=value"),
    ("empty.txt", "holds no runs of trip"),
    ("core_tt.txt", "run of bench core, expected trip"),
])
def test_trip_unreadable_report_raises(cases, name, says):
    with pytest.raises(reports.ReportError, match=says):
        trip_report(cases, name)


def test_missing_report_raises(tmp_path):
    with pytest.raises(reports.ReportError, match="cannot read"):
        reports.read(tmp_path / "trip.txt", "trip")


def test_core_figures_pass(cases):
    report = core_report(cases, "core_tt.txt")
    assert report.passed, report.failures
    assert report.lines[-1] == "| core tt | 29.297 | 49.548 | 19.38 | 0.1221 |"


@pytest.mark.parametrize("name, figure", [
    ("core_zero_cost.txt", "sim_us_per_core_s"),
    ("core_negative_current.txt", "idd_ua"),
])
def test_core_figure_not_positive_fails(cases, name, figure):
    report = core_report(cases, name)
    assert len(report.failures) == 1
    assert f"{figure} = " in report.failures[0]


@pytest.mark.parametrize("name, says", [
    ("core_no_cost.txt", "has no figure sim_us_per_core_s"),
    ("core_failed_run.txt", "cannot read 'the measure t_stop' as name=value"),
    ("core_mismatch_summary.txt", "cannot read 'freq_mhz=26.468..27.011"),
    ("empty.txt", "holds no runs of core"),
])
def test_core_unreadable_report_raises(cases, name, says):
    with pytest.raises(reports.ReportError, match=says):
        core_report(cases, name)


def test_command_line_exit_codes(cases, tmp_path, capsys):
    assert reports.main(["trip", str(cases / "trip_nominal.txt")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "PASS"
    assert reports.main(["trip", str(cases / "trip_past_at_low_supply.txt")]) == 1
    assert reports.main(["core", str(cases / "core_no_cost.txt")]) == 2
    assert reports.main(["core", str(tmp_path / "core.txt")]) == 2
