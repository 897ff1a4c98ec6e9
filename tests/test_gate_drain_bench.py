# Gate capacitance testbench on the drawn osc_cmc
import json

import pytest

from readyramp import spice

FIGURES = ["cgg_off_ff", "cgd_off_ff", "cgdol_off_ff", "cgg_trip_ff", "cgd_trip_ff", "cgdol_trip_ff"]


def deck(root):
    title, body = (root / "benches" / "gate_drain.sp").read_text().split("\n", 1)
    return f"{title}\n.lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n.param vdd=1.2\n.include cells.spice\n{body}"


def test_nm0_at_tt(root, tmp_path):
    cells = (root / "cells" / "osc_cmc.spice").read_text()
    values = spice.run(deck(root), tmp_path / "run", figures=FIGURES, files={"cells.spice": cells}).values
    size = json.loads((root / "design" / "osc32m.json").read_text())["cmc"]["nm0"]
    nm0 = (size["w"], size["l"])
    # the gate charge grows as the channel forms, so a swapped pair of bias points shows here
    assert values["cgg_trip_ff"] > 2 * values["cgg_off_ff"]
    # hand estimate of the off gate capacitance: oxide of about 1.5 fF/um2 over W*L, within a factor of 2
    assert 0.5 * 1.5 * nm0[0] * nm0[1] < values["cgg_off_ff"] < 2 * 1.5 * nm0[0] * nm0[1]
    # the gate-drain coupling is the overlap: under half the off gate capacitance, and of the
    # order of 0.5 fF per um of width
    assert values["cgd_trip_ff"] + values["cgdol_trip_ff"] < 0.5 * values["cgg_off_ff"]
    assert 0.25 * nm0[0] < values["cgdol_trip_ff"] < 1.0 * nm0[0]


def test_missing_cell_fails(root, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(deck(root), tmp_path / "run", figures=FIGURES, files={"cells.spice": "* no cells\n"})
