# Bench report checks
import shutil

import pytest

from readyramp import reports, spice

GARBLED = "deck_unclosed_brace.sp"
ERROR_LINE = 'Closing "}" not found in line fragment'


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
    ("core_failed_run.txt", "cannot read 1 of 1 runs of core, which gave no figures"),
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


def signoff_output(tmp_path, cases, log, deck_sp=None, names_log=True):
    """Write a signoff sim output folder with one failed trip run at tt; return the printed text and the paths."""
    out = tmp_path / "out"
    folder = out / "spec" / "trip" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(log, folder / "run.log")
    if deck_sp:
        shutil.copy(deck_sp, folder / "run.sp")
    config = tmp_path / "config.toml"
    config.write_text(f'[[bench]]\nname = "trip"\ndeck = "{cases / GARBLED}"\n')
    fault = "ngspice: ERROR: fatal error in ngspice, exit(1)"
    line = f"trip tt: {fault}; see {folder / 'run.log'}"
    if not names_log:
        line = f"trip tt: {reports.NO_FIGURES}"
    text = tmp_path / "trip.txt"
    text.write_text(f"{line}\nNot a sign-off. Extracted netlists; runs in {out / 'spec'}\n")
    return text, out, folder, config


@pytest.fixture
def garbled_run(cases, tmp_path):
    """Run the garbled deck in ngspice and keep its deck and log, as signoff's run.sp and run.log."""
    print(f"running {GARBLED} in ngspice")
    with pytest.raises(spice.SpiceError) as failed:
        spice.run((cases / GARBLED).read_text(), tmp_path / "ngspice", figures=["va"])
    return failed.value, tmp_path / "ngspice"


def test_garbled_deck_fails_with_ngspice_error(garbled_run):
    error, folder = garbled_run
    # the deck's line 6 is line 7 of deck.sp, which holds an .option line after the title
    assert ERROR_LINE in str(error)
    assert f"ngspice's line 7 counts the lines of {folder / 'deck.sp'}, where it reads 'i1 0 a {{iload'" in str(error)


@pytest.mark.parametrize("names_log", [True, False])
def test_failed_run_quotes_deck_and_first_error(cases, tmp_path, capsys, garbled_run, names_log):
    _, ngspice = garbled_run
    text, out, folder, config = signoff_output(tmp_path, cases, ngspice / "run.log", ngspice / "deck.sp", names_log)
    logs = [] if names_log else ["--logs", str(out)]
    assert reports.main(["trip", str(text), "--config", str(config), *logs]) == 2
    said = capsys.readouterr().err
    print(said)
    assert "cannot read 1 of 1 runs of trip, which gave no figures" in said
    assert f"trip tt: deck {cases / GARBLED}: {ERROR_LINE}" in said
    assert (f"ngspice's line 7 counts the lines of {folder / 'run.sp'} (the deck as signoff wrote it), "
            "where it reads: i1 0 a {iload") in said
    assert f"that is line 6 of {cases / GARBLED}" in said
    assert f"log: {folder / 'run.log'}" in said


def test_failed_run_without_log_says_so(cases, tmp_path, capsys):
    text, out, folder, config = signoff_output(tmp_path, cases, cases / "run_log_no_error.txt", names_log=False)
    assert reports.main(["trip", str(text), "--config", str(config)]) == 2
    said = capsys.readouterr().err
    assert f"trip tt: deck {cases / GARBLED} gave no figures, and no log of the run was found" in said
    assert "signoff named no log and no --logs folder was given" in said

    # a --logs folder without the run's folder is named as looked for
    assert reports.main(["trip", str(text), "--config", str(config), "--logs", str(tmp_path / "other")]) == 2
    assert f"looked for {tmp_path / 'other' / 'spec' / 'trip' / 'tt' / 'run.log'}" in capsys.readouterr().err


def test_failed_run_without_ngspice_quotes_the_shell(cases, tmp_path, capsys):
    text, out, folder, config = signoff_output(tmp_path, cases, cases / "run_log_no_ngspice.txt")
    assert reports.main(["trip", str(text), "--config", str(config)]) == 2
    said = capsys.readouterr().err
    assert "stdbuf: failed to run command \u2018ngspice\u2019: No such file or directory" in said
    assert "counts the lines" not in said


def test_failed_run_with_log_but_no_error_line(cases, tmp_path, capsys):
    text, out, folder, config = signoff_output(tmp_path, cases, cases / "run_log_no_error.txt")
    assert reports.main(["trip", str(text), "--config", str(config)]) == 2
    said = capsys.readouterr().err
    assert "gave no figures, and its log holds no ngspice error line" in said
    assert "the log ends with: Using SPARSE 1.3 as Direct Linear Solver" in said


def test_unknown_bench_in_config_is_said(cases, tmp_path, capsys):
    text, out, folder, config = signoff_output(tmp_path, cases, cases / "run_log_no_ngspice.txt")
    config.write_text('[[bench]]\nname = "core"\ndeck = "benches/core.sp"\n')
    assert reports.main(["trip", str(text), "--config", str(config)]) == 2
    assert f"deck unknown, because {config} names no bench trip" in capsys.readouterr().err
