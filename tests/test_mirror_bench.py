# Mirror testbench figures on behavioural cells
import pytest

from conftest import run_on_stubs
from readyramp import spice

FIGURES = ["ibias1_ua", "ibias1_code0_ua", "ibias1_code31_ua", "ibias2_ua", "iref_ua", "gain", "vgs0_v", "lsb_na",
           "step0_pct", "msb_step_lsb", "dnl_max_lsb", "monotonic"]


def run_bench(root, cases, tmp_path, name):
    cells = (cases / "mirror_stub_devices.sp").read_text() + (cases / name).read_text()
    print(f"running benches/mirror.sp on {name}")
    return run_on_stubs("mirror", cells, tmp_path / "run", FIGURES)


def test_linear_mirror(root, cases, tmp_path):
    values = run_bench(root, cases, tmp_path, "mirror_trim_linear.sp")
    assert values["ibias1_code0_ua"] == pytest.approx(4.2, rel=1e-4)
    assert values["ibias1_ua"] == pytest.approx(5.0, rel=1e-4)
    assert values["ibias1_code31_ua"] == pytest.approx(5.75, rel=1e-4)
    assert values["lsb_na"] == pytest.approx(50, rel=1e-4)
    assert values["step0_pct"] == pytest.approx(100 * 0.05 / 4.2, rel=1e-4)
    assert values["msb_step_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert values["dnl_max_lsb"] == pytest.approx(0, abs=1e-4)
    assert values["monotonic"] == 1
    assert values["ibias2_ua"] == pytest.approx(9.0, rel=1e-4)
    assert values["iref_ua"] == pytest.approx(3.0, rel=1e-4)
    assert values["gain"] == pytest.approx(5.0 / 3.0, rel=1e-4)
    # 9 uA into NM0's 4.52/1 at 10 uA a volt of overdrive per square: 0.2 V + 9 / 45.2 V
    assert values["vgs0_v"] == pytest.approx(0.2 + 9 / 45.2, rel=1e-3)


def test_short_msb_leg(root, cases, tmp_path):
    values = run_bench(root, cases, tmp_path, "mirror_trim_msb_low.sp")
    assert values["msb_step_lsb"] == pytest.approx(45 / (1545 / 31), rel=1e-4)
    assert values["dnl_max_lsb"] == pytest.approx(1 - 45 / (1545 / 31), rel=1e-3)
    assert values["monotonic"] == 1


def test_backward_step(root, cases, tmp_path):
    values = run_bench(root, cases, tmp_path, "mirror_trim_backward.sp")
    assert values["monotonic"] == 0
    assert values["dnl_max_lsb"] == pytest.approx(2.4, rel=1e-3)
    assert values["msb_step_lsb"] == pytest.approx(1.0, abs=1e-4)


def test_missing_trim_cell_fails(root, cases, tmp_path):
    with pytest.raises(spice.SpiceError):
        run_on_stubs("mirror", (cases / "mirror_stub_devices.sp").read_text(), tmp_path / "run", FIGURES)
