# Trim step testbench figures on behavioural cells
import math

import pytest

from conftest import run_on_stubs
from readyramp import spice

FIGURES = ["msb_step_na", "settle_up_ns", "settle_down_ns", "settle_ns", "off_ns", "idd_run_ua"]


def run_bench(root, cases, tmp_path, name):
    cells = (cases / "mirror_stub_devices.sp").read_text() + (cases / name).read_text()
    print(f"running benches/trim_step.sp on {name}")
    return run_on_stubs("trim_step", cells, tmp_path / "run", FIGURES)


@pytest.mark.parametrize("name, tau", [("trim_step_fast.sp", 20e-9), ("trim_step_slow.sp", 50e-9)])
def test_settling_against_the_time_constant(root, cases, tmp_path, name, tau):
    values = run_bench(root, cases, tmp_path, name)
    # a 50 nA step at 5 uA enters the 0.1 % band after tau·ln(50 nA / 5 nA)
    assert values["msb_step_na"] == pytest.approx(50, rel=1e-3)
    assert values["settle_up_ns"] == pytest.approx(tau * math.log(50 / 5.0) * 1e9, rel=0.05)
    assert values["settle_down_ns"] == pytest.approx(tau * math.log(50 / 4.95) * 1e9, rel=0.05)
    assert values["settle_ns"] == max(values["settle_up_ns"], values["settle_down_ns"])
    # At code 15 the supply carries the stub's 4·4.95 uA and Ibias1 (4.95 uA) and Ibias2 (9 uA) of
    # both halves. Ibias1 and Ibias2 stop with EN, and the stub's part falls under 1 % of the total
    # after tau·ln(share / 1 %).
    running = 4 * 4.95e-6 + 2 * (4.95e-6 + 9e-6)
    assert values["idd_run_ua"] == pytest.approx(running * 1e6, rel=1e-2)
    assert values["off_ns"] == pytest.approx(tau * math.log(4 * 4.95e-6 / (0.01 * running)) * 1e9, rel=0.05)


def test_drifting_current_prints_no_figure(root, cases, tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(root, cases, tmp_path, "trim_step_drifting.sp")
    assert "trim_step: Ibias1 does not settle" in (tmp_path / "run" / "run.log").read_text()


def test_creep_past_the_limit_prints_no_figure(root, cases, tmp_path):
    # 0.15 % a microsecond moves Ibias1 by 0.075 % over the last 0.5 us, past 0.05 %
    with pytest.raises(spice.SpiceError):
        run_bench(root, cases, tmp_path, "trim_step_creeping.sp")
    assert "trim_step: Ibias1 does not settle" in (tmp_path / "run" / "run.log").read_text()


def test_creep_inside_the_limit_settles(root, cases, tmp_path):
    # 0.08 % a microsecond moves Ibias1 by 0.04 % over the last 0.5 us, inside 0.05 %
    values = run_bench(root, cases, tmp_path, "trim_step_creeping_slowly.sp")
    # After the step at 3.5 us the gap to the value at 4.49 us is the creep still to come plus the
    # step's own tail; the band is 0.1 % of that value. Bisect for the time where the gap meets it.
    scale = lambda t: 1 + 8e2 * t
    final = 5.0e-6 * scale(4.49e-6)
    gap = lambda t: final - 5.0e-6 * scale(3.5e-6 + t) + 50e-9 * scale(3.5e-6 + t) * math.exp(-t / 20e-9)
    low, high = 0.0, 500e-9
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gap(middle) > 1e-3 * final else (low, middle)
    assert values["settle_up_ns"] == pytest.approx(low * 1e9, rel=0.05)
