# Illinois search on known functions
import math

import pytest

from readyramp import search, spice

TARGET = 32e6


def linear(x):
    return TARGET * (0.6 + x / 40)


def power(x):
    return TARGET * ((x + 4) / 24) ** 8


def exponential(x):
    return TARGET * math.exp((x - 23) / 2.5)


def dead_below_six(x):
    return None if x < 6 else TARGET * (0.5 + (x - 6) / 20)


def square(x):
    return None if x <= 0 else TARGET * x * x / 4


def false_position(evaluate, left, right, tolerance=0.001, evaluations=60):
    """Evaluations that plain false position needs from LEFT and RIGHT."""
    low, high = evaluate(left) / TARGET - 1, evaluate(right) / TARGET - 1
    for count in range(3, evaluations + 1):
        x = (high * left - low * right) / (high - low)
        residual = evaluate(x) / TARGET - 1
        if abs(residual) <= tolerance:
            return count
        if residual > 0:
            right, high = x, residual
        else:
            left, low = x, residual
    return evaluations


@pytest.mark.parametrize("evaluate, root", [(linear, 16.0), (power, 20.0), (exponential, 23.0),
                                            (dead_below_six, 16.0)])
def test_illinois_finds_known_roots(evaluate, root):
    found = search.illinois(evaluate, TARGET, progress=print)
    print(f"{evaluate.__name__}: {found.status} at x = {found.x:.5f} after {found.evaluations} evaluations")
    assert found.found
    assert abs(found.freq / TARGET - 1) <= search.TOLERANCE
    assert found.freq == evaluate(found.x)
    assert found.x == pytest.approx(root, abs=0.02)
    assert found.evaluations == len(found.points) <= search.EVALUATIONS


def test_hand_traced_run():
    # square: f = 32 MHz * x**2 / 4, none at x = 0, so g = f/target - 1 = x**2/4 - 1 and the root is 2
    # 1. x = 0, no oscillation, read as 0 Hz, g = -1
    # 2. x = 4, g = +3, so 0 to 4 holds the target and needs no widening
    # 3. x = (3*0 + 1*4)/(3 + 1) = 1, g = -0.75, low end replaced
    # 4. x = (3*1 + 0.75*4)/(3 + 0.75) = 1.6, g = -0.36, low end replaced again, so the high end's 3 is halved
    # 5. x = (1.5*1.6 + 0.36*4)/(1.5 + 0.36) = 64/31, g = +63/961 = +0.066, high end replaced, weight back to 1
    # 6. x = (63/961*1.6 + 0.36*64/31)/(63/961 + 0.36) = 283/142, g = -567/80656 = -0.0070, within 1 %
    found = search.illinois(square, TARGET, bracket=(0.0, 4.0), tolerance=0.01, progress=print)
    xs = [x for x, _ in found.points]
    print(f"hand trace: {xs}")
    assert found.status == search.FOUND and found.evaluations == 6
    assert xs == pytest.approx([0.0, 4.0, 1.0, 1.6, 64 / 31, 283 / 142], abs=1e-12)
    assert found.points[0][1] is None
    assert found.freq / TARGET - 1 == pytest.approx(-567 / 80656, abs=1e-12)


def test_illinois_beats_bisection_where_false_position_stalls():
    illinois = search.illinois(power, TARGET)
    bisection = search.bisection(power, TARGET)
    plain = false_position(power, *search.BRACKET)
    print(f"x**8: Illinois {illinois.evaluations}, bisection {bisection.evaluations}, "
          f"plain false position {plain} evaluations")
    assert illinois.found and bisection.found
    assert abs(bisection.freq / TARGET - 1) <= search.TOLERANCE
    assert illinois.evaluations < bisection.evaluations
    assert plain > 2 * bisection.evaluations


def test_bisection_halves_the_bracket():
    found = search.bisection(linear, TARGET, progress=print)
    assert found.found
    assert [x for x, _ in found.points][:4] == [0.0, 31.0, 15.5, 23.25]


@pytest.mark.parametrize("root, status, reached", [(34.9, search.FOUND, None), (35.1, search.OUT_OF_BOUNDS, 35.0),
                                                   (-3.9, search.FOUND, None), (-4.1, search.OUT_OF_BOUNDS, -4.0)])
def test_root_just_either_side_of_the_bounds(root, status, reached):
    def shifted(x):
        return TARGET * (1 + (x - root) / 40)

    found = search.illinois(shifted, TARGET, progress=print)
    print(f"root at {root}: {found.status} at x = {found.x:g}, {found.reason}")
    assert found.status == status
    if reached is None:
        assert found.x == pytest.approx(root, abs=0.05)
    else:
        assert found.x == reached and found.freq == shifted(reached)
        assert max(x for x, _ in found.points) <= 35.0 and min(x for x, _ in found.points) >= -4.0
        assert "still" in found.reason


def test_widening_keeps_the_passed_end():
    found = search.illinois(lambda x: TARGET * (x + 1) / 34, TARGET, progress=print)
    xs = [x for x, _ in found.points]
    print(f"root at 33: {xs}")
    assert found.found and xs[:3] == [0.0, 31.0, 35.0]
    assert all(31.0 < x < 35.0 for x in xs[3:])


def test_missing_point_counts_as_no_oscillation():
    glitch = {"count": 0}

    def bench(x):
        glitch["count"] += 1
        return None if glitch["count"] == 3 else power(x)

    found = search.illinois(bench, TARGET, progress=print)
    print(f"bench gave nothing at x = {found.points[2][0]:.4f}; {found.status} after {found.evaluations}")
    assert found.points[2][1] is None
    assert found.found and found.x == pytest.approx(20.0, abs=0.02)


def test_oscillator_that_stops_at_high_bias_steps_back():
    def stops(x):
        return None if x > 28 else TARGET * (x + 1) / 21

    found = search.illinois(stops, TARGET, progress=print)
    xs = [x for x, _ in found.points]
    print(f"stops above 28: {[round(x, 4) for x in xs]}")
    assert found.found and found.x == pytest.approx(20.0, abs=0.02)
    assert xs[2:10] == pytest.approx([30.6, 30.2, 29.8, 29.4, 29.0, 28.6, 28.2, 27.8])


def test_oscillator_that_stops_below_the_target():
    def stops(x):
        return None if x > 28 else TARGET * (x + 1) / 31

    found = search.illinois(stops, TARGET, progress=print)
    print(f"stops below target: {found.status}, {found.reason}")
    assert found.status == search.NO_OSCILLATION
    assert found.x == pytest.approx(27.8) and found.freq == stops(found.x)


def test_nothing_oscillates():
    found = search.illinois(lambda x: None, TARGET, progress=print)
    print(f"dead corner: {found.status}, {found.reason}")
    assert found.status == search.NO_OSCILLATION and found.freq is None
    assert [x for x, _ in found.points] == [0.0, 31.0, 35.0]


@pytest.mark.parametrize("sign", [-1, 1])
def test_tolerance_just_either_side(sign):
    for offset, met in ((0.00099, True), (0.00101, False)):
        found = search.illinois(lambda x: TARGET * (1 + sign * offset + x / 100), TARGET)
        print(f"f(0) off by {sign * offset:+.5f}: {found.evaluations} evaluations")
        assert (found.evaluations == 1) == met
        assert found.found and abs(found.freq / TARGET - 1) <= search.TOLERANCE


def test_evaluation_count_is_a_hard_limit():
    enough = search.illinois(square, TARGET, bracket=(0.0, 4.0), tolerance=0.01, evaluations=6)
    short = search.illinois(square, TARGET, bracket=(0.0, 4.0), tolerance=0.01, evaluations=5)
    print(f"6 evaluations: {enough.status}; 5 evaluations: {short.status}, best x = {short.x:.5f}")
    assert enough.found
    assert short.status == search.SPENT and short.evaluations == 5
    assert short.x == pytest.approx(64 / 31) and short.freq == square(short.x)


def test_bad_arguments_are_refused():
    with pytest.raises(search.SearchError, match="at least the 2 ends"):
        search.illinois(linear, TARGET, evaluations=1)
    with pytest.raises(search.SearchError, match="inside the bounds"):
        search.illinois(linear, TARGET, bracket=(-5.0, 31.0))
    with pytest.raises(search.SearchError, match="gave f = nan"):
        search.illinois(lambda x: math.nan, TARGET)


@pytest.mark.parametrize("text, freq", [
    ("freq_mhz = 3.2e+01\nsim_us = 3.6\n", 32e6),
    ("bias: CLK does not oscillate at x = -4\nsim_us = 3.6\n", None),
])
def test_bench_output_is_read(text, freq):
    assert search.read_freq(text) == freq


@pytest.mark.parametrize("text", [
    "freq_mhz = abc\n",
    "freq_mhz = 32.1 33.0\n",
    "freq_mhz = nan\n",
    "freq_mhz = 32.1\nfreq_mhz = 32.2\n",
    "freq_mhz = -32.1\n",
    "sim_us = 3.6\n",
    "freq_mhz = 32.1\nbias: CLK does not oscillate\n",
])
def test_garbled_bench_output_fails(text):
    with pytest.raises(spice.SpiceError) as error:
        search.read_freq(text)
    print(f"{text!r}: {error.value}")


@pytest.mark.parametrize("x, codes", [
    (12.3, (12, 13, False)), (0.0, (0, 1, False)), (30.999, (30, 31, False)), (31.0, (31, 31, False)),
    (-0.5, (0, 0, True)), (-0.001, (0, 0, True)), (31.001, (31, 31, True)), (31.7, (31, 31, True)),
])
def test_trim_codes_bracket_x(x, codes):
    assert search.trim_codes(x) == search.TrimCodes(*codes)


def test_trim_codes_need_a_number():
    with pytest.raises(search.SearchError, match="no trim codes"):
        search.trim_codes(None)


def test_best_and_highest_in_either_order():
    near, far = (5.0, TARGET * 0.999), (10.0, TARGET * 1.01)
    for points in ([near, far, (12.0, None)], [(12.0, None), far, near]):
        assert search.best(points, TARGET) == near
        assert search.beyond(11.0, points) and not search.beyond(9.0, points)
    assert search.best([(1.0, None)], TARGET) is None and not search.beyond(1.0, [(0.5, None)])
