# Trim testbench figures on behavioural oscillators
import pytest

from readyramp import spice

FIGURES = ["step_max_pct", "step_max_code", "monotonic", "idd_max_ua", "settle_max_pct"] + [
    f"f_code{code}_mhz" for code in range(32)]


def run_bench(root, cases, tmp_path, monkeypatch, name):
    # Put the behavioural cell in place of the schematic, as signoff puts the cells ahead
    # of the testbench's own lines.
    monkeypatch.setenv("ROOT", str(root))
    title, body = (root / "benches" / "trim.sp").read_text().split("\n", 1)
    deck = f"{title}\n.param vdd=1.2\n.include cells.spice\n{body}"
    cell = (cases / name).read_text()
    print(f"running benches/trim.sp on {name}")
    return spice.run(deck, tmp_path / "run", figures=FIGURES, files={"cells.spice": cell})


def test_linear_trim(root, cases, tmp_path, monkeypatch):
    values = run_bench(root, cases, tmp_path, monkeypatch, "trim_post_linear.sp").values
    assert values["f_code0_mhz"] == pytest.approx(40, rel=1e-4)
    assert values["f_code16_mhz"] == pytest.approx(46.4, rel=1e-4)
    assert values["f_code31_mhz"] == pytest.approx(52.4, rel=1e-4)
    assert values["step_max_pct"] == pytest.approx(1.0, abs=0.01)
    assert values["step_max_code"] == 0
    assert values["monotonic"] == 1
    assert values["idd_max_ua"] == pytest.approx(61, rel=1e-3)
    assert values["settle_max_pct"] < 0.1


@pytest.mark.parametrize("name, step", [("trim_post_step_over.sp", 1.52), ("trim_post_step_under.sp", 1.48)])
def test_step_near_the_limit(root, cases, tmp_path, monkeypatch, name, step):
    values = run_bench(root, cases, tmp_path, monkeypatch, name).values
    assert values["step_max_pct"] == pytest.approx(step, abs=0.01)
    assert (values["step_max_pct"] > 1.5) == (step > 1.5)
    assert values["step_max_code"] == 20
    assert values["monotonic"] == 1


def test_backward_step(root, cases, tmp_path, monkeypatch):
    values = run_bench(root, cases, tmp_path, monkeypatch, "trim_post_backward.sp").values
    assert values["f_code16_mhz"] / values["f_code15_mhz"] - 1 == pytest.approx(-0.1 / 46, abs=1e-4)
    assert values["monotonic"] == 0
    assert values["step_max_code"] == 0


@pytest.mark.parametrize("name, says", [
    ("trim_post_stalls.sp", "trim: rising edges of code 9 are missing"),
    ("trim_post_gap.sp", "trim: the measured periods of code 9 overrun the next code"),
    ("trim_post_slow.sp", "trim: fewer than 8 periods of code 0 are skipped"),
    ("trim_post_drifting.sp", "trim: the period of code 0 moves by"),
])
def test_failed_measurement_prints_no_figure(root, cases, tmp_path, monkeypatch, name, says):
    with pytest.raises(spice.SpiceError):
        run_bench(root, cases, tmp_path, monkeypatch, name)
    log = (tmp_path / "run" / "run.log").read_text()
    assert says in log
    for figure in FIGURES:
        assert f"\n{figure} =" not in log
