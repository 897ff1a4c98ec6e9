# Model bench readers
import importlib.util

import numpy
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def square(freq, cycles, current, jitter=0.0, step=0.05e-9):
    """CLK of FREQ Hz for CYCLES periods with a supply current of CURRENT A, the first period stretched."""
    time = numpy.arange(0.0, cycles / freq, step)
    phase = (time * freq) % 1.0
    clk = numpy.where(phase < 0.5, 1.2, 0.0)
    if jitter:
        clk = numpy.where(time < 1 / freq, 0.0, clk)
    supply = numpy.full_like(time, -current)
    return time, clk, supply


def test_running_against_hand_values():
    # 32 MHz and 36 uA drawn from the supply, read back from the last 24 periods
    freq, idd = bench.running(*square(32e6, 40, 36e-6), 1.2)
    assert freq == pytest.approx(32.0, rel=1e-3)
    assert idd == pytest.approx(36.0, rel=1e-3)


def test_running_with_too_few_edges_fails():
    with pytest.raises(bench.BenchError, match="fewer than"):
        bench.running(*square(32e6, 20, 36e-6), 1.2)


def test_running_that_has_not_settled_fails():
    time, clk, supply = square(32e6, 40, 36e-6)
    # stretch the last period by 1 %, past the 0.3 % of a settled oscillator
    late = time > 38.6 / 32e6
    clk = numpy.where(late & (time < 39.01 / 32e6), 0.0, clk)
    with pytest.raises(bench.BenchError, match="differ by up to"):
        bench.running(time, clk, supply, 1.2)


def sweep(diode, knee, current=5e-6, diode_current=100e-6):
    """Forcing sources of the two mirrors: the mirror ideal down to KNEE and linear below, and a
    PMOS diode that carries CURRENT at DIODE volts."""
    vout = numpy.round(numpy.arange(0.0, 1.2001, 0.001), 6)
    mirror = current * numpy.minimum(vout / (knee / 0.99 * 1.0), 1.0)
    pmos = numpy.where(vout < 1.0, current * (1.0 - vout) / (1.0 - diode), 0.0)
    return vout, pmos - mirror, -pmos


def test_knee_against_hand_calculation():
    # the mirror falls linearly below 0.3/0.99 V, so it is 1 % low at 0.3 V; the diode sits at 0.7 V
    vout, on, off = sweep(0.7, 0.3)
    diode, knee = bench.knee(vout, on, off)
    assert diode == pytest.approx(0.7, abs=1e-4)
    assert knee == pytest.approx(0.3, abs=1e-4)


def test_knee_of_a_mirror_that_sources_fails():
    vout, on, off = sweep(0.7, 0.3)
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.knee(vout, -off, -on)


def test_knee_without_a_diode_crossing_fails():
    vout, on, off = sweep(0.7, 0.3)
    with pytest.raises(bench.BenchError, match="crosses zero 0 times"):
        bench.knee(vout, numpy.abs(on) + 1e-6, off)


def test_columns_of_missing_file_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_columns(tmp_path / "wave.txt", ["time"])


def test_columns_of_garbled_file_fail(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk) i(vdd)\n0 0 0\n1e-9 1.#IND 0\n")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_columns(path, ["time", "v(clk)", "i(vdd)"])


def test_columns_without_the_named_one_fail(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    with pytest.raises(bench.BenchError, match=r"no column i\(vdd\)"):
        bench.read_columns(path, ["time", "v(clk)", "i(vdd)"])


@pytest.mark.parametrize("predicted, simulated, value", [(33.0, 32.0, 3.125), (31.0, 32.0, 3.125)])
def test_error_is_a_magnitude_in_both_senses(predicted, simulated, value):
    assert bench.error_pct(predicted, simulated) == pytest.approx(value)


@pytest.mark.parametrize("environment", [
    {},
    {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.2"},
    {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.2",
     "SIGNOFF_TEMP": "hot"},
])
def test_bench_outside_signoff_fails(monkeypatch, environment):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(bench.BenchError):
        bench.main()
