# Model comparison
import pytest

from readyramp import compare, model


def prediction(corner, vgs0=0.42, t_cmp=2.4e-9, t_half=17.0e-9, idd=19.0):
    one = model.Prediction(corner, vgs0, 0.6, 1.19, 0.47, 14e-9, t_cmp, 0.5e-9, t_half, 1e-6 / (2 * t_half),
                           {"ibias1": idd})
    return one, one


def simulated(vgs0=0.42, t_cmp=2.4, t_half=17.0, idd=19.0):
    return {"vgs0_v": vgs0, "t_cmp_ns": t_cmp, "t_half_ns": t_half, "idd_ua": idd}


def test_latch_timing_takes_mean_of_both_toggles(cases):
    timing = compare.latch_timing(cases / "latch_timing_small.json", "tt")
    assert timing == {"t_release_ns": pytest.approx(0.55), "q_toggle_fc": pytest.approx(70.0)}


@pytest.mark.parametrize("corner", ["slow_hot", "fast_cold"])
def test_latch_timing_missing_direction_or_corner_fails(cases, corner):
    with pytest.raises(compare.CompareError, match=corner):
        compare.latch_timing(cases / "latch_timing_small.json", corner)


def test_latch_timing_garbled_file_fails(cases):
    with pytest.raises(compare.CompareError):
        compare.latch_timing(cases / "design_garbled.json", "tt")


def test_errors_are_model_over_simulation():
    table = compare.errors({"tt": prediction("tt", vgs0=0.441)}, {"tt": simulated(vgs0=0.42)})
    assert table["tt"]["vgs0_v"][2] == pytest.approx(5.0)
    assert table["tt"]["t_half_ns"][2] == pytest.approx(0.0)


@pytest.mark.parametrize("tt, slow_hot, corner", [
    (4.9, -5.1, "slow_hot"),
    (-5.1, 4.9, "tt"),
])
def test_worst_error_in_both_orders(tt, slow_hot, corner):
    predicted = {"tt": prediction("tt", t_cmp=2.4e-9 * (1 + tt / 100)),
                 "slow_hot": prediction("slow_hot", t_cmp=2.4e-9 * (1 + slow_hot / 100))}
    table = compare.errors(predicted, {"tt": simulated(), "slow_hot": simulated()})
    worst = compare.worst(table)["t_cmp_ns"]
    assert worst.corner == corner
    assert worst.value == pytest.approx(5.1)
    assert not worst.passed


def test_error_just_inside_limit_passes():
    table = compare.errors({"tt": prediction("tt", idd=19.0 * 1.049)}, {"tt": simulated()})
    assert compare.worst(table)["idd_ua"].passed


@pytest.mark.parametrize("sim, words", [
    ({"tt": {"vgs0_v": 0.42, "t_cmp_ns": 2.4, "t_half_ns": 17.0}}, "idd_ua"),
    ({"tt": simulated(t_cmp=0.0)}, "t_cmp_ns"),
    ({"fast_cold": simulated()}, "no prediction for corner fast_cold"),
])
def test_missing_or_unusable_figure_fails(sim, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.errors({"tt": prediction("tt")}, sim)


@pytest.mark.parametrize("option, missing, target, writes", [
    ("--extracted", "extracted/osc_cmc.spice", "make extracted", "build/extracted"),
    ("--tables", "tables/tt.npz", "make tables", "build/tables"),
    ("--latch", "latch.json", "make latch", "design/osc_latch.timing.json"),
])
def test_missing_input_names_its_make_target(tmp_path, capsys, option, missing, target, writes):
    from readyramp import cli
    folder = missing.split("/")[0]
    print(f"comparing with {option} {tmp_path / folder}, which does not exist")
    with pytest.raises(SystemExit) as stop:
        cli.main(["compare", option, str(tmp_path / folder), "--corner", "tt", "--out", str(tmp_path / "out")])
    assert stop.value.code == 2
    said = capsys.readouterr().err
    assert "cannot compare without its inputs" in said
    assert f"{tmp_path / missing} is missing (`{target}` writes {writes})" in said
    assert not (tmp_path / "out").exists()
