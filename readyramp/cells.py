# Circuits of the oscillator cells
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

    def fingers(self):
        for index, gate in enumerate(self.gates):
            yield f"{self.name}{index}" if len(self.gates) > 1 else self.name, self.strips[index + 1], gate, self.strips[index]


@dataclass
class Capacitor:
    name: str
    w: float
    l: float
    top: str
    bottom: str


@dataclass
class Cell:
    name: str
    ports: list
    stacks: list
    capacitors: list = field(default_factory=list)

    def nets(self):
        names = set(self.ports)
        for stack in self.stacks:
            names.update(stack.strips)
            names.update(stack.gates)
        for capacitor in self.capacitors:
            names.update([capacitor.top, capacitor.bottom])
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
    return Cell("osc_cmc", ["VDD", "VSS", "VB1", "VB2", "RST", "RAMP", "Q", "OUT"], stacks, capacitors)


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
    return Cell("osc_latch", ["VDD", "VSS", "C1", "C2", "EN", "READY", "RST1", "RST2", "CLK"], stacks)


CELLS = {"osc_cmc": osc_cmc, "osc_latch": osc_latch}
