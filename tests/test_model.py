# Model against hand calculations
import math

import pytest

from readyramp import kit, model


def test_vds1_strong_form():
    # sqrt(2 * 2 uA / 200 uA/V2) + 0.35 V
    assert model.vds1_strong(2e-6, 200e-6, 0.35) == pytest.approx(0.35 + math.sqrt(0.02), rel=1e-9)
    assert model.vds1_strong(2e-6, 400e-6, 0.35) == pytest.approx(0.45, abs=2e-3)


def test_vds1_weak_form_uses_thermal_voltage():
    # 1.3 * 25.865 mV * ln(2 uA / 1 pA) at 27 C, about 0.488 V
    value = model.vds1_weak(2e-6, 1e-12, 1.3, 27.0)
    assert value == pytest.approx(1.3 * 0.0258649 * math.log(2e6), rel=1e-4)
    assert value == pytest.approx(0.4878, abs=5e-4)
    hot = model.vds1_weak(2e-6, 1e-12, 1.3, 125.0)
    assert hot / value == pytest.approx(398.15 / 300.15, rel=1e-6)


def test_knee_adds_vdsat3():
    assert model.knee(0.49, 0.11) == pytest.approx(0.60)


@pytest.mark.parametrize("ratio, errors, region", [
    (0.9, {"strong": 0.30, "weak": 0.049}, "weak"),
    (0.9, {"strong": 0.30, "weak": -0.049}, "weak"),
    (0.3, {"strong": 0.049, "weak": -0.4}, "strong"),
    (0.3, {"strong": -0.049, "weak": -0.4}, "strong"),
])
def test_form_just_inside_limit_is_taken(ratio, errors, region):
    assert model.choose_form(ratio, errors) == region


@pytest.mark.parametrize("ratio, errors, words", [
    (0.9, {"strong": 0.0, "weak": 0.051}, "weak inversion form"),
    (0.9, {"strong": 0.0, "weak": -0.051}, "weak inversion form"),
    (0.3, {"strong": 0.051, "weak": 0.0}, "strong inversion form"),
    (0.3, {"strong": -0.051, "weak": 0.0}, "strong inversion form"),
    (0.65, {"strong": 0.0, "weak": 0.0}, "moderate inversion"),
])
def test_form_past_limit_is_refused(ratio, errors, words):
    with pytest.raises(model.ModelError, match=words):
        model.choose_form(ratio, errors)


def test_ramp_time_is_c_v_over_i():
    # 150 fF to 0.42 V at 5 uA takes 12.6 ns
    value = model.ramp_time(lambda v: 150e-15, lambda v: 5e-6, 0.0, 0.42)
    assert value == pytest.approx(12.6e-9, rel=1e-6)


def test_comparator_delay_against_closed_form():
    # excess current gm * S * t into C_Q gives t = sqrt(2 C_Q (VDD - Vinv) / (gm S))
    gm, ibias2, vgs0, vdd, vinv = 150e-6, 10e-6, 0.42, 1.2, 0.6
    current, ramp_c, node_c = 5e-6, 150e-15, 10e-15
    slope = current / ramp_c
    pull_down = lambda vramp, vq: ibias2 + gm * (vramp - vgs0)
    pull_up = lambda vq: ibias2
    slew = model.comparator(pull_down, pull_up, lambda v: current, lambda v: ramp_c, node_c, vgs0, vinv, vdd,
                            ramp_c * vgs0 / current)
    expected = math.sqrt(2 * node_c * (vdd - vinv) / (gm * slope))
    assert slew.rest == vdd
    assert slew.t_cross == pytest.approx(expected, rel=0.01)
    assert slew.trip == pytest.approx(vgs0 + slope * expected, rel=1e-3)
    assert slew.t_floor > slew.t_cross


def test_comparator_that_never_trips_fails():
    pull_down = lambda vramp, vq: 1e-9
    with pytest.raises(model.ModelError):
        model.comparator(pull_down, lambda vq: 10e-6 if vq < 1.2 else 0.0, lambda v: 5e-6, lambda v: 150e-15,
                         10e-15, 0.3, 0.6, 1.2, 10e-9)


def test_inverter_threshold_of_matched_devices_is_half_supply():
    n = lambda v: 100e-6 * max(v - 0.3, 0) ** 2
    p = lambda v: 100e-6 * max(1.2 - v - 0.3, 0) ** 2
    assert model.inverter_threshold(n, p, 1.2) == pytest.approx(0.6, abs=1e-5)
    weak_p = lambda v: 25e-6 * max(1.2 - v - 0.3, 0) ** 2
    assert model.inverter_threshold(n, weak_p, 1.2) < 0.6


def test_mim_capacitance_from_kit():
    # 1.5 fF/um2 * 100 um2 plus 40 aF/um * 40 um of edge
    path = kit.kit("ihp-sg13g2")["path"]
    assert model.mim_capacitance(path, 10, 10) == pytest.approx(151.6e-15, rel=1e-6)
    hot = model.mim_capacitance(path, 10, 10, temp=125.0)
    assert hot / model.mim_capacitance(path, 10, 10) == pytest.approx(1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2, rel=1e-9)
    with pytest.raises(model.ModelError, match="cap_nokit"):
        model.mim_capacitance(path, 10, 10, cap_corner="nokit")


def test_wiring_sums_each_net(cases):
    wires = model.wiring(cases / "extracted_small.spice")
    assert wires["RAMP"] == pytest.approx(3.5e-15)
    assert wires["Q"] == pytest.approx(3.0e-15)


def test_coupling_takes_one_pair(cases):
    assert model.coupling(cases / "extracted_small.spice", "RAMP", "Q") == pytest.approx(2.0e-15)
    assert model.coupling(cases / "extracted_small.spice", "Q", "VDD") == 0.0


def test_wiring_joins_the_pieces_of_each_net(cases):
    # Q's pieces couple 1.5 + 0.5 fF to RAMP and 0.25 fF to VSS; the 4 fF between two of its own
    # pieces is no load on Q
    wires = model.wiring(cases / "extracted_rc_small.spice")
    assert wires["Q"] == pytest.approx(2.25e-15)
    assert wires["RAMP"] == pytest.approx(3.5e-15)
    assert wires["VSS"] == pytest.approx(1.75e-15)
    assert model.coupling(cases / "extracted_rc_small.spice", "Q", "RAMP") == pytest.approx(2.0e-15)
    assert model.coupling(cases / "extracted_rc_small.spice", "RAMP", "Q") == pytest.approx(2.0e-15)


def test_coupling_of_garbled_netlist_fails(cases):
    with pytest.raises(model.ModelError, match="cannot read wiring capacitor"):
        model.coupling(cases / "extracted_garbled.spice", "RAMP", "Q")


@pytest.mark.parametrize("case, words", [
    ("extracted_garbled.spice", "cannot read wiring capacitor"),
    ("extracted_no_wiring.spice", "no wiring capacitance"),
    ("extracted_absent.spice", "cannot read extracted netlist"),
])
def test_bad_extracted_netlist_fails(cases, case, words):
    with pytest.raises(model.ModelError, match=words):
        model.wiring(cases / case)


class SquareLawTable:
    """Stub device table: an EKV-style NMOS whose two limits are known in closed form."""

    def __init__(self, vth=0.35, beta=200e-6, slope_factor=1.3):
        self.vth, self.beta, self.n = vth, beta, slope_factor

    def _current(self, vgs, w, l, temp):
        ut = model.thermal_voltage(temp)
        specific = 2 * self.n * self.beta * (w / l) * ut * ut
        return specific * math.log1p(math.exp((vgs - self.vth) / (2 * self.n * ut))) ** 2

    def lookup(self, kind, quantity, l, vgs, vds, vsb=0.0, temp=27.0, w=1.0):
        if quantity == "id_w":
            return self._current(vgs, w, l, temp) / w
        if quantity == "vth":
            return self.vth
        if quantity == "vdsat":
            return max(vgs - self.vth, 0.1)
        if quantity == "gm_id":
            step = 1e-4
            return (math.log(self._current(vgs + step, w, l, temp)) - math.log(self._current(vgs - step, w, l, temp))) / (2 * step)
        raise KeyError(quantity)

    def vgs_for(self, kind, id_w, l, vds, vsb=0.0, temp=27.0, w=1.0):
        from scipy import optimize
        return optimize.brentq(lambda v: self._current(v, w, l, temp) / w - id_w, -0.5, 2.0, xtol=1e-9)


def test_cascode_in_strong_inversion_takes_square_law():
    table = SquareLawTable()
    nm2, nm3 = {"w": 1.0, "l": 1.0}, {"w": 4.0, "l": 1.0}
    result = model.cascode(table, nm2, nm3, ibias=2e-5, iout=2e-5)
    assert result.region == "strong"
    assert abs(result.strong_error) < 0.05
    assert result.vds1 == pytest.approx(result.strong)
    assert result.vout_min == pytest.approx(result.vds1 + result.vdsat3)


def test_cascode_in_weak_inversion_takes_exponential():
    table = SquareLawTable()
    nm2, nm3 = {"w": 20.0, "l": 1.0}, {"w": 4.0, "l": 1.0}
    result = model.cascode(table, nm2, nm3, ibias=2e-8, iout=2e-5)
    assert result.region == "weak"
    assert abs(result.weak_error) < 0.05
    assert result.vds1 == pytest.approx(result.weak)


def test_cascode_in_moderate_inversion_is_refused():
    table = SquareLawTable()
    nm2, nm3 = {"w": 1.0, "l": 1.0}, {"w": 4.0, "l": 1.0}
    with pytest.raises(model.ModelError, match="moderate inversion"):
        model.cascode(table, nm2, nm3, ibias=3e-7, iout=2e-5)


def test_mim_capacitance_at_the_cap_corners():
    # the kit writes the corners' area term as 0.9*1.5E-15 and 1.1*1.5E-15; the 40 aF/um side term stays
    path = kit.kit("ihp-sg13g2")["path"]
    side = 40e-18 * 2 * (10 + 10)
    assert model.mim_capacitance(path, 10, 10, cap_corner="bcs") == pytest.approx(0.9 * 1.5e-15 * 100 + side, rel=1e-9)
    assert model.mim_capacitance(path, 10, 10, cap_corner="wcs") == pytest.approx(1.1 * 1.5e-15 * 100 + side, rel=1e-9)
