# ref testbench timeline on a behavioural osc_ref
import pytest

from conftest import run_on_stubs
from readyramp import spice

FIGURES = ["iload_ua", "ready_ns", "ready_err_pct", "restart_ns", "blip_ready_ns", "standby_na"]


def run_bench(root, cases, tmp_path, delay):
    cell = (cases / "ref_stub_ready.sp").read_text().replace("delay=1u", f"delay={delay}")
    cells = (cases / "mirror_stub_devices.sp").read_text().split(".subckt osc_ref")[0] + cell
    print(f"running benches/ref.sp with READY {delay} after EN")
    return run_on_stubs("ref", cells, tmp_path / "run", FIGURES)


def test_ready_within_the_timeline(root, cases, tmp_path):
    # READY 1.9 us after EN: its restart comes before the short drop of EN, and once more after it
    # within the 1.95 us left of the run
    values = run_bench(root, cases, tmp_path, "1.9u")
    assert values["iload_ua"] == pytest.approx(2.0, rel=1e-3)
    assert values["ready_ns"] == pytest.approx(1900, rel=0.01)
    assert values["restart_ns"] == pytest.approx(1900, rel=0.01)
    assert values["blip_ready_ns"] == pytest.approx(1900, rel=0.01)
    assert values["ready_err_pct"] < 0.1


def test_ready_past_the_timeline_prints_no_figure(root, cases, tmp_path):
    # READY 1.97 us after EN comes back 10 ns before the short drop, which cuts it, and its rise
    # after the drop would fall 20 ns past the end of the run
    with pytest.raises(spice.SpiceError):
        run_bench(root, cases, tmp_path, "1.97u")
    assert "ref: READY does not come back after EN rises again" in (tmp_path / "run" / "run.log").read_text()
