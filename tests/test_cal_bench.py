# Calibration testbench on behavioural cells through d_cosim
import subprocess

import pytest

from conftest import ROOT, run_on_stubs
from readyramp import spice

FIGURES = ["code", "count", "error_pct", "startup_us", "cal_us"]


@pytest.fixture(scope="module", autouse=True)
def cal_model():
    print("building the Verilator model of rtl/osc_cal.v (make cal-model)")
    result = subprocess.run(["make", "-s", "cal-model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / "build" / "cal" / "osc_cal.so").is_file()


def run_bench(cases, tmp_path, **params):
    cells = (cases / "cal_stub_cells.sp").read_text()
    cells += "".join(f".param {name}={value}\n" for name, value in params.items())
    print(f"running benches/cal.sp on cal_stub_cells.sp with {params or 'its defaults'}")
    return run_on_stubs("cal", cells, tmp_path / "run", FIGURES)


def log(tmp_path):
    return (tmp_path / "run" / "run.log").read_text()


@pytest.mark.parametrize("centre, code, count, error", [(11, 11, 400, 0.0), (20.4, 20, 398, -0.48)])
def test_known_code_pins_the_bit_order(cases, tmp_path, centre, code, count, error):
    # Codes 11 (01011) and 20 (10100) read back as 26 and 5 with the trim bits reversed. The
    # frequency is 32 MHz x (1 + 1.2 % x (code - centre)), so code 20 at centre 20.4 lies 0.48 %
    # low and counts 400 x 0.9952 = 398.1 edges in the 6.25 us long window.
    values = run_bench(cases, tmp_path, centre=centre)
    assert values["code"] == code
    assert values["count"] == count
    assert values["error_pct"] == pytest.approx(error, abs=0.005)


def test_startup_counts_from_en(cases, tmp_path):
    # CLK starts at 1.5 us, and EN crosses half the supply at 50.5 ns, so the first rising edge
    # comes within one 31.25 ns period after 1.5 us - 50.5 ns
    values = run_bench(cases, tmp_path, start="1.5u")
    assert 1.4495 <= values["startup_us"] <= 1.4495 + 0.03125


def test_calibration_time_runs_from_en_to_done(cases, tmp_path):
    # Code 11 at centre 11 counts exactly 400 in its first long window and finishes there. At 125 ns a
    # reference cycle that is 3 + 16 cycles to the first window, 5 x (13 + 8) for the short windows
    # with their waits, 50 for the long one, and about 4 a window for the hand-over: 24.75 us.
    values = run_bench(cases, tmp_path)
    assert 24 < values["cal_us"] < 25.5


def test_creep_past_the_limit_prints_no_figure(cases, tmp_path):
    # DONE rises at 24.83 us, so the creep starts before the final periods at 25.83 us. 0.2 codes a
    # microsecond at 1.2 % a code parts the two halves, 0.5 us apart, by 0.12 %.
    with pytest.raises(spice.SpiceError):
        run_bench(cases, tmp_path, drift=0.2, drift_from="25.3u")
    assert "cal: the two halves of the final periods differ by more than 0.1 %" in log(tmp_path)


def test_creep_inside_the_limit_gives_figures(cases, tmp_path):
    # 0.1333 codes a microsecond parts them by 0.08 %
    values = run_bench(cases, tmp_path, drift=0.1333, drift_from="25.3u")
    assert values["code"] == 11


def test_dead_oscillator_prints_no_figure(cases, tmp_path):
    # without CLK the count never comes back to the reference domain, so DONE stays low
    with pytest.raises(spice.SpiceError):
        run_bench(cases, tmp_path, start=1)
    assert "cal: DONE never rose" in log(tmp_path)
