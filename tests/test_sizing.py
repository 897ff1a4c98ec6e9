# Size step against stubs and hand calculations
import math
from types import SimpleNamespace

import pytest

from readyramp import design, model, sizing, spec

CAP_PER_UM2 = 1.5e-15
DELAY = 2.5e-9
VGS0 = 0.4


@pytest.fixture
def target(root):
    return spec.load_target(root / "specs" / "osc32m.toml")


@pytest.fixture
def base(root):
    return design.load(root / "design" / "osc32m.json")


@pytest.fixture
def rows():
    return spec.load().corners


class RampStub(sizing.Sizer):
    """f = Ibias1 / (2 (C Vgs0 / Ibias1 + delay)) with an ideal area capacitor."""

    def predict(self, name, code, temp=None):
        cap = self.point["cmc"]["ramp_cap"]
        capacitance = CAP_PER_UM2 * cap["w"] * cap["l"]
        current = self.target.ibias1_ua * 1e-6
        return SimpleNamespace(freq_mhz=1e-6 / (2 * (capacitance * VGS0 / current + DELAY)))


def test_ramp_capacitor_against_hand_calculation(target, base, rows):
    # C = I (1/(2f) - delay) / Vgs0 = 4.4 uA x (15.625 ns - 2.5 ns) / 0.4 V = 144.4 fF, 9.625 um by 10 um
    sizer = RampStub(target, base, rows)
    width = sizer.solve_ramp()
    hand = 4.4e-6 * (1 / (2 * 32e6) - DELAY) / VGS0 / (CAP_PER_UM2 * target.ramp_cap_l_um)
    assert hand == pytest.approx(9.625)
    assert width == pytest.approx(hand, rel=0.01)


def test_ramp_capacitor_out_of_range_names_the_choice(target, base, rows):
    target.ibias1_ua = 50.0
    with pytest.raises(sizing.SizingError, match="lower ibias1_ua"):
        RampStub(target, base, rows).solve_ramp()


class SlopeStub(RampStub):
    """The frequency tilts with temperature by (w - 3.7 um) x 1 % per 100 C."""

    ZERO = 3.7

    def predict(self, name, code, temp=None):
        running = super().predict(name, code, temp)
        tilt = (self.point["cmc"]["nm0"]["w"] - self.ZERO) * 0.01 * ((temp if temp is not None else 27.0) - 27) / 100
        return SimpleNamespace(freq_mhz=running.freq_mhz * (1 + tilt))


def test_slope_placement_finds_known_width(target, base, rows):
    sizer = SlopeStub(target, base, rows)
    slope = sizer.place_nm0()
    assert sizer.point["cmc"]["nm0"]["w"] == pytest.approx(SlopeStub.ZERO, abs=0.02)
    assert abs(slope) < 1e-3


def test_slope_without_zero_is_refused(target, base, rows):
    class Tilted(SlopeStub):
        ZERO = 20.0

    with pytest.raises(sizing.SizingError, match="flat frequency over temperature"):
        Tilted(target, base, rows).place_nm0()


# calibration step against what the trim can span

def test_step_below_what_five_bits_cover_is_refused(target):
    # spread 1.242 and +-1 % leave 1.242 x 31.68/32.32 = 1.2174 to span, so the step must reach 0.70 %
    target.cal_step_pct = 0.5
    with pytest.raises(sizing.SizingError, match=r"cal_step_pct 0.5 % lets 5 bits span at most 1.155"):
        sizing.coverable(target, 1.242)


@pytest.mark.parametrize("step, passes", [(0.705, True), (0.695, False)])
def test_step_just_either_side_of_the_span(target, step, passes):
    target.cal_step_pct = step
    if passes:
        reach, needed = sizing.coverable(target, 1.242)
        assert reach >= needed
    else:
        with pytest.raises(sizing.SizingError):
            sizing.coverable(target, 1.242)


class CornerStub(sizing.Sizer):
    """Mid-code frequencies and supply currents given per corner."""

    def __init__(self, target, base, rows, freqs):
        super().__init__(target, base, rows)
        self.freqs = freqs

    def predict(self, name, code, temp=None):
        return SimpleNamespace(freq_mhz=self.freqs[name])


@pytest.mark.parametrize("fast_cold, fs_cap_bcs", [(36.0, 34.0), (34.0, 36.0)])
@pytest.mark.parametrize("slow_hot, sf_cap_wcs", [(29.0, 30.0), (30.0, 29.0)])
def test_spread_takes_fastest_over_slowest_in_either_order(target, base, rows, fast_cold, fs_cap_bcs, slow_hot,
                                                          sf_cap_wcs):
    freqs = {"tt": 32.0, "fast_cold": fast_cold, "fs_cap_bcs": fs_cap_bcs, "slow_hot": slow_hot,
             "sf_cap_wcs": sf_cap_wcs}
    assert CornerStub(target, base, rows, freqs).spread() == pytest.approx(36.0 / 29.0)


@pytest.mark.parametrize("order", [("tt", "fast_cold"), ("fast_cold", "tt")])
def test_supply_current_takes_the_worst_corner_in_either_order(target, base, rows, order):
    predictions = {order[0]: {"idd_top_ua": 79.0}, order[1]: {"idd_top_ua": 80.5}}
    with pytest.raises(sizing.SizingError, match=f"80.5 uA at {order[1]}, over"):
        sizing.Sizer(target, base, rows).check_current(predictions)


def test_supply_current_at_the_limit_passes(target, base, rows):
    sizing.Sizer(target, base, rows).check_current({"tt": {"idd_top_ua": 80.0}})


# base leg of the trim

class StepStub(sizing.Sizer):
    """A step at code 0 of 30 %/base fingers at one corner and 0.9 times that at the other."""

    def steps(self):
        count = self.point["trim"]["base_fingers"]
        first, second = 30.0 / count, 27.0 / count
        return {"tt": {"step0_pct": first, "f0_mhz": 30.0, "f31_mhz": 34.0},
                "slow_hot": {"step0_pct": second, "f0_mhz": 27.0, "f31_mhz": 32.0}}

    def s0(self):
        return 0.3 / self.point["trim"]["base_fingers"]

    def scale_sources(self):
        return 4.4e-6

    def solve_ramp(self):
        return 10.0


@pytest.mark.parametrize("start", [20, 28, 40])
def test_base_leg_is_the_fewest_fingers_under_the_step(target, base, rows, start):
    # 30 %/n <= 1.2 % x 0.95 = 1.14 % needs n >= 26.3, so 27 fingers whichever count it starts from
    base["trim"]["base_fingers"] = start
    sizer = StepStub(target, base, rows)
    _, worst, limit = sizer.choose_base()
    assert sizer.point["trim"]["base_fingers"] == 27
    assert worst == pytest.approx(30.0 / 27) and limit == pytest.approx(1.14)


# duty cycle from the latch's two directions

def test_duty_against_hand_calculation():
    # ramp 15 ns; high = 0.6 + 15 + (0.5 - 0.7) = 15.4 ns of 2 x 15 + 0.5 + 0.6 = 31.1 ns
    running = SimpleNamespace(t_half=15.55e-9, t_latch=0.55e-9)
    latch = {"c1": {"release_ns": 0.5, "clk_ns": 0.5}, "c2": {"release_ns": 0.6, "clk_ns": 0.7}}
    assert sizing.duty_pct(running, latch) == pytest.approx(100 * 15.4 / 31.1)


# mirror knee

class KneeStub(model.Oscillator):
    """Square-law cascode over legs that are ideal above 50 mV and linear below."""

    BETA, VT, I0, VK = 2e-4, 0.3, 4e-6, 0.05

    def __init__(self):
        self.trim = {"NK1": "cascode"}

    def current(self, device, vgs, vds, vsb=0.0):
        overdrive = vgs - self.VT
        if overdrive <= 0:
            return 0.0
        if vds >= overdrive:
            return self.BETA / 2 * overdrive ** 2
        return self.BETA * (overdrive * vds - vds ** 2 / 2)

    def _legs(self, code, ng, vds, selected=True):
        return self.I0 * min(vds / self.VK, 1.0)


def test_knee_against_hand_calculation():
    # at the knee the legs give 0.99 I0 at S1 = 0.99 x 50 mV, and NK1 in triode at VGS = VC - S1 carries it:
    # beta ((VGS - VT) VDS - VDS^2 / 2) = 0.99 I0
    stub = KneeStub()
    vc = 0.6
    mirror = SimpleNamespace(vc=vc, ng=0.3, vb1=0.7)
    s1 = 0.99 * stub.VK
    overdrive = vc - s1 - stub.VT
    vds = overdrive - math.sqrt(overdrive ** 2 - 2 * 0.99 * stub.I0 / stub.BETA)
    hand = s1 + vds
    running = stub.output_current(16, mirror.vb1, mirror=mirror)
    assert running == pytest.approx(stub.I0)
    from scipy import optimize
    found = optimize.brentq(lambda v: stub.output_current(16, v, mirror=mirror) - 0.99 * running, 0.06, 0.7)
    assert found == pytest.approx(hand, rel=0.01)


# design points that the size step may replace

@pytest.mark.parametrize("note, kept", [("Sizes set from ngspice runs", True),
                                        (sizing.WRITTEN_BY + " (readyramp/sizing.py) from specs/x.toml", False)])
def test_size_keeps_a_point_that_it_did_not_write(tmp_path, note, kept):
    path = tmp_path / "point.json"
    path.write_text('{"note": "%s"}' % note)
    if kept:
        with pytest.raises(sizing.SizingError, match="was not written by ready-ramp size"):
            sizing.check_overwrite(path)
        sizing.check_overwrite(path, force=True)
    else:
        sizing.check_overwrite(path)


@pytest.mark.parametrize("name, words", [("missing.toml", "does not exist"), ("target_garbled.toml", "not valid TOML")])
def test_size_command_refuses_a_missing_or_garbled_specification(cases, tmp_path, capsys, name, words):
    from readyramp import cli
    with pytest.raises(SystemExit) as stopped:
        cli.main(["size", str(cases / name), "--out", str(tmp_path / "point.json")])
    assert stopped.value.code == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "point.json").exists()


# wiring of the netlist that signoff gives

def test_wiring_of_extracted_cells(cases):
    # RAMP holds 2.0 fF to VSS and 0.5 fF to Q; Q couples 0.5 fF to RAMP and 0.25 fF to OUT; C1 and C2 average 2 fF
    cmc, miller, feedback, out_wire = sizing.wiring([cases / "sizing_extracted.spice"])
    assert cmc["RAMP"] == pytest.approx(2.5e-15)
    assert cmc["Q"] == pytest.approx(1.75e-15)
    assert (miller, feedback, out_wire) == (pytest.approx(0.5e-15), pytest.approx(0.25e-15), pytest.approx(2.0e-15))


def test_wiring_of_a_schematic_is_none(root):
    assert sizing.wiring([root / "cells" / "osc_cmc.spice", root / "cells" / "osc_latch.spice"]) is None


def test_wiring_without_the_latch_fails(cases, tmp_path):
    text = (cases / "sizing_extracted.spice").read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text(text.split(".subckt osc_latch")[0])
    with pytest.raises(sizing.SizingError, match="no subcircuit osc_latch"):
        sizing.wiring([cut])


def test_netlists_of_a_design_not_written_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="make designs"):
        sizing.design_netlist("osc32m_lp", tmp_path)


def test_latch_timing_of_a_missing_corner_fails(root):
    with pytest.raises(sizing.SizingError, match="no latch timing for corner nocorner"):
        sizing._latch_directions(root / sizing.LATCH_SCHEMATIC, "nocorner")


def test_garbled_latch_timing_fails(tmp_path):
    path = tmp_path / "timing.json"
    path.write_text('{"corners": {"tt": {"c1": {"release_ns": "fast"}}}}')
    with pytest.raises(sizing.SizingError, match="no positive"):
        sizing._latch_directions(path, "tt")


# coverage bounds and the largest step

class CoverageStub(StepStub):
    """Steps of StepStub with f(31) and f(0) at the slow and fast corners given."""

    def __init__(self, target, base, rows, slow, fast, step=None):
        super().__init__(target, base, rows)
        self.slow, self.fast, self.step = slow, fast, step

    def spread(self):
        return 1.1

    def steps(self):
        count = self.point["trim"]["base_fingers"]
        step = self.step if self.step is not None else 30.0 / count
        return {"slow_hot": {"step0_pct": step, "f0_mhz": 25.0, "f31_mhz": self.slow},
                "fast_cold": {"step0_pct": step, "f0_mhz": self.fast, "f31_mhz": 40.0}}


@pytest.mark.parametrize("slow, fast, words", [
    (31.67, 30.0, "f\\(31\\) falls 0.03 % short of 31.68 MHz"),
    (33.0, 32.33, "f\\(0\\) lies 0.03 % above 32.32 MHz"),
])
def test_coverage_just_past_each_bound_is_refused(target, base, rows, slow, fast, words):
    base["trim"]["base_fingers"] = 27
    with pytest.raises(sizing.SizingError, match=words):
        CoverageStub(target, base, rows, slow, fast).check_trim()


def test_coverage_at_both_bounds_passes(target, base, rows):
    base["trim"]["base_fingers"] = 27
    found = CoverageStub(target, base, rows, 31.68, 32.32).check_trim()
    assert found["coverage_slow_margin_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["coverage_fast_margin_pct"] == pytest.approx(0.0, abs=1e-9)


class HeadroomStub(sizing.Sizer):
    """A mirror whose knee and diode voltages are given, the same at every corner and supply."""

    def __init__(self, target, base, rows, knee, diode):
        super().__init__(target, base, rows)
        self.knee, self.diode = knee, diode

    def model(self, name, temp=None, vdd=None):
        stub = SimpleNamespace(table=None, corner=SimpleNamespace(temp=27.0))
        mirror = SimpleNamespace(vb1=self.diode, s1=0.25, vr=0.3, itrim=4.4e-6, branches={"trim_replica": 1.2})
        stub.headroom = lambda code, bias=None: (self.knee, mirror)
        return stub


@pytest.mark.parametrize("knee, refused", [(0.5001, True), (0.4999, False)])
def test_knee_just_either_side_of_the_diode(target, base, rows, monkeypatch, knee, refused):
    monkeypatch.setattr(sizing.model, "cascode", lambda *args, **kwargs: (_ for _ in ()).throw(
        sizing.model.ModelError("no table")))
    sizer = HeadroomStub(target, base, rows, knee, 0.5)
    if refused:
        with pytest.raises(sizing.SizingError, match="below its knee"):
            sizer.check_headroom()
    else:
        found = sizer.check_headroom()
        assert all(entry["region"].startswith("no form taken") for entry in found.values())
