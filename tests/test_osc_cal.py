# Calibration state machine against tabled oscillators in Icarus
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "osc_cal.v"
BENCH = ROOT / "tests" / "osc_cal_tb.v"
TARGET_MHZ = 32.0

# reference clock and windows: 8 MHz by default, then 1 MHz and 32.768 kHz
DEFAULT = {"REF_PERIOD_PS": 125000, "WAIT_START": 16, "WAIT_STEP": 8, "SHORT_CYCLES": 13, "LONG_CYCLES": 50,
           "SHORT_TARGET": 104, "LONG_TARGET": 400}
SLOW = {"REF_PERIOD_PS": 1000000, "WAIT_START": 2, "WAIT_STEP": 1, "SHORT_CYCLES": 2, "LONG_CYCLES": 7,
        "SHORT_TARGET": 128, "LONG_TARGET": 448}
WATCH = {"REF_PERIOD_PS": 30517578, "WAIT_START": 1, "WAIT_STEP": 1, "SHORT_CYCLES": 8, "LONG_CYCLES": 8,
         "SHORT_TARGET": 15625, "LONG_TARGET": 15625}


class CalError(Exception):
    pass


def compile_bench(folder, parameters):
    """Build the testbench with PARAMETERS; a missing tool or a compile error fails."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CalError("iverilog and vvp must be on PATH")
    out = Path(folder) / "osc_cal_tb.vvp"
    command = ["iverilog", "-g2005", "-Wall", "-o", str(out)]
    command += [f"-Posc_cal_tb.{name}={value}" for name, value in parameters.items()]
    done = subprocess.run(command + [str(RTL), str(BENCH)], capture_output=True, text=True)
    if done.returncode != 0:
        raise CalError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return out


def run(vvp, table_path, **plusargs):
    """Run one case; return (chosen code, final count, window counts). A missing result or any ERROR fails."""
    command = ["vvp", "-n", str(vvp), f"+table={table_path}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines() if line.startswith("ERROR")]
    if done.returncode != 0 or errors:
        raise CalError(errors[0] if errors else f"vvp exited with {done.returncode}")
    windows = [(int(code), int(long), int(count))
               for code, long, count in re.findall(r"^WINDOW code=(\d+) long=(\d) count=(\d+)$", text, re.M)]
    results = re.findall(r"^RESULT trim=(\d+) count=(\d+) windows=(\d+)", text, re.M)
    if len(results) != 1:
        raise CalError(f"the testbench printed {len(results)} results, not one")
    code, count, reported = (int(value) for value in results[0])
    if reported != len(windows):
        raise CalError(f"the testbench counted {reported} windows but printed {len(windows)}")
    return code, count, windows


def nearest(table, target=TARGET_MHZ):
    """Code whose frequency lies nearest TARGET; a tie is refused, because either answer is right."""
    distances = sorted((abs(value - target), code) for code, value in enumerate(table))
    if distances[1][0] - distances[0][0] < 1e-9 * target:
        raise CalError(f"codes {distances[0][1]} and {distances[1][1]} lie equally near the target")
    return distances[0][1]


def write_table(folder, name, table):
    if len(table) != 32:
        raise CalError(f"a table holds 32 codes, got {len(table)}")
    path = Path(folder) / f"{name}.txt"
    path.write_text("".join(f"{value:.9f}\n" for value in table))
    return path


def steady(code, offset, step=1.2):
    """Frequencies with a constant step in %, code CODE lying OFFSET % from the target."""
    return [TARGET_MHZ * (1 + offset / 100) * (1 + step / 100) ** (index - code) for index in range(32)]


def calibrate(folder, vvp, name, table, expected=None, **plusargs):
    code, count, windows = run(vvp, write_table(folder, name, table), **plusargs)
    expected = nearest(table) if expected is None else expected
    print(f"{name}: chose {code} with {count} edges over {len(windows)} windows, nearest {expected}")
    assert code == expected, f"{name}: chose code {code} where the table's nearest is {expected}"
    return code, count, windows


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("cal"), DEFAULT)


@pytest.mark.parametrize("code", range(32))
def test_every_code(bench, tmp_path, code):
    offset = 0.2 if code % 2 else -0.2
    _, count, windows = calibrate(tmp_path, bench, f"code{code}", steady(code, offset))
    # the search decides five bits on short windows, then one to three codes on long ones, one only
    # when the chosen code counts exactly the target
    assert [window[1] for window in windows[:5]] == [0] * 5
    assert 1 <= len(windows) - 5 <= 3 and all(window[1] for window in windows[5:])
    assert len(windows) > 6 or windows[5][2] == 400
    assert abs(count - 400 * (1 + offset / 100)) <= 2


# steps from 0.8 % to 1.5 %, the largest the specification allows
UNEQUAL = [0.8, 1.1, 1.5, 0.9, 1.3, 1.0, 1.4, 1.2]


def unequal(code, position):
    """Frequencies with unequal steps, scaled so that the target lies at POSITION, a relative frequency
    of the unscaled table, in which CODE runs at 1."""
    relative = [1.0] * 32
    for index in range(code + 1, 32):
        relative[index] = relative[index - 1] * (1 + UNEQUAL[index % len(UNEQUAL)] / 100)
    for index in range(code - 1, -1, -1):
        relative[index] = relative[index + 1] / (1 + UNEQUAL[(index + 1) % len(UNEQUAL)] / 100)
    return [TARGET_MHZ * value / position for value in relative], relative


@pytest.mark.parametrize("code", [4, 11, 19, 27])
@pytest.mark.parametrize("side", ["up", "down"])
@pytest.mark.parametrize("inside", [True, False])
def test_unequal_steps_either_side_of_the_half_step(bench, tmp_path, code, side, inside):
    _, relative = unequal(code, 1.0)
    neighbour = code + 1 if side == "up" else code - 1
    middle = (relative[code] + relative[neighbour]) / 2
    # 0.3 % of the frequency is 1.2 edges of a long window, so either answer is clear of the counting error
    toward = 1 if neighbour > code else -1
    position = middle * (1 - toward * 0.003 if inside else 1 + toward * 0.003)
    table, _ = unequal(code, position)
    calibrate(tmp_path, bench, f"unequal{code}{side}{inside}", table, code if inside else neighbour)


def test_mid_code_far_above_its_lower_neighbour(bench, tmp_path):
    # f(16) = +1.9 % and f(15) = +0.65 %, so the MSB must go and the search must reach 14 below the target
    table = steady(15, 0.65)
    table[16] = TARGET_MHZ * 1.019
    for index in range(17, 32):
        table[index] = table[index - 1] * 1.012
    calibrate(tmp_path, bench, "decision_edge", table, 14)


@pytest.mark.parametrize("sense_low, sense_high", [(-1, -1), (-1, 1), (1, -1), (1, 1)])
def test_final_counts_one_edge_off(bench, tmp_path, sense_low, sense_high):
    # f(20) = -0.03 % and f(21) = +1.17 %, each long count moved by one edge
    table = steady(20, -0.03)
    table[21] = TARGET_MHZ * 1.0117
    for index in range(22, 32):
        table[index] = table[index - 1] * 1.012
    _, _, windows = calibrate(tmp_path, bench, f"one_edge{sense_low}{sense_high}", table, 20, slip_code_a=20,
                              slip_sense_a=sense_low, slip_code_b=21, slip_sense_b=sense_high)
    # a count of code 20 moved low puts it below the target, so code 21 is measured beside it
    measured = [window[0] for window in windows if window[1]]
    assert measured[0] == 20 and (sense_low > 0 or 21 in measured)


def test_counts_are_not_all_even(bench, tmp_path):
    # one gate synchronised on one edge spans whole periods, so every count would be even
    counts = []
    for index, phase in enumerate((0, 41017, 77311)):
        counts += [window[2] for window in calibrate(tmp_path, bench, f"parity{index}", steady(7 + index, 0.1),
                                                     ref_phase_ps=phase)[2]]
    print(f"counts: {counts}")
    assert any(count % 2 for count in counts), f"every count is even: {counts}"


def test_target_below_code_0_clamps(bench, tmp_path):
    code, _, windows = calibrate(tmp_path, bench, "below", steady(0, 5.0), 0)
    assert [window[0] for window in windows if window[1]] == [0]


def test_target_above_code_31_clamps(bench, tmp_path):
    code, _, windows = calibrate(tmp_path, bench, "above", steady(31, -8.0), 31)
    assert [window[0] for window in windows if window[1]] == [31]


def test_clk_starting_late(bench, tmp_path):
    # CLK starts 1.9 us after EN, inside the 2 us wait
    calibrate(tmp_path, bench, "late", steady(9, 0.3), clk_delay_ps=1900000)


def test_unrelated_phase_and_en_dropped_mid_search(bench, tmp_path):
    code, _, windows = calibrate(tmp_path, bench, "dropped", steady(23, -0.4), ref_phase_ps=37123,
                                 clk_delay_ps=1234567, drop_ps=6500000, back_ps=3300000)
    # the windows before the drop are followed by a whole calibration
    assert len([window for window in windows if not window[1]]) > 5


@pytest.mark.parametrize("parameters, code", [(SLOW, 6), (SLOW, 25), (WATCH, 13)])
def test_slow_references(tmp_path, parameters, code):
    vvp = compile_bench(tmp_path, parameters)
    table = steady(code, 0.25)
    _, count, _ = calibrate(tmp_path, vvp, f"ref{parameters['REF_PERIOD_PS']}", table, limit_ps=2.0e10)
    assert abs(count - parameters["LONG_TARGET"] * 1.0025) <= 2


def test_missing_table_fails(bench, tmp_path):
    with pytest.raises(CalError, match="cannot open table"):
        run(bench, tmp_path / "none.txt")


def test_garbled_table_fails(bench, tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("32.0\n" * 10 + "fast\n" + "32.0\n" * 21)
    with pytest.raises(CalError, match="line 11 holds no positive frequency"):
        run(bench, path)


def test_run_without_result_fails(bench, tmp_path):
    # a simulated-time limit shorter than the calibration
    with pytest.raises(CalError, match="no result within"):
        run(bench, write_table(tmp_path, "short", steady(16, 0.1)), limit_ps=5.0e6)


def test_nearest_in_either_order():
    table = [40.0] * 32
    table[3], table[4] = 31.9, 32.2
    assert nearest(table) == 3
    table[3], table[4] = 32.2, 31.9
    assert nearest(table) == 4
    table[3], table[4] = 31.9, 32.1
    with pytest.raises(CalError, match="equally near"):
        nearest(table)
