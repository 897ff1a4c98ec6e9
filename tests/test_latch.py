# Latch characterisation reader and writer
import json

import pytest

from readyramp import cli, latch

THREE = ["tt", "slow_hot", "fast_cold"]
FIVE = THREE + ["sf_cap_wcs", "fs_cap_bcs"]


def read_case(cases, name, corners=THREE):
    return latch.timing(latch.parse((cases / name).read_text(), corners, name))


def test_three_corners_read(cases):
    table = read_case(cases, "latch_three_corners.txt")
    assert sorted(table) == sorted(THREE)
    assert table["tt"]["supply_v"] == 1.2
    assert table["tt"]["c1"] == {"release_ns": 0.50145, "reset_ns": 0.40369, "clk_ns": 0.50111, "charge_fc": 62.408}
    assert table["slow_hot"]["c2"]["release_ns"] == 0.83927
    assert table["fast_cold"]["c2"]["clk_ns"] == 0.48583


def test_five_corners_read(cases):
    table = read_case(cases, "latch_five_corners.txt", FIVE)
    assert sorted(table) == sorted(FIVE)
    assert table["fs_cap_bcs"]["c2"]["charge_fc"] == 82.741


def test_written_file_round_trips(cases, tmp_path):
    table = read_case(cases, "latch_three_corners.txt")
    path = latch.write(tmp_path / "osc_latch.timing.json", table, THREE)
    data = latch.load(path)
    assert next(iter(data)) == "comment"
    assert "generated" in data["comment"]
    assert data["generated"].endswith("signoff sim signoff/osc32m.toml latch --corner tt,slow_hot,fast_cold")
    assert data["corners"] == table
    assert list(data["corners"]) == THREE
    assert not (tmp_path / "osc_latch.timing.json.part").exists()


@pytest.mark.parametrize("name, words", [
    ("latch_none.txt", "t_release_c2_ns is 'none'"),
    ("latch_garbled.txt", "q_toggle_c1_fc is '62.4o8'"),
    ("latch_truncated.txt", "cannot read 't_releas'"),
    ("latch_measure_failed.txt", "cannot read"),
    ("latch_other_bench.txt", "run of bench core"),
    ("latch_duplicate_corner.txt", "a second run at corner tt"),
    ("latch_missing_corner.txt", "no run at fast_cold"),
    ("empty.txt", "no run at tt, slow_hot, fast_cold"),
])
def test_bad_output_is_refused(cases, name, words):
    with pytest.raises(latch.LatchError, match=words):
        read_case(cases, name)


@pytest.mark.parametrize("name, words", [
    ("latch_missing_figure.txt", "corner tt: the bench printed no figure t_clk_c1_ns"),
    ("latch_negative_delay.txt", "corner tt: t_reset_c2_ns = -0.40358 is not positive"),
    ("latch_zero_charge.txt", "corner fast_cold: q_toggle_c2_fc = 0.0 is not positive"),
])
def test_missing_or_impossible_figure_is_refused(cases, name, words):
    with pytest.raises(latch.LatchError, match=words):
        read_case(cases, name)


def test_corner_not_asked_for_is_refused(cases):
    with pytest.raises(latch.LatchError, match="corner sf_cap_wcs, which was not asked for"):
        read_case(cases, "latch_five_corners.txt", THREE)


def test_corner_asked_for_but_not_run_is_refused(cases):
    with pytest.raises(latch.LatchError, match="no run at sf_cap_wcs, fs_cap_bcs"):
        read_case(cases, "latch_three_corners.txt", FIVE)


@pytest.mark.parametrize("change", ["drop_corner_figure", "zero_figure", "not_json", "no_corners"])
def test_load_refuses_a_broken_file(cases, tmp_path, change):
    table = read_case(cases, "latch_three_corners.txt")
    path = latch.write(tmp_path / "timing.json", table, THREE)
    data = json.loads(path.read_text())
    if change == "drop_corner_figure":
        del data["corners"]["slow_hot"]["c2"]["reset_ns"]
    elif change == "zero_figure":
        data["corners"]["tt"]["c1"]["release_ns"] = 0
    elif change == "no_corners":
        data["corners"] = {}
    text = "{ not json" if change == "not_json" else json.dumps(data)
    path.write_text(text)
    with pytest.raises(latch.LatchError):
        latch.load(path)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(latch.LatchError, match="cannot read"):
        latch.load(tmp_path / "absent.json")


def test_failed_characterisation_keeps_the_old_file(cases, tmp_path, monkeypatch):
    out = tmp_path / "timing.json"
    out.write_text("earlier\n")
    monkeypatch.setattr(latch, "simulate", lambda corners, config, schematic=False: (cases / "latch_none.txt").read_text())
    with pytest.raises(latch.LatchError):
        latch.characterise(THREE, out=out)
    assert out.read_text() == "earlier\n"


def test_command_writes_the_timing_file(cases, tmp_path, monkeypatch, capsys):
    out = tmp_path / "timing.json"
    monkeypatch.setattr(latch, "simulate", lambda corners, config, schematic=False: (cases / "latch_three_corners.txt").read_text())
    assert cli.main(["characterise-latch", "--out", str(out)]) == 0
    assert list(latch.load(out)["corners"]) == THREE
    assert f"wrote {out}" in capsys.readouterr().out


def test_command_fails_on_a_missing_corner(cases, tmp_path, monkeypatch):
    out = tmp_path / "timing.json"
    monkeypatch.setattr(latch, "simulate", lambda corners, config, schematic=False: (cases / "latch_missing_corner.txt").read_text())
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise-latch", "--out", str(out)])
    assert stop.value.code == 2
    assert not out.exists()


def test_committed_timing_file_holds_the_model_corners(root):
    data = latch.load(root / "design" / "osc_latch.timing.json")
    assert set(THREE) <= set(data["corners"])
    assert data["generated"].startswith(latch.GENERATOR)


def test_schematic_characterisation_says_so(cases, tmp_path, monkeypatch):
    out = tmp_path / "timing.json"
    asked = []
    monkeypatch.setattr(latch, "simulate", lambda corners, config, schematic=False: (
        asked.append(schematic), (cases / "latch_three_corners.txt").read_text())[1])
    assert cli.main(["characterise-latch", "--schematic", "--out", str(out)]) == 0
    written = json.loads(out.read_text())
    assert asked == [True]
    assert written["netlist"] == "schematic"
    assert written["generated"].endswith("--schematic")
