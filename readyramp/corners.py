# Worst-corner reduction
import math
from dataclasses import dataclass


class CornerError(Exception):
    pass


@dataclass
class Worst:
    row: str
    corner: str
    value: float
    passed: bool


def _margin(value, row):
    """Distance inside the row's limits, negative outside them."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(values, row):
    """Return (corner, value) of the corner that holds ROW with the least margin.

    A row with no limit is only measured, and its largest value is taken.
    """
    name = row.get("name", "?")
    if not values:
        raise CornerError(f"row {name}: no corner was measured")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise CornerError(f"row {name}: corner {corner} gave {value!r}, not a number")
    if "min" not in row and "max" not in row:
        return max(values.items(), key=lambda item: item[1])
    return min(values.items(), key=lambda item: _margin(item[1], row))


def reduce(figures, rows, corners):
    """Reduce FIGURES[corner][figure] to the worst corner of each row.

    A row covers the corners it names, or else every corner of the specification.
    """
    results = {}
    for row in rows:
        if "figure" not in row or "name" not in row:
            raise CornerError(f"row {row!r} names no figure")
        values = {}
        for corner in row.get("corners", corners):
            if corner not in figures:
                raise CornerError(f"row {row['name']}: corner {corner} was not run")
            if row["figure"] not in figures[corner]:
                raise CornerError(f"row {row['name']}: corner {corner} has no figure {row['figure']}")
            values[corner] = figures[corner][row["figure"]]
        corner, value = worst(values, row)
        passed = "min" not in row and "max" not in row or _margin(value, row) >= 0
        results[row["name"]] = Worst(row["name"], corner, value, passed)
    return results
