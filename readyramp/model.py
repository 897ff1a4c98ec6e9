# Half-period, current and headroom model
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy import integrate, optimize

from .cells import TRIM_BITS, finger_width

BOLTZMANN_Q = 8.617333262e-5
VDS_FLOOR = 0.025
FORM_LIMIT = 0.05
KNEE_DROP = 0.99


class ModelError(Exception):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_Q * (temp + 273.15)


# Kit passives

def mim_capacitance(kit_path, w, l, cap_corner="typ", temp=27.0):
    """cap_cmim value in F from the kit's area and perimeter terms, at TEMP in C."""
    models = Path(kit_path) / "libs.tech" / "ngspice" / "models"
    try:
        corners = (models / "cornerCAP.lib").read_text()
        core = (models / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise ModelError(f"cannot read the kit's capacitor models: {error}") from None
    section = re.search(rf"^\.LIB cap_{cap_corner}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    if not section:
        raise ModelError(f"the kit has no capacitor corner cap_{cap_corner}")
    # the corners write the area term as a product, such as 1.1*1.5E-15
    area = re.search(r"cap_carea\s*=\s*(\S+)", section[1])
    model = re.search(r"\.model cmim_core C \((.*?)\)", core)
    if not area or not model:
        raise ModelError("cannot read cap_carea or the cmim_core model from the kit")
    try:
        carea = math.prod(float(factor) for factor in area[1].split("*"))
    except ValueError:
        raise ModelError(f"cannot read cap_carea = {area[1]} of cap_{cap_corner} as a product of numbers") from None
    values = dict(re.findall(r"(\w+)=([-+\deE.]+)", model[1]))
    side = float(values["CJSW"])
    tc1, tc2, tnom = float(values["TC1"]), float(values["TC2"]), float(values["TNOM"])
    nominal = carea * w * l + side * 2 * (w + l)
    delta = temp - tnom
    return nominal * (1 + tc1 * delta + tc2 * delta * delta)


def _net(name):
    """Net of a node name; an extraction with wire resistance splits a net into pieces NET__*."""
    return name.split("__", 1)[0]


def _wires(extracted, text=None):
    """Yield (net, net, F) of every wiring capacitor between two nets of an extracted netlist.

    TEXT, when given, is the netlist itself and EXTRACTED only names it in messages.
    """
    if text is None:
        try:
            text = Path(extracted).read_text()
        except OSError as error:
            raise ModelError(f"cannot read extracted netlist {extracted}: {error.strerror}") from None
    found = False
    for line in text.splitlines():
        if not line.startswith("Cw"):
            continue
        words = line.split()
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise ModelError(f"{extracted}: cannot read wiring capacitor '{line}'") from None
        found = True
        first, second = _net(words[1]), _net(words[2])
        if first != second:
            yield first, second, value
    if not found:
        raise ModelError(f"{extracted} holds no wiring capacitance")


def wiring(extracted, text=None):
    """Wiring capacitance of each net in an extracted netlist, in F, couplings counted on both nets."""
    total = {}
    for first, second, value in _wires(extracted, text):
        for net in (first, second):
            total[net] = total.get(net, 0.0) + value
    return total


def coupling(extracted, first, second, text=None):
    """Wiring capacitance between two nets of an extracted netlist, in F."""
    return sum(value for one, other, value in _wires(extracted, text) if {one, other} == {first, second})


# Comparator and ramp

def clamped(function, vds):
    """Drain current below the table's first VDS falls linearly to zero."""
    if vds >= VDS_FLOOR:
        return function(vds)
    return function(VDS_FLOOR) * max(vds, 0.0) / VDS_FLOOR


def ramp_time(capacitance, current, start, stop):
    """Time for CURRENT(v) to charge CAPACITANCE(v) from START to STOP."""
    value, _ = integrate.quad(lambda v: capacitance(v) / current(v), start, stop, limit=200)
    return value


def comparator(pull_down, pull_up, ramp_current, ramp_capacitance, node_capacitance, start, vinv, vdd,
               ramp_slope_time, crowbar=lambda vq: 0.0, floor=0.15, miller=0.0, output=None, feedback=0.0):
    """Slew Q from its resting level through VINV while the ramp keeps rising.

    PULL_DOWN(vramp, vq) is NM0's current and PULL_UP(vq) the Ibias2 source's, both in A.
    CROWBAR(vq) is the current that the output inverter draws with Q at its input. MILLER is the
    capacitance from Q to the ramp, which pulls the ramp back while Q falls. OUTPUT, when given,
    is (capacitance, current(vq, vout)) of the output inverter's node, which is followed up to
    VDD/2, and FEEDBACK the capacitance from Q to that node. Q is followed down to FLOOR so that
    the charges cover the whole fall.
    """
    # find the resting level where both currents balance
    balance = lambda vq: pull_up(vq) - pull_down(start, vq)
    if balance(vdd) >= 0:
        rest = vdd
    elif balance(vinv) <= 0:
        raise ModelError(f"Q is already below Vinv at the ramp's start voltage {start:.3f} V")
    else:
        rest = optimize.brentq(balance, vinv, vdd, xtol=1e-6)
    out_c = output[0] if output else 1.0

    def slope(_, state):
        vramp, vq, _, _, vout = state
        up = pull_up(vq)
        node_c = node_capacitance(vq) if callable(node_capacitance) else node_capacitance

        # the ramp, Q and OUT share their coupling capacitances, so their slopes are solved together
        matrix = numpy.array([[ramp_capacitance(vramp), -miller, 0.0],
                              [-miller, node_c, -feedback],
                              [0.0, -feedback, out_c]])
        currents = numpy.array([ramp_current(vramp), up - pull_down(vramp, vq),
                                output[1](vq, vout) if output else 0.0])
        ramp_slope, node_slope, out_slope = numpy.linalg.solve(matrix, currents)
        return [ramp_slope, node_slope, up, crowbar(vq), out_slope]

    def crossed(_, state):
        return state[1] - vinv
    crossed.direction = -1

    def switched(_, state):
        return state[4] - vdd / 2 if output else state[1] - vinv
    switched.direction = 1 if output else -1

    def fallen(_, state):
        return state[1] - floor if state[4] > vdd / 2 or not output else 1.0
    fallen.terminal = True
    fallen.direction = -1

    limit = 20 * ramp_slope_time
    solution = integrate.solve_ivp(slope, (0.0, limit), [start, rest, 0.0, 0.0, 0.0], method="LSODA",
                                   events=[crossed, switched, fallen], max_step=limit / 4000,
                                   rtol=1e-7, atol=[1e-7, 1e-7, 1e-22, 1e-22, 1e-7])
    if not all(times.size for times in solution.t_events):
        raise ModelError("Q never fell through Vinv, so the half does not trip")
    return Slew(solution.t_events[0][0], solution.y_events[0][0][0], rest, solution.t_events[2][0],
                solution.y_events[2][0][2], solution.y_events[2][0][3], solution.t_events[1][0])


@dataclass
class Slew:
    t_cross: float
    trip: float
    rest: float
    t_floor: float
    q_up: float
    q_crowbar: float
    t_out: float


def diode_vgs(lookup, current, size):
    """Gate voltage of a diode-connected device carrying CURRENT; LOOKUP(vgs, vds) gives ID/W."""
    balance = lambda v: size["w"] * lookup(v, v) - current
    return optimize.brentq(balance, VDS_FLOOR + 0.01, 1.3, xtol=1e-6)


def inverter_threshold(n_current, p_current, vdd):
    """Input voltage at which the inverter's NMOS and PMOS currents are equal with output = input."""
    balance = lambda v: n_current(v) - p_current(v)
    return optimize.brentq(balance, 0.05, vdd - 0.05, xtol=1e-6)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"
    res: str = "typ"


@dataclass
class Prediction:
    corner: str
    vgs0: float
    vinv: float
    q_rest: float
    trip: float
    t_ramp: float
    t_cmp: float
    t_latch: float
    t_half: float
    freq_mhz: float
    branches: dict = field(default_factory=dict)

    @property
    def idd_ua(self):
        return sum(self.branches.values())


class Core:
    """Two osc_cmc halves and osc_latch, their sources biased by PMOS diodes.

    DIODES holds (size, current) of the diode that sets the gate of the Ibias1 source and of the
    one that sets the Ibias2 source.
    """

    def __init__(self, point, table, corner, latch, ramp_cap, wires, diodes, miller_wire=0.0, out_wire=0.0,
                 feedback_wire=0.0):
        self.point, self.table, self.corner = point, table, corner
        self.latch, self.ramp_cap, self.wires = latch, ramp_cap, wires
        self.diodes = diodes
        self.miller_wire, self.out_wire, self.feedback_wire = miller_wire, out_wire, feedback_wire

    def _id(self, kind, size, vgs, vds, vsb=0.0):
        # the integration can overshoot a rail by microvolts, so gate voltages are held inside it
        vgs = min(max(vgs, 0.0), self.corner.vdd)
        lookup = lambda v: self.table.lookup(kind, "id_w", size["l"], vgs, v, vsb, self.corner.temp,
                                             finger_width(size["w"]))
        return size["w"] * clamped(lookup, min(vds, self.corner.vdd))

    def _latch_input(self, vdd):
        """Mean gate capacitance that C1 and C2 of osc_latch present."""
        from .cells import osc_latch
        total = 0.0
        for stack in osc_latch(self.point).stacks:
            for gate in stack.gates:
                if gate in ("C1", "C2"):
                    size = {"w": stack.w, "l": stack.l}
                    total += self._cap(stack.kind, "cgg_w", size, vdd / 2, vdd / 2)
        return total / 2

    def _cap(self, kind, quantity, size, vgs, vds):
        # the integration can overshoot a rail by microvolts, so both voltages are held inside it
        vgs = min(max(vgs, 0.0), self.corner.vdd)
        vds = min(max(vds, VDS_FLOOR), self.corner.vdd)
        return size["w"] * self.table.lookup(kind, quantity, size["l"], vgs, vds, 0.0, self.corner.temp,
                                             finger_width(size["w"]))

    def predict(self):
        cmc = self.point["cmc"]
        vdd, temp = self.corner.vdd, self.corner.temp
        per_width = lambda size: (lambda vgs, vds: self._id("pmos", size, vgs, vds) / size["w"])

        # gate voltages of the two sources from their diodes
        (diode1, current1), (diode2, current2) = self.diodes
        vsg1 = diode_vgs(per_width(diode1), current1, diode1)
        vsg2 = diode_vgs(per_width(diode2), current2, diode2)
        source1 = lambda v: self._id("pmos", cmc["source1"], vsg1, vdd - v)
        source2 = lambda vq: self._id("pmos", cmc["source2"], vsg2, vdd - vq)
        nm0 = lambda vramp, vq: self._id("nmos", cmc["nm0"], vramp, vq)
        inverter_n = lambda v: self._id("nmos", cmc["inverter_n"], v, vdd / 2)
        inverter_p = lambda v: self._id("pmos", cmc["inverter_p"], vdd - v, vdd / 2)

        # inverter threshold and Vgs0 at the point where Q crosses it
        vinv = inverter_threshold(lambda v: self._id("nmos", cmc["inverter_n"], v, v),
                                  lambda v: self._id("pmos", cmc["inverter_p"], vdd - v, vdd - v), vdd)
        ibias2 = source2(vinv)
        vgs0 = self.table.vgs_for("nmos", ibias2 / cmc["nm0"]["w"], cmc["nm0"]["l"], vinv, temp=temp,
                                  w=finger_width(cmc["nm0"]["w"]))

        # ramp and comparator node capacitances
        ramp_c = lambda v: (self.ramp_cap + self.wires.get("RAMP", 0.0)
                            + self._cap("nmos", "cgg_w", cmc["nm0"], v, vdd)
                            + self._cap("pmos", "cdd_w", cmc["source1"], vsg1, vdd - v)
                            + self._cap("nmos", "cdd_w", cmc["reset"], 0.0, v))
        q_c = lambda vq: (self.wires.get("Q", 0.0) + self._cap("nmos", "cdd_w", cmc["nm0"], vgs0, vq)
                          + self._cap("pmos", "cdd_w", cmc["source2"], vsg2, vdd - vq)
                          + self._cap("nmos", "cgg_w", cmc["inverter_n"], vq, vdd / 2)
                          + self._cap("pmos", "cgg_w", cmc["inverter_p"], vdd - vq, vdd / 2))
        q_mid = (vdd + vinv) / 2

        # NM0's gate-drain capacitance, overlap and channel, near the trip, and the Q to RAMP wiring
        miller = self.miller_wire + self._cap("nmos", "cgd_w", cmc["nm0"], vgs0, q_mid)

        # output node: inverter drains, the latch input it drives and their wiring
        out_c = (self.wires.get("OUT", 0.0) + self.out_wire + self._latch_input(vdd)
                 + self._cap("nmos", "cdd_w", cmc["inverter_n"], vdd / 2, vdd / 2)
                 + self._cap("pmos", "cdd_w", cmc["inverter_p"], vdd / 2, vdd / 2))
        out_current = lambda vq, vout: (self._id("pmos", cmc["inverter_p"], vdd - vq, vdd - vout)
                                        - self._id("nmos", cmc["inverter_n"], vq, vout))

        # ramp to a start point well below the trip, then slew Q until OUT passes VDD/2
        start = max(vgs0 - 10 * thermal_voltage(temp), 0.05)
        t_start = ramp_time(ramp_c, source1, 0.0, start)
        t_slow = ramp_time(ramp_c, source1, 0.0, vgs0)
        crowbar = lambda vq: min(inverter_n(vq), inverter_p(vq))
        feedback = (self.feedback_wire + self._cap("nmos", "cgd_w", cmc["inverter_n"], vinv, vdd / 2)
                    + self._cap("pmos", "cgd_w", cmc["inverter_p"], vdd - vinv, vdd / 2))
        slew = comparator(nm0, source2, source1, ramp_c, q_c, start, vinv, vdd, t_slow, crowbar,
                          miller=miller, output=(out_c, out_current), feedback=feedback)
        t_cmp = t_start + slew.t_out - t_slow

        # latch delay from a comparator output to the other half's release
        t_latch = self.latch["t_release_ns"] * 1e-9
        t_half = t_start + slew.t_out + t_latch
        period = 2 * t_half

        # charge of each branch over one period of one half
        hold = max(t_half - t_start - slew.t_floor, 0.0)
        q_ibias1 = (integrate.quad(ramp_c, 0.0, slew.trip)[0] + source1(slew.trip) * (t_half - t_start - slew.t_cross)
                    + source1(0.0) * t_half)
        q_before = integrate.quad(lambda v: nm0(v, vdd) * ramp_c(v) / source1(v), 0.0, start, limit=200)[0]
        q_ibias2 = q_before + slew.q_up + source2(0.1) * hold + integrate.quad(q_c, 0.0, vdd)[0]
        recharge = integrate.quad(lambda v: crowbar(v) * q_c(v) / source2(v), 0.0, vdd - 0.05, limit=200)[0]
        # the inverter's PMOS also charges the whole OUT node to VDD once a period
        q_inverter = slew.q_crowbar + recharge + out_c * vdd

        branches = {
            "ibias1": 2 * q_ibias1 / period * 1e6,
            "ibias2": 2 * q_ibias2 / period * 1e6,
            "inverters": 2 * q_inverter / period * 1e6,
            "latch": 2 * self.latch["q_toggle_fc"] * 1e-15 / period * 1e6,
        }
        return Prediction(self.corner.name, vgs0, vinv, slew.rest, slew.trip, t_slow, t_cmp, t_latch, t_half,
                          1e-6 / period, branches)


# Regulated-cascode mirror

def vds1_strong(ibias, beta2, vth2):
    """Strong inversion: Vds1 = Vgs2 = sqrt(2 Ibias / beta2) + Vth2."""
    return math.sqrt(2 * ibias / beta2) + vth2


def vds1_weak(ibias, i0, zeta, temp):
    """Weak inversion: Vds1 = Vgs2 = zeta (kT/q) ln(Ibias / I0), with the thermal voltage."""
    return zeta * thermal_voltage(temp) * math.log(ibias / i0)


def knee(vds1, vdsat3):
    return vds1 + vdsat3


def choose_form(ratio, errors):
    """Region of NM2 from gm/ID over its subthreshold peak, refused when its form is off the table."""
    region = "weak" if ratio > 0.8 else "strong" if ratio < 0.5 else "moderate"
    if region == "moderate":
        raise ModelError(f"NM2 sits in moderate inversion (gm/ID at {ratio:.2f} of its peak), so neither form holds")
    if abs(errors[region]) > FORM_LIMIT:
        raise ModelError(f"the {region} inversion form of Vds1 is {errors[region] * 100:+.1f} % off the table, "
                         f"over the {FORM_LIMIT * 100:.0f} % limit")
    return region


@dataclass
class Headroom:
    region: str
    vgs2: float
    strong: float
    weak: float
    strong_error: float
    weak_error: float
    vds1: float
    vdsat3: float
    vout_min: float


def cascode(table, nm2, nm3, ibias, iout, temp=27.0, vds2=0.6, finger=None, finger3=None):
    """Vds1 and the output knee of the regulated-cascode mirror, from the accepted form.

    FINGER and FINGER3 are the finger widths of NM2 and NM3 where they are drawn in fingers.
    """
    width2, width3 = finger or nm2["w"], finger3 or nm3["w"]
    vgs2 = table.vgs_for("nmos", ibias / nm2["w"], nm2["l"], vds2, temp=temp, w=width2)

    # strong inversion from Vth and a square-law beta fitted 0.3 V above it
    vth2 = table.lookup("nmos", "vth", nm2["l"], vgs2, vds2, 0.0, temp, width2)
    reference = vth2 + 0.3
    beta2 = 2 * nm2["w"] * table.lookup("nmos", "id_w", nm2["l"], reference, vds2, 0.0, temp, width2) / 0.3 ** 2
    strong = vds1_strong(ibias, beta2, vth2)

    # weak inversion from the slope where gm/ID peaks, well below threshold
    low = max(vth2 - 0.2, 0.05)
    slope = table.lookup("nmos", "gm_id", nm2["l"], low, vds2, 0.0, temp, width2)
    zeta = 1 / (slope * thermal_voltage(temp))
    i_low = nm2["w"] * table.lookup("nmos", "id_w", nm2["l"], low, vds2, 0.0, temp, width2)
    i0 = i_low * math.exp(-low / (zeta * thermal_voltage(temp)))
    weak = vds1_weak(ibias, i0, zeta, temp)

    # pick the region from gm/ID against its subthreshold peak
    ratio = table.lookup("nmos", "gm_id", nm2["l"], vgs2, vds2, 0.0, temp, width2) / slope
    errors = {"strong": strong / vgs2 - 1, "weak": weak / vgs2 - 1}
    region = choose_form(ratio, errors)
    vds1 = strong if region == "strong" else weak

    # NM3 saturates at its own Vdsat, with its source at Vds1
    vgs3 = table.vgs_for("nmos", iout / nm3["w"], nm3["l"], 0.6, vsb=vds1, temp=temp, w=width3)
    vdsat3 = table.lookup("nmos", "vdsat", nm3["l"], vgs3, 0.6, vds1, temp, width3)
    return Headroom(region, vgs2, strong, weak, errors["strong"], errors["weak"], vds1, vdsat3, knee(vds1, vdsat3))


# Reference and trim mirror

@dataclass
class Device:
    kind: str
    w: float
    l: float
    finger: float


def devices(cell):
    """Kind, total width, length and finger width of every MOS device of CELL, by netlist name."""
    found = {}
    for stack in cell.stacks:
        for name, _, _, _, count in stack.fingers():
            found[name] = Device(stack.kind, stack.w * count, stack.l, stack.w)
    return found


def _root(function, low, high, what):
    """Root of FUNCTION between LOW and HIGH, or a ModelError that names WHAT was solved."""
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise ModelError(f"{what} has no solution between {low:.3f} V and {high:.3f} V")
    return optimize.brentq(function, low, high, xtol=1e-7)


@dataclass
class Bias:
    vp: float
    g: float
    d: float
    x: float
    iref: float
    branches: dict


@dataclass
class Mirror:
    code: int
    ng: float
    vc: float
    vr: float
    s1: float
    sd: float
    vb1: float
    vb2: float
    itrim: float
    icopy: float
    idump: float
    branches: dict


class Oscillator:
    """osc_ref, osc_trim and the core of osc32m at one corner, solved from the tables.

    RESISTOR is the resistance of R_ref in ohms at the corner. Every branch is taken at DC with EN
    high and READY settled, so the start-up and the timer carry no current.
    """

    def __init__(self, point, table, corner, latch, ramp_cap, resistor, wires=None, miller_wire=0.0, out_wire=0.0,
                 feedback_wire=0.0):
        from .cells import osc_ref, osc_trim
        self.point, self.table, self.corner = point, table, corner
        self.latch, self.ramp_cap, self.resistor = latch, ramp_cap, resistor
        self.wires = wires or {}
        self.miller_wire, self.out_wire, self.feedback_wire = miller_wire, out_wire, feedback_wire
        self.ref = devices(osc_ref(point))
        self.trim = devices(osc_trim(point))
        self.unit = self.trim["NU0_0"]

    def current(self, device, vgs, vds, vsb=0.0):
        vdd = self.corner.vdd
        vgs = min(max(vgs, 0.0), vdd)

        # the start-up's 0.3 um pull-ups are narrower than the tables, so they take the narrowest finger's
        # current per width; they carry a small share of the supply current
        finger = max(device.finger, float(self.table.axes["w"][0]))
        lookup = lambda v: self.table.lookup(device.kind, "id_w", device.l, vgs, v, min(max(vsb, 0.0), 0.6),
                                             self.corner.temp, finger)
        return device.w * clamped(lookup, min(vds, vdd))

    def bias(self):
        """Operating point of osc_ref: VP, G across R_ref, D at MR's drain and the start-up's X."""
        vdd, ref = self.corner.vdd, self.ref
        p = lambda name, vp, node: self.current(ref[name], vdd - vp, vdd - node)

        def gate(vp):
            return _root(lambda g: p("MPC", vp, g) - g / self.resistor, 0.0, vdd, "R_ref's voltage")

        def drain(vp, g):
            return _root(lambda d: p("MPB", vp, d) - self.current(ref["MR"], g, d), 0.0, vdd, "MR's drain")

        def loop(vp):
            g = gate(vp)
            d = drain(vp, g)
            return p("MPA", vp, vp) - self.current(ref["MG"], d, vp)

        # the loop's gain falls to nothing near VDD, so VP is searched below a PMOS threshold
        vp = _root(loop, 0.05, vdd - 0.3, "the reference loop's VP")
        g = gate(vp)
        d = drain(vp, g)
        x = _root(lambda v: self.current(ref["MSL"], vdd, vdd - v) - self.current(ref["MSS"], g, v),
                  0.0, vdd, "the start-up's X")
        branches = {"ref_mpa": p("MPA", vp, vp), "ref_mpb": p("MPB", vp, d), "ref_mpc": p("MPC", vp, g),
                    "ref_startup": self.current(ref["MSL"], vdd, vdd - x)}
        return Bias(vp, g, d, x, g / self.resistor, {name: value * 1e6 for name, value in branches.items()})

    def _legs(self, code, ng, vds, selected=True):
        """Current of the base leg (when SELECTED) and of the unit legs that CODE selects or leaves out."""
        units = sum(2 ** bit for bit in range(TRIM_BITS) if bool(code >> bit & 1) == selected)
        total = units * self.current(self.unit, ng, vds)
        return total + self.current(self.trim["NMB"], ng, vds) if selected else total

    def _diode(self, name, current):
        device = self.trim[name]
        return diode_vgs(lambda vgs, vds: self.current(device, vgs, vds) / device.w, current,
                         {"w": device.w})

    def mirror(self, code, bias=None):
        """Operating point of osc_trim at CODE, its output VB1 loaded by the PMOS diode."""
        bias = bias or self.bias()
        vdd, trim = self.corner.vdd, self.trim
        source = lambda name, node: self.current(trim[name], vdd - bias.vp, vdd - node)

        # input diode and the cascodes' gate from the replica stack
        ng = _root(lambda v: source("PI", v) - self.current(trim["NMI"], v, v), 0.05, vdd, "NG")

        def replica(vc):
            return _root(lambda vr: self.current(trim["NMR"], vr, vr) - self.current(trim["NKB"], vc - vr, vc - vr, vr),
                         0.0, vc, "the replica's VR")
        vc = _root(lambda v: source("PB", v) - self.current(trim["NMR"], replica(v), replica(v)), 0.1, vdd, "VC")
        vr = replica(vc)

        # output leg: S1 where NK1 carries what the selected legs draw, VB1 on the diode
        def output(s1):
            itrim = self._legs(code, ng, s1)
            vb1 = vdd - self._diode("PD1", itrim)
            return self.current(trim["NK1"], vc - s1, vb1 - s1, s1) - itrim
        s1 = _root(output, 1e-3, vc - 0.02, "S1")
        itrim = self._legs(code, ng, s1)
        vb1 = vdd - self._diode("PD1", itrim)

        # untrimmed copy for Ibias2, and the dump path of the legs that the code leaves out
        vb2 = _root(lambda v: self.current(trim["NMC"], ng, v) - self.current(trim["PD2"], vdd - v, vdd - v),
                    0.0, vdd, "VB2")
        icopy = self.current(trim["NMC"], ng, vb2)
        if code == 2 ** TRIM_BITS - 1:
            sd, idump = vc, 0.0
        else:
            sd = _root(lambda v: self.current(trim["NK3"], vc - v, vdd - v, v) - self._legs(code, ng, v, False),
                       1e-3, vc - 0.02, "SD")
            idump = self._legs(code, ng, sd, False)
        branches = {"trim_input": source("PI", ng), "trim_replica": source("PB", vc), "trim_out": itrim,
                    "trim_copy": icopy, "trim_dump": idump}
        return Mirror(code, ng, vc, vr, s1, sd, vb1, vb2, itrim, icopy, idump,
                      {name: value * 1e6 for name, value in branches.items()})

    def output_current(self, code, vout, bias=None, mirror=None):
        """Current of the mirror's output at CODE with VB1 held at VOUT."""
        mirror = mirror or self.mirror(code, bias)
        trim = self.trim
        balance = lambda s1: self.current(trim["NK1"], mirror.vc - s1, vout - s1, s1) - self._legs(code, mirror.ng, s1)
        s1 = _root(balance, 1e-3, min(mirror.vc, vout) - 1e-4, "S1 at the forced output")
        return self._legs(code, mirror.ng, s1)

    def headroom(self, code, bias=None):
        """Output voltage at which the mirror's current falls 1 % below its value at the diode's voltage."""
        mirror = self.mirror(code, bias)
        running = self.output_current(code, mirror.vb1, mirror=mirror)
        low = mirror.s1 * 0.5
        knee = _root(lambda v: self.output_current(code, v, mirror=mirror) - KNEE_DROP * running,
                     low, mirror.vb1, "the mirror's knee")
        return knee, mirror

    def predict(self, code):
        """Frequency and supply current of the whole oscillator at CODE."""
        bias = self.bias()
        mirror = self.mirror(code, bias)
        trim = self.trim
        diodes = (({"w": trim["PD1"].w, "l": trim["PD1"].l}, mirror.itrim),
                  ({"w": trim["PD2"].w, "l": trim["PD2"].l}, mirror.icopy))
        core = Core(self.point, self.table, self.corner, self.latch, self.ramp_cap, self.wires, diodes,
                    self.miller_wire, self.out_wire, self.feedback_wire).predict()

        # the latch's charge already holds the CLK load of its characterisation
        core.branches = {**bias.branches, **mirror.branches, **core.branches}
        return core, bias, mirror
