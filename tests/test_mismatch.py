# Trim unit mismatch
import math
import shutil

import numpy
import pytest

from readyramp import cli, mismatch, tables

BOLTZMANN_OVER_CHARGE = 8.617333e-5
SLOPE = 1.3
SPECIFIC = 0.5e-6
THRESHOLD = 0.35
GRID_L = [0.13, 0.15, 0.18, 0.22, 0.26, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 4.0, 6.0, 8.0]
GRID_W = [0.5, 1.0, 2.0, 4.0]
NMOS = mismatch.Parameters("nmos", 0.0039, 0.005, 0.004, 0.002, "hand")


class StubTable:
    """Long-channel EKV device on the axes of the real tables, so no build/tables is needed."""

    def __init__(self, corner=None):
        self.corner = dict(corner or {"name": "stub", "temp": 27.0})
        self.axes = {"w": numpy.array(GRID_W), "l": numpy.array(GRID_L)}

    def _inside(self, w, l):
        if not (GRID_W[0] <= w <= GRID_W[-1] and GRID_L[0] <= l <= GRID_L[-1]):
            raise tables.TableError(f"stub asked at W = {w:g} um, L = {l:g} um, outside its table")

    def _slope(self, temp):
        return SLOPE * BOLTZMANN_OVER_CHARGE * (temp + 273.15)

    def vgs_for(self, kind, id_w, l, vds, vsb=0.0, temp=27.0, w=1.0):
        self._inside(w, l)
        inversion = id_w * l / SPECIFIC
        return THRESHOLD + 2 * self._slope(temp) * math.log(math.expm1(math.sqrt(inversion)))

    def lookup(self, kind, quantity, l, vgs, vds, vsb=0.0, temp=27.0, w=1.0):
        self._inside(w, l)
        assert quantity == "gm_id"
        root = math.log1p(math.exp((vgs - THRESHOLD) / (2 * self._slope(temp))))
        return (1 - math.exp(-root)) / (root * self._slope(temp))


def unit(w, l, msb):
    return mismatch.Unit("stub", w, l, 0.2, 25.0, msb / math.sqrt(31), msb)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch, cases):
    """Return a function that installs mismatch case files as the kit's own under a fresh PDK_ROOT."""
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    def install(parameters="mismatch_parameters.lib", instances="mismatch_instances.lib"):
        if parameters:
            shutil.copy(cases / parameters, models / "sg13g2_moslv_mismatch.lib")
        if instances:
            shutil.copy(cases / instances, models / "sg13g2_moslv_mod_mismatch.lib")
        print(f"kit with {parameters} and {instances}")
        return models
    return install


# Hand calculation at W = 1 um, L = 4 um, gm/ID = 10 /V

def test_one_device_against_hand_calculation():
    terms = mismatch.terms(NMOS, 1.0, 4.0, 10.0)

    # 3.9 mV / sqrt(4 um2) = 1.95 mV, times 10 /V
    assert terms["threshold"] == pytest.approx(0.0195, rel=1e-6)
    assert terms["beta"] == pytest.approx(0.0025, rel=1e-6)
    assert terms["width"] == pytest.approx(0.004, rel=1e-6)
    assert terms["length"] == pytest.approx(0.0005, rel=1e-6)

    # sqrt(1.95^2 + 0.25^2 + 0.4^2 + 0.05^2) % = sqrt(4.0275) %
    assert mismatch.unit_spread(NMOS, 1.0, 4.0, 10.0) == pytest.approx(0.020069, rel=1e-3)


def test_msb_step_against_hand_calculation():
    # 16 units against 15, each 2.0069 %: sqrt(31) * 2.0069 % of one LSB
    assert mismatch.msb_spread(0.020069) == pytest.approx(0.11174, rel=1e-3)
    assert mismatch.msb_spread(0.01, bits=3) == pytest.approx(math.sqrt(7) * 0.01)


def test_installed_kit_values():
    nmos = mismatch.load("nmos")
    pmos = mismatch.load("pmos")
    assert (nmos.delvto, nmos.factuo, nmos.dw, nmos.dl) == pytest.approx((0.0039, 0.005, 0.004, 0.002))
    assert (pmos.delvto, pmos.factuo, pmos.dw, pmos.dl) == pytest.approx((0.0022, 0.0033, 0.004, 0.002))


def test_case_kit_values(fake_kit):
    fake_kit()
    nmos = mismatch.load("nmos")
    assert (nmos.delvto, nmos.factuo, nmos.dw, nmos.dl) == pytest.approx((0.0039, 0.005, 0.004, 0.002))


# Bad kits

@pytest.mark.parametrize("parameters, instances, says", [
    (None, "mismatch_instances.lib", "sg13g2_moslv_mismatch.lib does not exist"),
    ("mismatch_parameters.lib", None, "sg13g2_moslv_mod_mismatch.lib does not exist"),
    ("mismatch_parameters_garbled.lib", "mismatch_instances.lib", "line 4: cannot read"),
    ("mismatch_parameters_bad_value.lib", "mismatch_instances.lib", "0.0O39 is not a number"),
    ("mismatch_parameters_no_dl.lib", "mismatch_instances.lib", "no parameter sg13g2_lv_nmos_dl_mm"),
    ("mismatch_parameters_zero.lib", "mismatch_instances.lib", "factuo_mm = 0 must be a positive number"),
    ("mismatch_parameters_twice.lib", "mismatch_instances.lib", "sg13g2_lv_nmos_delvto_mm is set twice"),
    ("mismatch_parameters.lib", "mismatch_instances_unscaled.lib", "delvto is drawn as agauss"),
    ("mismatch_parameters.lib", "mismatch_instances_three_sigma.lib", "delvto is drawn as agauss"),
    ("mismatch_parameters.lib", "mismatch_instances_no_factuo.lib", "never applies the factuo mismatch"),
])
def test_bad_mismatch_file_raises(fake_kit, parameters, instances, says):
    fake_kit(parameters, instances)
    with pytest.raises(mismatch.MismatchError, match=says):
        mismatch.load("nmos")


def test_unreadable_mismatch_file_raises(fake_kit):
    models = fake_kit()
    (models / "sg13g2_moslv_mismatch.lib").write_bytes(b"\xff\xfe.param \x00\x81")
    with pytest.raises(mismatch.MismatchError, match="cannot read mismatch file"):
        mismatch.load("nmos")


def test_nokit_raises():
    with pytest.raises(mismatch.MismatchError, match="kit 'nokit' is not one that ready-ramp can use"):
        mismatch.load("nmos", "nokit")


def test_unknown_kind_raises():
    with pytest.raises(mismatch.MismatchError, match="kind must be one of nmos, pmos"):
        mismatch.load("nfet")


@pytest.mark.parametrize("w, l, gm_id", [(0.0, 4.0, 10.0), (1.0, -4.0, 10.0), (1.0, 4.0, 0.0), (1.0, 4.0, math.nan)])
def test_bad_device_point_raises(w, l, gm_id):
    with pytest.raises(mismatch.MismatchError):
        mismatch.unit_spread(NMOS, w, l, gm_id)


# Choice of the least area

def test_choose_takes_least_area_in_both_orders():
    wide = unit(2.0, 4.0, 0.08)
    long = unit(1.0, 6.0, 0.09)
    assert mismatch.choose([wide, long]) == long
    assert mismatch.choose([long, wide]) == long

    # a smaller unit past the target is never chosen
    over = unit(1.0, 6.0, 0.1001)
    assert mismatch.choose([wide, over]) == wide
    assert mismatch.choose([over, wide]) == wide
    assert mismatch.choose([over]) is None


def test_sizer_matches_full_search_in_both_orders():
    table = StubTable()
    current, target, lengths = 0.4e-6, 0.2, [2.0, 3.0, 8.0]
    forward = mismatch.size_unit(table, NMOS, current, target, lengths=lengths)
    backward = mismatch.size_unit(table, NMOS, current, target, lengths=lengths[::-1])
    print(f"chosen W = {forward.w:g} um, L = {forward.l:g} um at {forward.msb:.4f} LSB")
    assert forward == backward

    # every width of every length, one by one
    every = [mismatch.evaluate(table, NMOS, current, width, length)
             for length in lengths for width in mismatch.widths(table)]
    assert forward == mismatch.choose(every, target)
    least = [min(candidate.area for candidate in every if candidate.l == length and candidate.msb <= target)
             for length in lengths]
    print(f"least meeting areas {least} um2 at L = {lengths} um")
    assert forward.l == 3.0 and forward.area == min(least) < least[0] and min(least) < least[-1]


class BumpedTable(StubTable):
    """Stub whose gm/ID triples between 0.9 and 1.1 um, so the spread rises with W there."""

    def lookup(self, kind, quantity, l, vgs, vds, vsb=0.0, temp=27.0, w=1.0):
        return super().lookup(kind, quantity, l, vgs, vds, vsb, temp, w) * (3 if 0.9 <= w <= 1.1 else 1)


def test_sizer_scans_every_width_where_the_spread_rises():
    table = BumpedTable()
    current, target = 0.4e-6, 0.2
    chosen = mismatch.size_unit(table, NMOS, current, target, lengths=[3.0])
    every = [mismatch.evaluate(table, NMOS, current, width, 3.0) for width in mismatch.widths(table)]
    print(f"chosen W = {chosen.w:g} um with the bump")
    assert chosen == mismatch.choose(every, target)
    assert chosen.w == 0.82


def test_target_just_met_passes_and_just_missed_fails():
    table = StubTable()
    current = 0.4e-6
    exact = mismatch.evaluate(table, NMOS, current, 1.0, 4.0)

    met = mismatch.size_unit(table, NMOS, current, exact.msb, lengths=[4.0])
    assert (met.w, met.l) == (1.0, 4.0)

    missed = mismatch.size_unit(table, NMOS, current, exact.msb * (1 - 1e-9), lengths=[4.0])
    assert (missed.w, missed.l) == (1.01, 4.0)


def test_no_size_meets_raises_with_best_spread():
    table = StubTable()
    current = 50.3e-9
    widest = mismatch.evaluate(table, NMOS, current, 4.0, 8.0)
    with pytest.raises(mismatch.UnitSizeError, match=f"W = 4 um, L = 8 um at {widest.msb:.4f} LSB") as error:
        mismatch.size_unit(table, NMOS, current, widest.msb * (1 - 1e-9), lengths=[2.0, 8.0])
    assert error.value.best == widest


def test_length_outside_tables_raises():
    with pytest.raises(mismatch.MismatchError, match="allowed length 12 um is outside the tables"):
        mismatch.size_unit(StubTable(), NMOS, 50.3e-9, lengths=[4.0, 12.0])


def test_widths_stay_on_grid_and_inside_table():
    found = mismatch.widths(StubTable())
    assert found[0] == 0.5 and found[-1] == 4.0 and len(found) == 351
    assert found[1] - found[0] == pytest.approx(0.01)


def test_trim_currents_from_design_point():
    base, lsb = mismatch.trim_currents({"currents": {"ibias1_mid_ua": 5.0, "s0_pct": 1.2}, "target": {"mid_code": 16}})
    assert base == pytest.approx(4.1946e-6, rel=1e-4)
    assert lsb == pytest.approx(50.34e-9, rel=1e-3)
    with pytest.raises(mismatch.MismatchError, match="s0_pct"):
        mismatch.trim_currents({"currents": {"ibias1_mid_ua": 5.0}, "target": {"mid_code": 16}})


# Command line

def test_command_prints_every_corner(root, monkeypatch, capsys):
    monkeypatch.setattr(tables, "load", lambda corner, folder: StubTable(corner))
    # the stub's lengths stop at 8 um, below the tool's own default range
    args = ["trim-unit", "--spec", str(root / "signoff" / "osc32m.limits.toml"),
            "--design", str(root / "design" / "osc32m.json"), "--lengths", "1,2,4,8"]
    with pytest.raises(SystemExit) as done:
        cli.main(args + ["--target", "0.2"])
    assert done.value.code == 0
    printed = capsys.readouterr().out
    for corner in ("tt", "slow_hot", "fast_cold", "sf_cap_wcs", "fs_cap_bcs", "worst ("):
        assert f"| {corner}" in printed
    assert "no, over" not in printed

    # the stub stays in weak inversion, so 0.1 LSB is out of reach at L up to 8 um
    with pytest.raises(SystemExit) as done:
        cli.main(args)
    assert done.value.code == 1
    assert "no trim unit with W from 0.5 to 4 um and L from 1 to 8 um meets 0.1 LSB" in capsys.readouterr().out


def test_command_without_tables_fails(root, tmp_path, capsys):
    with pytest.raises(SystemExit) as done:
        cli.main(["trim-unit", "--spec", str(root / "signoff" / "osc32m.limits.toml"),
                  "--design", str(root / "design" / "osc32m.json"), "--tables", str(tmp_path)])
    assert done.value.code == 2
    assert "no device tables for corner 'tt'" in capsys.readouterr().err


def test_command_with_nokit_fails(root, cases, capsys):
    with pytest.raises(SystemExit) as done:
        cli.main(["trim-unit", "--spec", str(cases / "spec_nokit.toml"),
                  "--design", str(root / "design" / "osc32m.json")])
    assert done.value.code == 2
    assert "kit 'nokit' is not one that ready-ramp can use" in capsys.readouterr().err
