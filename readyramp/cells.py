# Circuits of the oscillator cells
import math
from dataclasses import dataclass, field


@dataclass
class Stack:
    """A row of MOS fingers on one diffusion; finger i lies between strips i and i+1."""

    name: str
    kind: str
    w: float
    l: float
    strips: list
    gates: list
    merged: bool = False
    group: str = "row"

    def fingers(self):
        """Yield (name, drain, gate, source, fingers) of each device the stack stands for."""
        if self.merged:
            yield self.name, self.strips[1], self.gates[0], self.strips[0], len(self.gates)
            return
        for index, gate in enumerate(self.gates):
            name = f"{self.name}{index}" if len(self.gates) > 1 else self.name
            yield name, self.strips[index + 1], gate, self.strips[index], 1


def leg(name, width, length, count, drain, gate, source="VSS", group="row", kind="nmos"):
    """One wide device of COUNT fingers, each WIDTH wide."""
    strips = [source if index % 2 == 0 else drain for index in range(count + 1)]
    return Stack(name, kind, width, length, strips, [gate] * count, merged=True, group=group)


# widest finger of a device in a row, um
FINGER_MAX = 4.0
FINGER_MIN = 0.5


def fingers(w):
    """Finger count of a single-gate device W um wide: the least that keeps each finger within
    FINGER_MAX on the 10 nm grid, because the kit's PCell draws a finger off that grid without
    contacts."""
    for count in range(max(1, math.ceil(w / FINGER_MAX - 1e-9)), max(1, math.floor(w / FINGER_MIN)) + 1):
        if abs(w * 100 / count - round(w * 100 / count)) < 1e-6:
            return count
    raise ValueError(f"a device {w:g} um wide cannot be split into equal fingers of {FINGER_MIN:g} um to "
                     f"{FINGER_MAX:g} um on the 10 nm grid")


def finger_width(w):
    """Width of each finger of a single-gate device W um wide, as folded() draws it in a row."""
    return w / fingers(w) if w > FINGER_MAX else w


def folded(stacks):
    """Draw every single-gate device of a row that is wider than FINGER_MAX as equal fingers."""
    result = []
    for stack in stacks:
        if stack.group == "row" and len(stack.gates) == 1 and stack.w > FINGER_MAX:
            count = fingers(stack.w)
            stack = leg(stack.name, stack.w / count, stack.l, count, stack.strips[1], stack.gates[0],
                        source=stack.strips[0], kind=stack.kind)
        result.append(stack)
    return result


@dataclass
class Capacitor:
    name: str
    w: float
    l: float
    top: str
    bottom: str


@dataclass
class Resistor:
    name: str
    w: float
    l: float
    first: str
    second: str


@dataclass
class Instance:
    name: str
    cell: str
    nets: list


@dataclass
class Cell:
    name: str
    ports: list
    stacks: list
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    # pairs of net groups whose channel tracks must not be neighbours (layout.rows._assign)
    apart: list = field(default_factory=list)

    def nets(self):
        names = set(self.ports)
        for stack in self.stacks:
            names.update(stack.strips)
            names.update(stack.gates)
        for capacitor in self.capacitors:
            names.update([capacitor.top, capacitor.bottom])
        for resistor in self.resistors:
            names.update([resistor.first, resistor.second])
        return names


def osc_cmc(point):
    """One comparator half: ramp, reset switch, NM0 loaded by the Ibias2 source alone, output inverter."""
    size = point["cmc"]
    stacks = [
        Stack("MNR", "nmos", size["reset"]["w"], size["reset"]["l"], ["VSS", "RAMP"], ["RST"]),
        Stack("MN0", "nmos", size["nm0"]["w"], size["nm0"]["l"], ["VSS", "Q"], ["RAMP"]),
        Stack("MNI", "nmos", size["inverter_n"]["w"], size["inverter_n"]["l"], ["VSS", "OUT"], ["Q"]),
        Stack("MPI", "pmos", size["inverter_p"]["w"], size["inverter_p"]["l"], ["VDD", "OUT"], ["Q"]),
        Stack("MP2", "pmos", size["source2"]["w"], size["source2"]["l"], ["VDD", "Q"], ["VB2"]),
        Stack("MP1", "pmos", size["source1"]["w"], size["source1"]["l"], ["VDD", "RAMP"], ["VB1"]),
    ]
    cap = size["ramp_cap"]
    capacitors = [Capacitor("C1", cap["w"], cap["l"], "RAMP", "VSS")]
    # folded like the trim's PMOS diodes, so that each source matches its diode finger for finger
    return Cell("osc_cmc", ["VDD", "VSS", "VB1", "VB2", "RST", "RAMP", "Q", "OUT"], folded(stacks), capacitors)


def osc_latch(point):
    """NOR SR latch with enable gating and the CLK buffer.

    DIS is high while EN or READY is low. It holds B low, so A follows the idle comparator and
    half 1 starts first, and the NAND gates hold both reset lines high and CLK low.
    """
    size = point["latch"]
    n, p = size["gate_n"], size["gate_p"]
    bn, bp = size["buffer_n"], size["buffer_p"]
    stacks = [
        Stack("MNE", "nmos", 2 * n["w"], n["l"], ["DIS", "NE", "VSS"], ["EN", "READY"]),
        Stack("MNN", "nmos", n["w"], n["l"], ["VSS", "ENA"], ["DIS"]),
        Stack("MNA", "nmos", n["w"], n["l"], ["VSS", "A", "VSS"], ["C1", "B"]),
        Stack("MNB", "nmos", n["w"], n["l"], ["VSS", "B", "VSS", "B"], ["C2", "A", "DIS"]),
        Stack("MNR1", "nmos", 2 * n["w"], n["l"], ["RST1", "NR1", "VSS"], ["A", "ENA"]),
        Stack("MNR2", "nmos", 2 * n["w"], n["l"], ["RST2", "NR2", "VSS"], ["B", "ENA"]),
        Stack("MNC", "nmos", bn["w"], bn["l"], ["VSS", "CLK"], ["RST1"]),
        Stack("MPE", "pmos", p["w"], p["l"], ["VDD", "DIS", "VDD"], ["EN", "READY"]),
        Stack("MPN", "pmos", p["w"], p["l"], ["VDD", "ENA"], ["DIS"]),
        Stack("MPA", "pmos", 2 * p["w"], p["l"], ["VDD", "PA", "A"], ["C1", "B"]),
        Stack("MPB", "pmos", 3 * p["w"], p["l"], ["VDD", "PB1", "PB2", "B"], ["C2", "A", "DIS"]),
        Stack("MPR1", "pmos", p["w"], p["l"], ["VDD", "RST1", "VDD"], ["A", "ENA"]),
        Stack("MPR2", "pmos", p["w"], p["l"], ["VDD", "RST2", "VDD"], ["B", "ENA"]),
        Stack("MPC", "pmos", bp["w"], bp["l"], ["VDD", "CLK"], ["RST1"]),
    ]
    return Cell("osc_latch", ["VDD", "VSS", "C1", "C2", "EN", "READY", "RST1", "RST2", "CLK"], folded(stacks))


def osc_ref(point):
    """Threshold-referenced current source: MR's Vgs across R_ref sets the current.

    MPC feeds R_ref, so G sits at the resistor's voltage, and MR, fed by MPB, holds D where MG
    draws the mirror's current from the diode MPA. Every branch stacks one gate-source voltage
    and one saturation voltage, and MC on D is the loop's dominant pole. While G is low, X is
    high and the follower MSD lifts D, which starts the mirror. READY rises once the copy
    current of MRC has charged the delay node T, which starts only when X has fallen. MTK
    then pulls T to VDD, so the slow ramp does not sit at the inverter's threshold, and the
    long inverter slows TB's edge, which couples into G and VP after layout.
    """
    size = point["ref"]
    resistor, cap = size["resistor"], size["compensation"]
    n, p = size["logic_n"], size["logic_p"]
    stacks = [
        Stack("MNI", "nmos", n["w"], n["l"], ["VSS", "ENB"], ["EN"]),
        Stack("MR", "nmos", size["mr"]["w"], size["mr"]["l"], ["VSS", "D"], ["G"]),
        Stack("MG", "nmos", size["loop_n"]["w"], size["loop_n"]["l"], ["VSS", "VP"], ["D"]),
        leg("MC", cap["w"] / cap["fingers"], cap["l"], cap["fingers"], "VSS", "D", group="cap"),
        Stack("MSS", "nmos", size["startup_sense"]["w"], size["startup_sense"]["l"], ["VSS", "X"], ["G"]),
        Stack("MSD", "nmos", size["startup_lift"]["w"], size["startup_lift"]["l"], ["SD", "VDD"], ["X"]),
        Stack("MSE", "nmos", size["startup_switch"]["w"], size["startup_switch"]["l"], ["D", "SD"], ["EN"]),
        Stack("MED", "nmos", size["switch_n"]["w"], size["switch_n"]["l"], ["VSS", "D"], ["ENB"]),
        Stack("MRT", "nmos", size["switch_n"]["w"], size["switch_n"]["l"], ["VSS", "T", "VSS"], ["X", "ENB"]),
        Stack("MCT", "nmos", size["ready_cap"]["w"], size["ready_cap"]["l"], ["VSS", "VSS"], ["T"]),
        Stack("MTN", "nmos", size["ready_inverter_n"]["w"], size["ready_inverter_n"]["l"], ["VSS", "TB"], ["T"]),
        Stack("MNY", "nmos", n["w"], n["l"], ["VSS", "READY", "VSS"], ["TB", "ENB"]),
        Stack("MPI", "pmos", p["w"], p["l"], ["VDD", "ENB"], ["EN"]),
        Stack("MPA", "pmos", size["mirror_p"]["w"], size["mirror_p"]["l"], ["VDD", "VP"], ["VP"]),
        Stack("MPB", "pmos", size["mirror_p"]["w"], size["mirror_p"]["l"], ["VDD", "D"], ["VP"]),
        Stack("MPC", "pmos", size["mirror_p"]["w"], size["mirror_p"]["l"], ["VDD", "G"], ["VP"]),
        Stack("MSL", "pmos", size["startup_pull"]["w"], size["startup_pull"]["l"], ["VDD", "X"], ["ENB"]),
        Stack("MEP", "pmos", size["switch_p"]["w"], size["switch_p"]["l"], ["VDD", "VP"], ["EN"]),
        Stack("MEX", "pmos", size["switch_p"]["w"], size["switch_p"]["l"], ["VDD", "X"], ["EN"]),
        Stack("MRC", "pmos", size["ready_source"]["w"], size["ready_source"]["l"], ["VDD", "T"], ["VP"]),
        Stack("MTP", "pmos", size["ready_inverter_p"]["w"], size["ready_inverter_p"]["l"], ["VDD", "TB"], ["T"]),
        Stack("MTK", "pmos", size["ready_keep"]["w"], size["ready_keep"]["l"], ["VDD", "T"], ["TB"]),
        Stack("MPY", "pmos", 2 * p["w"], p["l"], ["VDD", "RP", "READY"], ["TB", "ENB"]),
    ]
    count = resistor["segments"]
    nodes = ["G"] + [f"R{index}" for index in range(1, count)] + ["VSS"]
    resistors = [Resistor(f"R{index}", resistor["w"], resistor["l"], nodes[index], nodes[index + 1])
                 for index in range(count)]
    # TB's edge kicked the load current by 8.7 % through 3.8 fF to VP and 2.6 fF to G on
    # neighbouring tracks, so the loop's nodes keep a free track from the timer's and start-up's
    apart = [(("VP", "G", "D"), ("T", "TB", "READY", "X"))]
    return Cell("osc_ref", ["VDD", "VSS", "EN", "VP", "READY"], folded(stacks), resistors=resistors, apart=apart)


TRIM_BITS = 5


def osc_trim(point):
    """Cascode NMOS mirror with the binary trim legs and the untrimmed copy for Ibias2.

    Leg k holds 2**k long unit devices on the input diode's gate. TRIMk steers the leg into S1
    or into the dump node SD, so the mirror's load on NG does not change with the code. The
    input diode, the base leg, the untrimmed copy and the bias diode are fingers of the unit's
    own width at a shorter length, and their finger counts set s0 from the tables. The bias
    branch stacks a diode of those fingers and a diode of the cascode's kind, so the cascodes
    NK1 and NK3 hold S1 and SD near NG and the legs stay saturated at every temperature. NK3 is
    narrower, at about NK1's current density for half the legs, so that SD sits near S1 and a
    code step moves the legs' drains little. The
    copy leg feeds VB2 without a cascode, to leave headroom for the PMOS diode above it. EN low
    pulls NG and the cascode gate to VSS and both PMOS diodes to VDD.
    """
    size = point["trim"]
    unit, length = size["unit"], size["leg_length"]
    switch, cascode = size["switch"], size["cascode"]
    n, p = size["logic_n"], size["logic_p"]
    stacks = [
        leg("NMI", unit["w"], length, size["input_fingers"], "NG", "NG", group="legs"),
        leg("NMB", unit["w"], length, size["base_fingers"], "S1", "NG", group="legs"),
        leg("NMC", unit["w"], length, size["copy_fingers"], "VB2", "NG", group="legs"),
        leg("NMR", unit["w"], length, size["bias_fingers"], "VR", "VR", group="legs"),
    ]
    for bit in range(TRIM_BITS):
        for index in range(2 ** bit):
            stacks.append(Stack(f"NU{bit}_{index}", "nmos", unit["w"], unit["l"], ["VSS", f"U{bit}"], ["NG"],
                                group="units"))
        stacks += [
            Stack(f"NS{bit}", "nmos", switch["w"], switch["l"], [f"U{bit}", "S1"], [f"TRIM{bit}"]),
            Stack(f"ND{bit}", "nmos", switch["w"], switch["l"], [f"U{bit}", "SD"], [f"TB{bit}"]),
            Stack(f"NT{bit}", "nmos", n["w"], n["l"], ["VSS", f"TB{bit}"], [f"TRIM{bit}"]),
        ]
    stacks += [
        Stack("NK1", "nmos", cascode["w"], cascode["l"], ["S1", "VB1"], ["VC"]),
        Stack("NK3", "nmos", size["dump_cascode"]["w"], size["dump_cascode"]["l"], ["SD", "VDD"], ["VC"]),
        Stack("NKB", "nmos", size["bias_cascode"]["w"], size["bias_cascode"]["l"], ["VR", "VC"], ["VC"]),
        Stack("NEN", "nmos", n["w"], n["l"], ["VSS", "ENB"], ["EN"]),
        Stack("NEG", "nmos", size["enable_n"]["w"], size["enable_n"]["l"], ["NG", "VSS", "VC"], ["ENB", "ENB"]),
        Stack("PI", "pmos", size["input_source"]["w"], size["input_source"]["l"], ["VDD", "NG"], ["VP"]),
        Stack("PB", "pmos", size["bias_source"]["w"], size["bias_source"]["l"], ["VDD", "VC"], ["VP"]),
        Stack("PD1", "pmos", size["diode1"]["w"], size["diode1"]["l"], ["VDD", "VB1"], ["VB1"]),
        Stack("PD2", "pmos", size["diode2"]["w"], size["diode2"]["l"], ["VDD", "VB2"], ["VB2"]),
        Stack("PEN", "pmos", p["w"], p["l"], ["VDD", "ENB"], ["EN"]),
        Stack("PEB", "pmos", size["enable_p"]["w"], size["enable_p"]["l"], ["VB1", "VDD", "VB2"], ["EN", "EN"]),
    ]
    stacks += [Stack(f"PT{bit}", "pmos", p["w"], p["l"], ["VDD", f"TB{bit}"], [f"TRIM{bit}"])
               for bit in range(TRIM_BITS)]
    ports = ["VDD", "VSS", "EN", "VP"] + [f"TRIM{bit}" for bit in range(TRIM_BITS)] + ["VB1", "VB2"]
    return Cell("osc_trim", ports, folded(stacks))


def osc32m(point):
    """Top cell: reference, trim, two comparator halves and the latch."""
    trims = [f"TRIM{bit}" for bit in range(TRIM_BITS)]
    instances = [
        Instance("XREF", "osc_ref", ["VDD", "VSS", "EN", "VP", "READY"]),
        Instance("XTRIM", "osc_trim", ["VDD", "VSS", "EN", "VP", *trims, "VB1", "VB2"]),
        Instance("XH1", "osc_cmc", ["VDD", "VSS", "VB1", "VB2", "RST1", "RAMP1", "Q1", "C1"]),
        Instance("XH2", "osc_cmc", ["VDD", "VSS", "VB1", "VB2", "RST2", "RAMP2", "Q2", "C2"]),
        Instance("XLATCH", "osc_latch", ["VDD", "VSS", "C1", "C2", "EN", "READY", "RST1", "RST2", "CLK"]),
    ]
    return Cell("osc32m", ["VDD", "VSS", "EN", *trims, "CLK"], [], instances=instances)


CELLS = {"osc_cmc": osc_cmc, "osc_latch": osc_latch, "osc_ref": osc_ref, "osc_trim": osc_trim}

