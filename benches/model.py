# Model bench: predicted against simulated frequency, current and mirror knee
import math
import os
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readyramp import refine, sizing, spice  # noqa: E402

DESIGNS = ("osc32m", "osc32m_lp", "osc32m_hc")
CODE = 16
KNEE_CODE = 31
WINDOW = 24
SETTLED = 0.003
TSTOP_US = 3.0
MAXSTEP_NS = 0.1
KNEE_STEP = 0.001


class BenchError(Exception):
    pass


def bits(code, vdd):
    return " ".join(f"{vdd * (code >> bit & 1):g}" for bit in range(5))


def includes(header, netlists):
    return "\n".join(f".include {path}" for path in [header, *netlists])


def transient_deck(header, netlists, vdd, out):
    return f"""model bench: osc32m running at mid-code
{includes(header, netlists)}
{refine.stimulus(vdd, CODE)}
.tran 0.05n {TSTOP_US}u 0 {MAXSTEP_NS}n
{refine.wave_control(out)}
"""


def knee_deck(header, netlists, vdd, out):
    trim = bits(KNEE_CODE, vdd).split()
    return f"""model bench: trim mirror output swept, with and without its reference
{includes(header, netlists)}
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vt0 t0 0 {trim[0]}
vt1 t1 0 {trim[1]}
vt2 t2 0 {trim[2]}
vt3 t3 0 {trim[3]}
vt4 t4 0 {trim[4]}
xref vdd vss en vp ready osc_ref
xon vdd vss en vp t0 t1 t2 t3 t4 vb1on vb2on osc_trim
xoff vdd vss en vdd t0 t1 t2 t3 t4 vb1off vb2off osc_trim
von vb1on 0 0
eoff copy 0 vb1on 0 1
voff copy vb1off 0
.dc von 0 {vdd} {KNEE_STEP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {out} v(vb1on) i(von) i(voff)
.endc
.end
"""


def read_columns(path, names):
    """Columns NAMES of a wrdata file; a missing file or column, or a value that is not a number, fails."""
    try:
        columns = spice.read_wrdata(path, names)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return [columns[name] for name in names]


def running(time, clk, supply, vdd):
    """Frequency in MHz and mean supply current in uA over the last WINDOW periods, checked settled."""
    edges = refine.rising_edges(time, clk, vdd / 2)
    if len(edges) < WINDOW + 2:
        raise BenchError(f"CLK gave {len(edges)} rising edges, fewer than the {WINDOW + 2} that the window needs")
    edges = edges[-(WINDOW + 1):]
    periods = numpy.diff(edges)
    period = (edges[-1] - edges[0]) / WINDOW
    spread = numpy.max(numpy.abs(periods / period - 1))
    if spread > SETTLED:
        raise BenchError(f"the last {WINDOW} periods differ by up to {spread * 100:.2f} %, "
                         f"more than the {SETTLED * 100:g} % of a settled oscillator")
    return 1e-6 / period, refine.mean_current_ua(time, supply, edges[0], edges[-1])


def knee(vout, current_on, current_off):
    """Diode voltage of the loaded mirror and the output voltage of its 1 % knee.

    Each forcing source carries the PMOS diode's current less what its mirror sinks, with the source
    of the copy without a reference the other way round, so the mirror's own current is minus their
    sum, and the diode's voltage is where the forcing source of the running mirror carries nothing.
    """
    mirror = -(current_on + current_off)
    positive = current_on > 0
    crossing = numpy.nonzero(positive[:-1] != positive[1:])[0]
    if len(crossing) != 1:
        raise BenchError(f"the forcing source's current crosses zero {len(crossing)} times, not once")
    low = crossing[0]
    diode = numpy.interp(0.0, sorted((current_on[low], current_on[low + 1])),
                         [vout[low], vout[low + 1]] if current_on[low] < current_on[low + 1] else
                         [vout[low + 1], vout[low]])
    at_diode = numpy.interp(diode, vout, mirror)
    if not at_diode > 0:
        raise BenchError(f"the mirror's current at the diode's voltage is {at_diode:g} A, not positive")
    below = numpy.nonzero((vout < diode) & (mirror < sizing.KNEE_DROP * at_diode))[0]
    if not len(below):
        raise BenchError("the mirror's current never falls 1 % below its running value")
    first = below[-1]
    return diode, float(numpy.interp(sizing.KNEE_DROP * at_diode, mirror[first:first + 2], vout[first:first + 2]))


def simulate(deck, folder):
    """Run DECK in its own FOLDER; an ngspice error or a missing output file fails."""
    try:
        spice.run(deck, folder)
    except (spice.SpiceError, OSError) as error:
        raise BenchError(str(error)) from None
    return folder


def error_pct(predicted, simulated):
    return abs(predicted / simulated - 1) * 100


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"])
        signoff_netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; the model bench runs under signoff") from None
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must both be numbers") from None
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must both be finite")

    for design in DESIGNS:
        netlists = [signoff_netlist] if design == "osc32m" else [path.resolve() for path in sizing.design_netlist(design)]
        print(f"model bench: {design} at {corner}", file=sys.stderr, flush=True)

        # model first, so that a model failure does not wait for the simulator
        predicted = sizing.predict_at(design, corner, netlists, CODE, KNEE_CODE, temp=temp, vdd=vdd)

        run = simulate(transient_deck(header, netlists, vdd, "wave.txt"), folder / f"{design}_osc")
        time, clk, supply = read_columns(run / "wave.txt", ["time", "v(clk)", "i(vdd)"])
        freq, idd = running(time, clk, supply, vdd)
        run = simulate(knee_deck(header, netlists, vdd, "sweep.txt"), folder / f"{design}_knee")
        vout, current_on, current_off = read_columns(run / "sweep.txt", ["v(vb1on)", "i(von)", "i(voff)"])
        diode, vknee = knee(vout, current_on, current_off)

        print(f"{design}_extracted = {int(predicted['wired'])}")
        print(f"{design}_freq_sim_mhz = {freq:.5f}")
        print(f"{design}_freq_model_mhz = {predicted['freq_mhz']:.5f}")
        print(f"{design}_idd_sim_ua = {idd:.4f}")
        print(f"{design}_idd_model_ua = {predicted['idd_ua']:.4f}")
        print(f"{design}_diode_sim_v = {diode:.4f}")
        print(f"{design}_diode_model_v = {predicted['diode_v']:.4f}")
        print(f"{design}_headroom_sim_v = {vknee:.4f}")
        print(f"{design}_headroom_model_v = {predicted['headroom_v']:.4f}")
        print(f"freq_err_pct = {error_pct(predicted['freq_mhz'], freq):.3f}")
        print(f"idd_err_pct = {error_pct(predicted['idd_ua'], idd):.3f}")
        print(f"headroom_err_pct = {error_pct(predicted['headroom_v'], vknee):.3f}")
        sys.stdout.flush()


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run with a reason and a non-zero status
        print(f"model bench: {error}", file=sys.stderr)
        raise SystemExit(1) from None
