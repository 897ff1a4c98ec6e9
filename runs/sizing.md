# Size step

`ready-ramp size specs/NAME.toml` reads a target specification and writes a design point from the
device tables and the model, with no transistor-level simulation. It starts from the sizes of
a base design point (design/osc32m.json by default) and chooses the comparator's sources, NM0's
width, the ramp capacitor and the trim's base leg, in this order:

| Step | Rule |
|---|---|
| Sources | The Ibias1 and Ibias2 sources of osc_cmc are scaled together so that Ibias1 at mid-code is the target's `ibias1_ua`, with the trim mirror's output at mid-code from the model of osc_ref and osc_trim. Widths are on a 0.1 um grid in the fewest fingers that a row allows. |
| Ramp capacitor | Its width (at the target's length) is solved so that the model gives the target frequency at tt, 1.20 V and mid-code. |
| NM0 | Its width is placed where the model's frequency at −40 °C equals that at 125 °C at tt, the ramp capacitor being solved again at every width. |
| Base leg | The fewest base fingers, so the widest trim range, whose frequency step at code 0 stays under the calibration's 1.2 % less the model's 5 % accuracy (1.14 %) at every corner. Before that, a calibration step too small for 31 steps to span the corners' spread within ±1 % is refused (design review R14). |
| Coverage | f(31) at slow_hot and sf_cap_wcs must reach 31.68 MHz, and f(0) at fast_cold and fs_cap_bcs must stay under 32.32 MHz. Both margins go into the design point. Mismatch is not taken off here (the refine step's job). |
| Mirror | At every corner the knee of the trim mirror's output (the voltage at which its current at code 31 falls 1 % below its value at the PMOS diode's voltage) must lie below the diode's voltage. Both forms of Vds1 (the thesis' strong- and weak-inversion forms for the replica device NMR) are recomputed against the tables, and one that is more than 5 % off is not taken. The knee itself always comes from the tables. |
| Current | The supply current at code 31 must stay under the target's `idd_max_ua` at every corner. |

The design point then holds the model's frequency, supply current at codes 16 and 31, duty
cycle and mirror knee at every corner (`predictions`), and the margins of each bound
(`sizing`). Sizing runs before layout, so the model takes the schematic latch's timing
(design/osc_latch.schematic.timing.json) and no wiring. A design point that the size step did
not write is kept unless `--force` is given.

The model of the whole oscillator adds osc_ref and osc_trim to the core model of runs/model.md.
R_ref is read from the kit's rppd model (sheet resistance, width offset, end resistance and
their temperature terms), and every branch of the reference, the mirror, its replica, the
copy for Ibias2 and the dump path of the legs that the code leaves out is solved at DC from
the tables. Against an ngspice operating point of osc_ref and osc_trim at code 16 on the
schematic (tt, 1.20 V), the supply current of the two cells was 19.56 uA in the model and
19.61 uA in ngspice, VB1 0.7056 V in both, and the trim's output 4.388 uA against 4.386 uA; at
−40 °C and 125 °C the output was within 0.2 % of ngspice's.

## Running it

    make tables
    python3 -m readyramp.cli size specs/osc32m_lp.toml
    python3 -m readyramp.cli size specs/osc32m_hc.toml
    python3 -m readyramp.cli size specs/osc32m.toml --out build/sized/osc32m.json

`make size` runs all three into design/. design/osc32m.json is not a size output (see below),
so the size step refuses to replace it without `--force`.

## Results

Run on 2026-12-25 with the commands above, three at once on 8 cores. A run takes 96 to 128
model evaluations. osc32m_lp, run again alone, took 3 minutes 33 seconds and 7.4 core-minutes,
because numpy and scipy use more than one thread.

| Design | Ibias1 at mid-code | Sources | NM0 | Ramp capacitor | Base fingers, s0 | Largest step at code 0 | Coverage margin, slow / fast |
|---|---|---|---|---|---|---|---|
| osc32m (size output) | 4.39 uA | 16.0 um, 4.0 um | 4.10 um | 9.75 um | 28, 1.206 % | 1.134 % at sf_cap_wcs | 2.07 % / 4.81 % |
| osc32m_lp | 3.51 uA | 12.8 um, 3.2 um | 3.30 um | 8.04 um | 28, 1.206 % | 1.131 % at sf_cap_wcs | 2.21 % / 4.64 % |
| osc32m_hc | 6.91 uA | 25.2 um, 6.3 um | 6.30 um | 15.86 um | 28, 1.206 % | 1.135 % at sf_cap_wcs | 2.20 % / 4.74 % |

Every design keeps the base leg of 28 fingers, because 27 would put the step at about 1.175 %,
over 1.14 %. The model's temperature slope at tt is within 0.02 % from −40 °C to 125 °C at the
chosen widths. The Ibias1 of osc32m_hc is 6.91 uA rather than 7.0 uA because 25.5 um does
not split into equal fingers on the grid, and the ramp capacitor takes up the difference.

The model's predictions for osc32m_lp at code 16:

| Corner | Frequency | Supply current | At code 31 | Duty cycle | Mirror knee | Diode voltage |
|---|---|---|---|---|---|---|
| tt | 32.00 MHz | 33.6 uA | 35.3 uA | 49.76 % | 0.289 V | 0.693 V |
| slow_hot | 28.60 MHz | 29.5 uA | 30.9 uA | 49.67 % | 0.279 V | 0.575 V |
| fast_cold | 35.89 MHz | 37.9 uA | 39.8 uA | 49.82 % | 0.285 V | 0.844 V |
| sf_cap_wcs | 30.00 MHz | 35.4 uA | 37.1 uA | 49.80 % | 0.311 V | 0.710 V |
| fs_cap_bcs | 34.31 MHz | 32.0 uA | 33.5 uA | 49.72 % | 0.264 V | 0.676 V |

osc32m_hc draws 43.1 uA at tt and 50.8 uA at code 31 at fast_cold, the most of the three, and
meets the 80 uA limit.

NMR sits in strong inversion at four corners, where the strong-inversion form of Vds1 is 0.29 V
to 0.35 V against the mirror's S1 of 0.26 V to 0.31 V. At slow_hot that form is 6.2 % off the
table, so no form is taken there. Every knee lies 0.26 V to 0.56 V below its diode's voltage
at the corner's own supply, and at least 0.29 V below it with each corner taken at 1.08 V.

### Hand calculations

- **Ramp capacitor.** For the sized osc32m at tt the model ramps for 13.43 ns to Vgs0 = 0.340 V at
  Ibias1 = 4.388 uA, so I·t/V = 173.0 fF. The model's ramp node at half that voltage holds the
  147.8 fF of cap_cmim, 11.7 fF of NM0's gate, 11.4 fF of the Ibias1 source's drain and 1.0 fF of
  the reset switch, 171.9 fF in all, within 0.6 %. tests/test_sizing.py solves the ramp against
  a stub with a closed form to within 1 %.
- **Duty cycle.** The model's 49.76 % at tt and 49.67 % at slow_hot compare with 49.68 % and
  49.56 % from the osc bench on the committed design (runs/coverage.md). tests/test_sizing.py
  checks the formula against a hand calculation.
- **Mirror knee.** The model bench finds it on ngspice by the same rule (runs/model.md).

### The size output of osc32m and the committed design

The size step gives osc32m NM0 at 4.10 um and a 9.75 um ramp capacitor. Before the refine
step, the committed design kept NM0 at 4.6 um and the capacitor at 9.84 um, which were set from
runs of the drift and osc benches. At those sizes the model puts the frequency at 32.13, 32.26 and 32.61 MHz at
−40, 27 and 125 °C (tt, 1.20 V), a slope of +1.48 %, where the drift bench measured 32.34,
32.34 and 32.49 MHz, +0.46 % (runs/drift.md). The currents agree within 0.2 % at both ends, so
about 1 % of slope over the 165 °C lies in the model's comparator delay and Vgs0 terms. This is
inside the model's 5 % accuracy but not good enough to place NM0, so the refine step places
it against ngspice (next section). The model bench run at 125 °C
(`signoff sim signoff/osc32m.toml model --corner tt --at temp=125`) shows the same: osc32m ran
at 32.395 MHz on ngspice against the model's 32.607 MHz (+0.65 %), where at 27 °C the model was
0.20 % low, and the supply current and the knee agreed within 0.31 % and 0.14 %.

The whole flow runs from the size output. In a copy of the project with
build/sized/osc32m.json as design/osc32m.json, `ready-ramp netlist`, `ready-ramp layout`,
`ready-ramp check-array` and `signoff run signoff/osc32m.toml --only drc,lvs,pex` passed on
2026-12-25, and `signoff sim signoff/osc32m.toml osc --corner tt,slow_hot,fast_cold` on the
schematic gave 32.02, 28.60 and 35.79 MHz at code 16, against the size step's 31.99, 28.55 and
35.85 MHz, with a duty cycle of 49.69 %, 49.57 % and 49.76 % and 35.9, 31.7 and 40.2 uA.

## Refinement against ngspice

`ready-ramp refine design/osc32m.json` moves the ramp capacitor's width, NM0's width and the
trim unit's length of the committed design point against ngspice, as the README describes.
Its run report, runs/refine_osc32m.md, is written by the command and holds every evaluation.
You repeat it with `make refine`, which also writes the netlists.

The first run, on 2026-12-25, stopped before its search: seed 10 at fast_cold read a period
that moved by 0.060 % within its 20 measured periods, against a settle check of 0.05 %. A run of
that seed to 5.6 us showed the mean of 8 periods wandering by ±0.07 % from 1.2 us on, with no
trend, and a run at sf_cap_wcs showed the mean of 20 periods wandering by 0.05 % at the default
reltol, 0.013 % at reltol = 1e-4 (19 % more CPU time) and 0.015 % at trtol = 1. Since the step at
code 0 is steered to within 0.01 %, every refine run now uses reltol = 1e-4, and the settle check
is 0.1 %, the trim bench's own.

The second run, the same day with `--jobs 7`, met every target after 5 evaluations:

| Size | Before | After |
|---|---|---|
| Ramp capacitor width | 9.84 um | 9.89 um |
| NM0 width | 4.6 um | 4.52 um |
| Trim unit length | 32 um | 30.78 um |

| Figure, refine's own runs | Before | After | Target |
|---|---|---|---|
| f(16) at tt, 27 °C | 32.328 MHz | 32.272 MHz | 30 to 34 MHz |
| f at −40 °C and 125 °C against 27 °C, tt | +0.057 %, +0.285 % | +0.138 %, +0.149 % | within ±0.5 % |
| Step at code 0 at sf_cap_wcs | 1.143 % | 1.197 % | 1.19 % ± 0.01 %, at most 1.2 % |
| Slow and fast coverage margins, three sigma taken off | +0.101 %, −0.418 % | +0.148 %, +0.165 % | equal within 0.3 %, each at least 0 |
| Untrimmed sigma at slow_hot and fast_cold, 30 seeds | 1.377 %, 1.796 % | 1.377 %, 1.795 % | |

The step at code 0 at the other corners was 1.140 % (tt), 1.157 % (slow_hot), 1.085 %
(fast_cold) and 1.096 % (fs_cap_bcs). The run took 171 ngspice runs (5 evaluations of 9, 8 step
runs and 2 × 60 mismatch runs), 158 core-minutes and 27 minutes on 7 cores. The mismatch runs
are three quarters of it.

The refine step's figures were checked against second simulations:

| Figure | refine | Second simulation |
|---|---|---|
| Untrimmed sigma at the start, slow_hot and fast_cold | 1.377 %, 1.796 % | 1.38 %, 1.81 % from `signoff sim osc` over seeds 1 to 30 on the same design, whose header also loads the kit's other mismatch sections, so the draws need not be the same (runs/mismatch.md) |
| f(16) at tt, refined | 32.272 MHz | 32.269 MHz, osc testbench (runs/coverage.md) |
| f(31) at slow_hot, f(0) at fast_cold, refined | 33.094 MHz, 30.618 MHz | 33.081 MHz, 30.610 MHz, osc testbench |
| Coverage margins with three sigma, refined | +0.148 %, +0.165 % | +0.11 %, +0.19 % from the osc testbench's frequencies |

The slope figure is checked against a hand calculation from three frequencies in
tests/test_refine.py, and the search against a stub with a known optimum there. The model's
frequency beside ngspice's is in the report: at the refined sizes the model lies between −0.77 %
and +0.60 % of ngspice over the nine search conditions, and its slope at tt from −40 °C to
125 °C is +1.26 % against ngspice's +0.01 % (`miss:model_slope`).

