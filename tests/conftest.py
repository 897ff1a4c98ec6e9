# Shared test fixtures
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


def run_on_stubs(bench, cells, run_dir, figures):
    """Run benches/BENCH.sp at 1.2 V with CELLS as cells.spice, as signoff puts the cells ahead of the deck
    and $ROOT in its place."""
    from readyramp import spice

    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    deck = f"{title}\n.param vdd=1.2\n.include cells.spice\n{body}"
    return spice.run(deck, run_dir, figures=figures, files={"cells.spice": cells}).values
