# Illinois search for the bias at the target frequency
import math
from dataclasses import dataclass

from . import spice

BRACKET = (0.0, 31.0)
BOUNDS = (-4.0, 35.0)
ADJUST = 4.0
TOLERANCE = 0.001
EVALUATIONS = 20
CODES = 32

FOUND = "found"
OUT_OF_BOUNDS = "out of bounds"
NO_OSCILLATION = "no oscillation"
SPENT = "evaluations spent"

# the bias bench echoes a line holding this when CLK never settles
STOPPED = "does not oscillate"


class SearchError(Exception):
    pass


@dataclass
class Search:
    """Outcome of one search: X and FREQ are the point within tolerance, else the nearest oscillating one."""

    status: str
    x: float
    freq: float
    points: list
    reason: str = ""

    @property
    def evaluations(self):
        return len(self.points)

    @property
    def found(self):
        return self.status == FOUND


@dataclass(frozen=True)
class TrimCodes:
    low: int
    high: int
    out_of_range: bool


class _Stop(Exception):
    def __init__(self, status, reason=""):
        super().__init__(status)
        self.status, self.reason = status, reason


def mhz(freq):
    return "no oscillation" if freq is None else f"{freq * 1e-6:.4f} MHz"


def beyond(x, points):
    """True when X lies above every oscillating point in POINTS.

    A point that does not oscillate reads as a bias too low to start the oscillator, except where it
    lies beyond the oscillating points, where the oscillator has stopped for another reason.
    """
    oscillating = [position for position, freq in points if freq is not None]
    return bool(oscillating) and x > max(oscillating)


def best(points, target):
    """The oscillating point of POINTS nearest TARGET, or None where none oscillates."""
    oscillating = [point for point in points if point[1] is not None]
    return min(oscillating, key=lambda point: abs(point[1] / target - 1), default=None)


class _Bench:
    def __init__(self, evaluate, target, tolerance, evaluations, progress, name):
        self.evaluate, self.target, self.tolerance = evaluate, target, tolerance
        self.evaluations, self.progress, self.name = evaluations, progress, name
        self.points = []

    def measure(self, x):
        if len(self.points) >= self.evaluations:
            raise _Stop(SPENT, f"the search used its {self.evaluations} evaluations")
        freq = self.evaluate(x)
        if freq is not None and not (math.isfinite(freq) and freq > 0):
            raise SearchError(f"the bench gave f = {freq!r} Hz at x = {x:g}")
        self.points.append((x, freq))
        self.progress(f"{self.name}: evaluation {len(self.points)} of at most {self.evaluations}, "
                      f"x = {x:.4f}, {mhz(freq)}")
        if freq is not None and abs(freq / self.target - 1) <= self.tolerance:
            raise _Stop(FOUND)
        return freq

    def above(self, freq):
        return freq is not None and freq > self.target

    def residual(self, freq):
        # no oscillation counts as 0 Hz
        return -1.0 if freq is None else freq / self.target - 1


def _search(evaluate, target, bracket, bounds, adjust, tolerance, evaluations, progress, interpolate, name):
    lower, upper = bounds
    left, right = bracket
    if not target > 0 or not tolerance > 0 or not adjust > 0:
        raise SearchError("the target, the tolerance and the widening step must be positive")
    if not lower <= left < right <= upper:
        raise SearchError(f"the bracket {left:g} to {right:g} does not lie inside the bounds {lower:g} to {upper:g}")
    if evaluations < 2:
        raise SearchError(f"a search needs at least the 2 ends of its bracket, not {evaluations} evaluations")
    bench = _Bench(evaluate, target, tolerance, evaluations, progress or (lambda line: None), name)
    points = bench.points

    try:
        # measure both ends
        f_left = bench.measure(left)
        f_right = bench.measure(right)

        # widen the high end
        stopped_at = None
        while not bench.above(f_right):
            if f_right is None and beyond(right, points):
                # Step back by a tenth of the widening step, because the oscillator has stopped above its
                # range; a step back that reaches the highest oscillating point takes that point instead.
                stopped_at = right
                highest = max((point for point in points if point[1] is not None), key=lambda point: point[0])
                right = right - adjust / 10
                if right <= highest[0]:
                    right, f_right = highest
                else:
                    f_right = bench.measure(right)
                continue
            if stopped_at is not None:
                raise _Stop(NO_OSCILLATION, f"f({right:g}) = {mhz(f_right)} is below {mhz(target)} and the "
                                            f"oscillator stops by x = {stopped_at:g}")
            if right >= upper:
                if best(points, target) is None:
                    raise _Stop(NO_OSCILLATION, f"no point from x = {points[0][0]:g} to {upper:g} oscillates")
                raise _Stop(OUT_OF_BOUNDS, f"f({upper:g}) = {mhz(f_right)} is still below {mhz(target)}")
            left, f_left = right, f_right
            right = min(right + adjust, upper)
            f_right = bench.measure(right)

        # widen the low end
        while bench.above(f_left):
            if left <= lower:
                raise _Stop(OUT_OF_BOUNDS, f"f({lower:g}) = {mhz(f_left)} is still above {mhz(target)}")
            right, f_right = left, f_left
            left = max(left - adjust, lower)
            f_left = bench.measure(left)

        # close in on the target
        weights = {"low": 1.0, "high": 1.0}
        replaced = None
        while True:
            if interpolate:
                low = bench.residual(f_left) * weights["low"]
                high = bench.residual(f_right) * weights["high"]
                x = (high * left - low * right) / (high - low)
            else:
                x = (left + right) / 2
            freq = bench.measure(x)

            # replace the end on the same side and halve the other end's weight on a repeat
            side = "high" if bench.above(freq) else "low"
            if side == "high":
                right, f_right = x, freq
            else:
                left, f_left = x, freq
            other = "low" if side == "high" else "high"
            weights[side] = 1.0
            if side == replaced:
                weights[other] /= 2
            replaced = side
    except _Stop as stopped:
        status, reason = stopped.status, stopped.reason

    point = points[-1] if status == FOUND else best(points, target) or (points[-1][0], None)
    return Search(status, point[0], point[1], points, reason)


def illinois(evaluate, target, bracket=BRACKET, bounds=BOUNDS, adjust=ADJUST, tolerance=TOLERANCE,
             evaluations=EVALUATIONS, progress=None):
    """Bias x at which EVALUATE(x) gives TARGET Hz within TOLERANCE, by the Illinois method.

    EVALUATE returns the frequency in Hz, or None where the point does not oscillate. The BRACKET is
    widened by ADJUST within BOUNDS until it holds the target, and the search calls EVALUATE at most
    EVALUATIONS times.
    """
    return _search(evaluate, target, bracket, bounds, adjust, tolerance, evaluations, progress, True, "illinois")


def bisection(evaluate, target, bracket=BRACKET, bounds=BOUNDS, adjust=ADJUST, tolerance=TOLERANCE,
              evaluations=EVALUATIONS, progress=None):
    """The same search with the midpoint of the bracket in place of the Illinois step."""
    return _search(evaluate, target, bracket, bounds, adjust, tolerance, evaluations, progress, False, "bisection")


def trim_codes(x, codes=CODES):
    """The two codes that bracket X, clipped to the trim, and whether X lies outside 0 to CODES - 1."""
    if x is None or not math.isfinite(x):
        raise SearchError(f"no trim codes bracket x = {x}")
    low = math.floor(x)
    return TrimCodes(min(max(low, 0), codes - 1), min(max(low + 1, 0), codes - 1), not 0 <= x <= codes - 1)


def read_freq(text, source="bias bench"):
    """Frequency in Hz from the bench's freq_mhz line, or None where the bench says that CLK does not oscillate."""
    freq = spice.parse(text, may_fail=("freq_mhz",), source=source)["freq_mhz"]
    stopped = any(STOPPED in line for line in text.splitlines())
    if freq is None and not stopped:
        raise spice.SpiceError(f"{source} gives no freq_mhz and does not say that CLK stopped")
    if freq is not None and stopped:
        raise spice.SpiceError(f"{source} gives freq_mhz = {freq:g} and also says that CLK {STOPPED}")
    if freq is not None and not freq > 0:
        raise spice.SpiceError(f"{source} gives freq_mhz = {freq:g}, which is not a frequency")
    return None if freq is None else freq * 1e6
