# rppd resistance from the kit's model files
import shutil

import pytest

from readyramp import kit, spice

# Source of 10 mV across one rppd; the current gives the resistance
DECK = """rppd at {temp} C
{library}
.temp {temp}
v1 a 0 dc 10m
X1 a 0 0 rppd w={w}u l={l}u
.control
set num_threads=1
op
let r = 0.01 / -i(v1)
echo r_ohm = $&r
.endc
.end
"""


@pytest.fixture
def kit_path():
    return kit.kit(kit.DEFAULT_KIT)["path"]


def test_typical_against_hand_calculation(kit_path):
    # rsh_rppd 260 ohm/sq (cornerRES.lib, res_typ); weff = w + 0.006e-6 m and
    # rzspec 35e-6 ohm*m (subcircuit rppd); xw 0.006 um (model res_rppd);
    # at 27 C, the model's default tnom, every temperature term is zero
    body = 260.0 * 20.0 / (0.5 + 0.006 + 0.006)
    ends = 2 * 35e-6 / 0.5e-6
    assert body + ends == pytest.approx(10296.25)
    assert kit.rppd_resistance(kit_path, 0.5, 20.0) == pytest.approx(body + ends, rel=1e-3)


def test_worst_case_hot_against_ngspice(kit_path, tmp_path):
    library = kit.corner_libraries({"name": "wcs", "res": "wcs"}, ("res",))[0]
    deck = DECK.format(library=library, temp=125, w=0.5, l=20)
    simulated = spice.run(deck, tmp_path / "wcs_hot", figures=["r_ohm"]).values["r_ohm"]
    calculated = kit.rppd_resistance(kit_path, 0.5, 20.0, "wcs", 125.0)
    print(f"wcs 125 C: ngspice {simulated:.6g} ohm, kit.rppd_resistance {calculated:.6g} ohm")
    assert calculated == pytest.approx(simulated, rel=3e-3)


def test_unknown_corner_raises(kit_path):
    with pytest.raises(kit.KitError, match="'xcs'"):
        kit.rppd_resistance(kit_path, 0.5, 20.0, "xcs")


def test_kit_without_resistor_files_raises(tmp_path):
    (tmp_path / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    with pytest.raises(kit.KitError, match="cannot read .*cornerRES.lib"):
        kit.rppd_resistance(tmp_path, 0.5, 20.0)


def test_garbled_sheet_resistance_raises(kit_path, tmp_path, cases):
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(cases / "rppd_garbled_cornerRES.lib", models / "cornerRES.lib")
    shutil.copy(kit_path / "libs.tech" / "ngspice" / "models" / "resistors_mod.lib", models)
    with pytest.raises(kit.KitError, match="rsh_rppd = '2#60.0', which is not a number"):
        kit.rppd_resistance(tmp_path, 0.5, 20.0)
