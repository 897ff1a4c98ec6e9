# ready-ramp

ready-ramp is a sizing tool for current-mode relaxation oscillators on IHP SG13G2 at 1.2 V.
It is built to take a frequency and trim specification and return a sized, laid-out,
extracted and signed-off oscillator. The first design is osc32m, a 32 MHz clock for sensor
SoCs with a 5-bit binary trim and a calibration state machine.

Today the tool sizes a design point from a target specification with its model of the
oscillator and refines it against ngspice, writes the netlists of osc32m's five cells from the
design point, draws four of the cells and signs them off in DRC, LVS and extraction, and runs the
benches of the whole oscillator on the schematic, and its calibration state machine passes its
Icarus testbenches and calibrates the extracted cells through d_cosim. The layout of the top cell
is not built yet, and several rows of the specification are not met, so the main
job ends with `SIGNOFF OPEN`. signoff/pending lists every row and part that
is not met or not built, with its figure. Only a run whose last line is `SIGNOFF PASS` is
signed off.

## The design

osc32m follows the current-mode oscillator of *Analysis and design of a high-frequency RC
oscillator suitable for mass production* (Section 3.3). Two identical comparator halves
take turns. In the active half, Ibias1 charges a cap_cmim ramp capacitor. The ramp drives
the gate of NM0, whose drain Q is loaded only by the PMOS source of Ibias2, so Q rests near
VDD until NM0 sinks Ibias2. Q then falls, the output inverter switches, the SR latch
toggles, the ramp is reset and the other half starts. With negligible delays the frequency
is Ibias1/(2·C·Vgs0).

| Cell | Contents | State |
|---|---|---|
| `osc_cmc` | One comparator half: Ibias1 and Ibias2 PMOS sources, ramp cap_cmim, reset switch, NM0, output inverter | drawn, DRC, LVS and extraction pass |
| `osc_latch` | NOR SR latch with enable gating and the CLK buffer | drawn, DRC, LVS and extraction pass |
| `osc_ref` | MR's gate-source voltage across R_ref, a loop closed through MG with one gate-source voltage and one saturation voltage a branch, start-up, enable and a delayed READY | drawn, DRC, LVS and extraction pass |
| `osc_trim` | NMOS mirror with a replica-biased cascode, the 5-bit trim array of steered legs, the untrimmed copy for Ibias2, PMOS diodes for VB1 and VB2, and EN | drawn, DRC, LVS and extraction pass |
| `osc32m` | Top cell | schematic only |

### Ports of the cells

| Cell | Port | Description |
|---|---|---|
| osc_cmc | VB1, VB2 | Gates of the Ibias1 and Ibias2 PMOS sources |
| osc_cmc | RST | High resets the ramp to VSS |
| osc_cmc | RAMP, Q | Ramp node and comparator node, brought out for the top cell and the benches |
| osc_cmc | OUT | High once the ramp has passed the trip voltage |
| osc_latch | C1, C2 | OUT of the two halves |
| osc_latch | EN, READY | Both must be high to run; READY comes from the bias reference |
| osc_latch | RST1, RST2 | Reset lines of the two halves, both high while stopped |
| osc_latch | CLK | Clock output, low while stopped |
| osc_ref | VP | Gate voltage of the reference's PMOS mirror, from which the trim takes its currents |
| osc_ref | EN | High enables the reference; it must stay low until VDD has reached 1.08 V |
| osc_ref | READY | High once the reference current has settled, low while EN is low |
| osc_trim | EN | High enables the mirror; low pulls NG and the cascode gate to VSS and VB1 and VB2 to VDD |
| osc_trim | TRIM0 to TRIM4 | Trim code, TRIM4 the MSB; a higher code gives a higher frequency |
| osc_trim | VB1, VB2 | Gate voltages of the Ibias1 and Ibias2 sources, from PMOS diodes |

Every cell also has VDD and VSS. While EN or READY is low, osc_latch holds one latch node
low, so half 1 always starts first when the oscillator is enabled.

### Layout

`ready-ramp layout` draws each cell in one row with the kit's SG13_dev PCells, placed by
klayout.db: a ptap1, the NMOS devices, the PMOS devices in one NWell and an ntap1. Sources
and drains are routed down on Metal1 to a channel of Metal2 tracks below the row, gates up
to a channel above it, and a net that needs both channels crosses the row in a gap between
devices. Series and parallel gates share one multi-finger device. The ramp capacitor of
osc_cmc is placed below its channel, with the ramp node on the top plate. The 16 rppd segments
of osc_ref's R_ref sit side by side in their own ptap1 guard ring below its channel, and a PMOS
group longer than 19 um gets a second ntap1 so that no PMOS is more than 20 um from a well tie
(LU.a). Every port is labelled on Metal2. The ntap1 PCell draws an nBuLay that the kit's deck finds too narrow
once the well is merged (NBL.a), so that layer is removed from the drawn cell. Tracks are given
left to right, each net to the lowest free track, except that a cell may name nets that must
not run on neighbouring tracks: osc_ref keeps a free track between its loop's nodes VP, G and D
and the switching nodes T, TB, READY and X, because TB next to VP and G kicked the reference
current by 8.7 % when READY rose (runs/ref.md).

osc_trim has its switches, regulation amplifiers, cascodes and PMOS devices in such a row, and
every long NMOS of the mirror in a trim array below the row's lower channel, inside one ptap1
guard ring. The 31 units of the five legs stand upright side by side in one row, in
common-centroid order: the LSB unit sits in the middle and every leg is symmetric about it. Two
dummy units at each end have gate, drain and source on VSS, and a row of dummy gate-poly stripes
over field lies directly above and below the units. The dummy rows are stripes rather than
devices because every drawn device is simulated in the extracted netlist, and the simulation
cost follows the device count. The fingers of the input, base and copy legs stand in two rows
under the units, interleaved, and a ptap1 strip between them and the units keeps every NMOS
within 20 um of a tie (LU.b). Each device has its source on a Metal1 bar tied to the ring and its
gate contacted on a poly pad beside it. Gates and drains reach Metal2 tracks across the middle of
the channel, which leave the ring on the left and turn up on Metal1 to the row's lower channel.

`make rules` runs `ready-ramp check-array` on build/gds/osc_trim.gds. It passes when the layout
holds one row of 35 devices of the unit's size on one pitch (31 units and 2 dummies at each
end), a dummy stripe within 1 um beyond both ends of every column, and a closed ring of p+
diffusion around them. A missing or unreadable layout fails. The sign-off run plants four faults
in this array: the ring left out and the dummies left out (caught by the array check), two gate
contacts 0.14 um apart (caught by DRC) and the LSB unit's drain wire cut (caught by LVS).

The project writes no design-rule check of its own, because signoff runs the kit's whole DRC
deck. The array check is structural only: the ring and the dummies serve the array's matching,
and no rule of the deck asks for them.

## Running it

On a fresh machine with the tools of the chip image (ngspice, Magic, Netgen, KLayout,
signoff) and the kit under `PDK_ROOT`, you run the main job on osc32m with

    make install all

which installs the Python packages and the tool, writes the netlists, draws the layouts,
checks the trim array and runs the sign-off of what exists. It took 18 minutes on 2 cores
(1085 s under `taskset -c 0,1` at commit 5866037). You run the
tests with

    make install check

which compares the committed netlists with the design point, lints the calibration state
machine, draws the layouts, checks the trim array, and runs pytest, the trip and core benches with their report checks (`make
benches`), the device tables and the model check (`make compare`) and then the whole
`signoff run signoff/osc32m.toml` on what it has just built. It fails when any of them fails,
and took 32 minutes on 2 cores (1915 s for `make install check` under `taskset -c 0,1` at
commit af140cf, which added the cal bench and its tests, with simulations running on the
machine's other six cores). At commit 32222cd it took 1831 s, and the sign-off run's spec check
1233 s of it. The cal bench itself runs from signoff/characterise.toml, because its 35 runs
would add about 15 core-hours (runs/cal.md). At commit 26bccec, which added the model bench, the
whole `.ci/run` took 1779 s. At commit a98f0b0, with other simulations running
on the other six cores, it took 2330 s. `.ci/run` installs the system packages first and then runs the same
command.

| Step | Command | Output |
|---|---|---|
| Netlist | `ready-ramp netlist` | cells/*.spice from design/osc32m.json |
| Netlist check | `ready-ramp netlist --check` | fails when a committed netlist differs from the design point's |
| Layout | `ready-ramp layout` | build/gds/*.gds |
| Array check | `ready-ramp check-array` | fails when the trim array lacks its ring or a dummy |
| Sign-off | `signoff run signoff/osc32m.toml` | build/signoff/osc32m/report.json |

The design point design/osc32m.json holds the sizes of the plan's first budget, with the ramp
capacitor, NM0 and the trim unit's length moved against ngspice by `ready-ramp refine`;
`ready-ramp size` writes the other design points (see *Sizing tool*). Every section of a design point is checked before a file is written, and
`ready-ramp netlist` and `ready-ramp layout` write all their files or none. The netlists in
cells/ are generated from it and committed, so after you change the design point you run
`ready-ramp netlist` and commit cells/ with it. `ready-ramp SUBCOMMAND --help` says what each
step reads and writes, with the default of every option.

When a bench gives no figures, `make trip` and `make core` print what signoff printed and
then, for each such run, the first ngspice error line of its log with the deck's name. Note
that ngspice counts lines in run.sp, the deck as signoff wrote it under
build/signoff/osc32m.sim.BENCH/spec/, so the reader quotes that line too.

## Reading sign-off's output

`signoff run` prints one line for each check, then the figures, then its verdict.

| Line | Meaning |
|---|---|
| `PASS  drc  4 of 4 items passed` | every item of the check passed |
| `FAIL  drc ...` | an item failed that is not on the pending list |
| `OPEN  spec ...` | every failed item is on the pending list |
| `N/A   lef ...` | the check had nothing to judge, with the reason |
| `ERROR faults ...` | the check could not run or its outcome was not a clean catch |
| `fail ROW: ... [open: REASON]` | a failed item and the reason of its pending row |
| `note: ...` | what a check left out or estimated |

The last line is `SIGNOFF PASS`, `SIGNOFF OPEN` (exit 0, everything that failed is pending),
`SIGNOFF PARTIAL` (with `--only`), `SIGNOFF FAIL` (exit 1) or `SIGNOFF ERROR` (exit 2). Cell
areas in the figures are the bounding boxes of the drawn cells.

## osc32m at each corner

On its extracted cells osc32m runs at 28.84 MHz at tt, under the 30 MHz floor, so row freq_mid
fails (runs/cal.md).

These figures are of the whole osc32m on the schematic at mid-code 16, at each corner's own
temperature and supply, because the top cell has no layout yet. Run on 2026-12-25 on the
design that `ready-ramp refine` wrote.

| Corner | Frequency | Duty cycle | Supply current | Start-up | Drift, −40 to 125 °C and 1.08 to 1.32 V | Frequency and supply current at code 31 |
|---|---|---|---|---|---|---|
| tt | 32.27 MHz | 49.68 % | 36.0 uA | 1.08 us | 0.58 % | 36.82 MHz, 38.0 uA |
| slow_hot | 29.00 MHz | 49.57 % | 31.8 uA | 1.51 us | 1.21 % | 33.08 MHz, 33.6 uA |
| fast_cold | 35.95 MHz | 49.75 % | 40.3 uA | 0.89 us | 0.83 % | 40.88 MHz, 42.4 uA |
| sf_cap_wcs | 30.21 MHz | 49.72 % | 37.9 uA | 1.09 us | 0.62 % | 34.63 MHz, 40.1 uA |
| fs_cap_bcs | 34.64 MHz | 49.62 % | 34.4 uA | 1.10 us | 0.67 % | 39.34 MHz, 36.1 uA |
| Limit | 30 to 34 MHz at tt | 45 to 55 % | | 2 us (stretch) | 3 % | 80 uA |
| Run | runs/coverage.md | runs/coverage.md | runs/coverage.md | runs/coverage.md | runs/drift.md | runs/coverage.md |

osc32m also starts at the two crossings that the rows startup_slow_cold and startup_fast_hot
hold: in 1.04 us at ss, res wcs, −40 °C and 1.08 V, and in 1.47 us at ff, res bcs, 125 °C and
1.08 V (runs/raw/coverage_refined.txt, described in runs/coverage.md).

## Sizing tool

The tool predicts the oscillator from device tables before it sizes anything. `ready-ramp
tables` sweeps sg13_lv_nmos and sg13_lv_pmos over W, L, VGS, VDS and VSB at every corner of
the specification and at −40, 0, 27, 85 and 125 °C, one ngspice process and one model load a
corner, and caches the result under build/tables/ with the checksums of the kit's model files.
The model (readyramp/model.py) computes Vgs0, the ramp time, the comparator delay t_cmp, the
latch delay and the supply current branch by branch, and the headroom of the regulated-cascode
mirror from whichever form of Vds1 matches NM2's region. `ready-ramp compare` checks it
against the extracted cells at tt, slow_hot and fast_cold, and fails beyond 5 %. For the whole
oscillator the model also solves osc_ref, with R_ref from the kit's rppd model, and every
branch of osc_trim at DC, and it finds the trim mirror's knee by the same 1 % rule as the model
bench.

`ready-ramp size specs/NAME.toml` writes design/NAME.json from a target specification: the
frequency and its accuracy, the supply and temperature ranges, the trim bits, the largest step
and the calibration's step, the supply-current limit, the load on CLK and the designer's Ibias1
at mid-code. It scales the comparator's sources to that Ibias1, solves the ramp capacitor for
the target frequency at tt, places NM0's width where the model's frequency is flat from
−40 °C to 125 °C, chooses the trim's base leg under the calibration's step, checks the coverage
bounds, the mirror's knee against the PMOS diode at every corner and the supply current, and
writes the model's predictions at every corner with the margins (runs/sizing.md). A target
that no size meets is refused with the bound that it misses. specs/ holds three targets:
osc32m, osc32m_lp (3.5 uA, a smaller ramp capacitor) and osc32m_hc (7 uA, a larger one).

`ready-ramp refine design/NAME.json` then moves three sizes against ngspice on the schematic
netlists: the ramp capacitor's width, NM0's width and the trim unit's length, which sets I_lsb.
It runs scipy's least-squares search on three targets. The frequency at tt and mid-code must be
as high at −40 °C as at 125 °C, and each end within ±0.5 % of 27 °C. The two coverage margins
must be equal within 0.3 %, with f(16) at tt inside 30 to 34 MHz. The slow margin is that of
f(31) at slow_hot and sf_cap_wcs over 31.68 MHz and the fast margin that of f(0) at fast_cold and
fs_cap_bcs under 32.32 MHz, each after three sigma of the untrimmed frequency's mismatch is taken
off. The step at code 0 at sf_cap_wcs must reach the calibration's step less 0.01 %, because
nothing else widens the trim range that the mismatch eats into. The sigma comes from 30 seeds at
slow_hot and fast_cold, run at the start and again at the end, where the step at code 0 is also
measured at every corner. Each evaluation is one design point run at nine conditions, each in its
own run folder with one ngspice thread, side by side on a process pool. The derivatives come
from one step in each size, run together. The search is bounded by a count of evaluations
(`--evaluations`, 24 by default). A search that misses a target prints the target and by how much,
and leaves the design point as it was. The run report (runs/refine_NAME.md) holds every
evaluation's sizes and figures, and the model's frequency beside ngspice's at the start and at the
end.

| Step | Command | Output |
|---|---|---|
| Tables | `ready-ramp tables` | build/tables/CORNER.npz, about 2 minutes on 8 cores |
| Latch characterisation | `ready-ramp characterise-latch`, and with `--schematic` | design/osc_latch.timing.json and design/osc_latch.schematic.timing.json, committed |
| Model check | `ready-ramp compare` | the model against the trip, half and core benches |
| Size | `ready-ramp size specs/NAME.toml`, or `make size` for all three | design/NAME.json, committed, about 4 minutes a target; osc32m's goes to build/sized/osc32m.json |
| Other designs' netlists | `make designs` | build/designs/NAME/*.spice for the model bench |
| Refine | `ready-ramp refine design/NAME.json`, or `make refine` for osc32m | the design point and runs/refine_NAME.md, both committed, about 40 minutes on 7 cores |

`readyramp/corners.py` reduces per-corner figures to the worst one for each row of the
specification, the least margin for a bounded row and the largest value for a measured one.

## Benches

The benches in benches/ are plain ngspice decks that `signoff` runs on the extracted cells, or
on the schematics with `--schematic` while a cell has no layout. The whole osc32m has no layout
yet, so its benches run on the schematic.

| Bench | What it measures | Runs in |
|---|---|---|
| trip | Trip voltage of one half on a slow ramp (design review R1) | `make trip` |
| core | Two halves and the latch with bench currents: frequency, duty, current, simulation cost | `make core` |
| half, latch | One half's comparator delay and the latch's delays and charge, for the model | `make compare` |
| ref | Start-up, current, supply step, enable and READY of osc_ref, extracted | every sign-off run (row ref_ready) |
| ref_op | osc_ref's DC operating point started from either rail | every sign-off run (row ref_dc) |
| trim_step | Ibias1's settling after the MSB step both ways, and the supply current after EN falls, on the extracted osc_ref and osc_trim with both halves' sources | every sign-off run (rows trim_settle and trim_off) |
| osc | osc32m at mid-code: frequency, duty, current, start-up, stop and restart, also at two crossings | every sign-off run |
| drift | osc32m at mid-code over −40, 27 and 125 °C and 1.08 to 1.32 V, the first point 2.5 us after EN | every sign-off run |
| trim | osc32m over all 32 codes, each held 1 us or 2 us | `signoff sim signoff/characterise.toml trim` |
| mirror | DC currents of osc_ref and osc_trim at every code, with copies of the comparator's sources and NM0 | `signoff sim signoff/characterise.toml mirror` |
| gate_drain | NM0's gate capacitances in osc_cmc at its trip, against the tables' gate-drain coupling | `signoff sim signoff/characterise.toml gate_drain` |
| model | The model against ngspice on osc32m, osc32m_lp and osc32m_hc: frequency and supply current at code 16, and the trim mirror's 1 % knee at code 31 | every sign-off run (rows model_freq, model_idd, model_headroom) |
| cal | osc_cal through d_cosim on the extracted cells from EN: chosen code, its frequency error, final count, start-up and calibration time | `signoff sim signoff/characterise.toml cal` (rows cal and cal_mc) |
| bias | osc32m with every trim bit off and x LSB currents added, for the Illinois search | `ready-ramp illinois` |

The trim bench takes about 14 core-minutes a corner and the cal bench 23 to 29 core-minutes a
run, so both are declared in signoff/characterise.toml, which includes the sign-off
configuration, rather than in every sign-off run. Their rows stay on the pending list until
they fit. The cal bench needs the Verilator model that `make cal-model` builds.

## Calibration

rtl/osc_cal.v sets the trim code so that CLK runs at the target against a reference clock. After
EN rises it waits WAIT_START reference cycles, longer than the oscillator's start-up, and then
searches from the MSB down on short windows: a bit stays set when the count is at or below the
target, because a higher code gives a higher frequency. The code found is then measured on a long
window, with its neighbour on the side of the target, and with one code further only while that
neighbour's count stays on the same side. The code whose count lies nearest the target is kept,
clamped to 0 and 31. Every code step is followed by WAIT_STEP reference cycles for the trim to
settle, and the first window opens as soon as WAIT_START has passed, because the code is already
16. EN low stops the search and clears DONE, and EN high starts a whole calibration again.

Both edges of CLK are counted in the CLK domain, by a counter on the rising edges gated by the
window synchronised on rising edges and a counter on the falling edges gated by the window
synchronised on falling edges, so the count can be odd, as a count of both edges in one window
synchronised on one edge could not (design review R13). The sum
is handed to the reference domain with a request and acknowledge once both gates have closed. The
next code is set as soon as the count arrives, and the next window waits for the acknowledge to
fall as well as for WAIT_STEP.

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | Reference clock |
| rst_n | input | Asynchronous reset, low active |
| en | input | High starts a calibration; it is synchronised to ref_clk |
| clk | input | CLK of osc32m |
| trim[4:0] | output | Trim code, 16 until the search sets it |
| done | output | High once trim holds the result, until EN falls |
| count[15:0] | output | Edges counted at the result's code in a long window |

| Parameter | Default | Meaning |
|---|---|---|
| WAIT_START | 16 | Reference cycles after EN before the first window, 2 us at 8 MHz |
| WAIT_STEP | 8 | Reference cycles after every code step, 1 us at 8 MHz |
| SHORT_CYCLES, SHORT_TARGET | 13, 104 | Search window and its count at the target, 1.625 us at 8 MHz |
| LONG_CYCLES, LONG_TARGET | 50, 400 | Final window and its count at the target, 6.25 us at 8 MHz |
| COUNT_BITS, TIMER_BITS | 16, 20 | Widths of the counts and of the reference-cycle timer |

A target count is 2·f·W/f_ref for a window of W reference cycles, so it must come out as a whole
number for the reference that you use. The long window's 400 edges keep the counting error at
0.25 %, which with half of a 1.2 % step and 0.1 % for the simulator stays under 0.95 %. With the
defaults DONE rises 32.6 us after EN when two codes are measured on long windows, 24.8 us for one
and about 40 us for three (the cal bench on behavioural cells, tests/test_cal_bench.py), against
the plan's 22 us. WAIT_STEP of 1 us follows the trim testbench, where every code held 1 us passed
its settle check of 0.1 % (runs/coverage.md). After the step from code 15 to 16 on the extracted
cells at tt the period is within 0.11 % after 106 ns and within 0.02 % after 350 ns, so 3 cycles
would do at tt, but the Icarus case of design review R7 then chose code 15 (+0.65 %) over 14
(−0.56 %) on long counts of 402 and 398, which the tests refuse, so WAIT_STEP stays at 8
(runs/cal.md).

`make lint` runs `verilator --lint-only -Wall` on it, and tests/test_osc_cal.py runs the Icarus
testbench tests/osc_cal_tb.v against an oscillator that runs at a tabled frequency for each code.
The cases choose every code with 1.2 % steps, codes on both sides of the half-step with unequal
steps up to 1.5 %, codes at a decision edge with the long counts moved by one edge either way,
targets beyond codes 0 and 31, a CLK that starts 1.9 us after EN, an unrelated phase with EN
dropped during the search, and references of 1 MHz and 32.768 kHz. Each case checks the chosen
code against the code whose tabled frequency lies nearest the target, and one case fails when
every count is even. The sign-off run plants the fault cal_wrong_sense, which keeps a search bit
when the count lies above the target, and the same tests must fail.

### Continuous-bias reference

`ready-ramp illinois` finds, at each corner, the bias x in units of I_lsb at which osc32m runs at
exactly 32 MHz, as the reference that the calibrated code is judged against (design review R8).
The bias bench `benches/bias.sp` holds every trim bit off and draws x times the current of a copy
of one trim unit out of VB1. The copy sits on the array's own NG with its drain held at S1, so x
follows the reference's resistor corner as the array does. x is solved by the modified
false-position (Illinois) method of *Process and Temperature Compensation of CMOS Ring
Oscillators* (Section 3.1, Algorithm 3.1) in readyramp/search.py. The search starts from the
bracket 0 to 31 and widens it by 4 within −4 to 35. A point that does not oscillate counts as
0 Hz, a bias too low, except above the highest point that oscillates, where the high end steps
back. An x outside 0 to 31 is reported as out of trim range, and a root beyond −4 or 35 as out of
bounds. The search stops at 0.1 % in frequency or after 12 evaluations, and a bisection on the same
bench to the same tolerance, after at most 20, gives the cost to compare with. The calibrated code
must be one of the two codes that bracket x.

    make cal
    make illinois

`make illinois` reads the codes of `make cal` from build/signoff/osc32m.sim.cal, runs each
evaluation with `signoff sim signoff/characterise.toml bias` in its own folder under
build/illinois, and writes runs/illinois_osc32m.md. tests/test_search.py and
tests/test_illinois.py test the search and the command without ngspice. The corner runs take
about 2.5 core-minutes an evaluation and do not run in CI.

## Figures so far

The comparator cells are measured on their extracted netlists with bench bias currents, and
osc_ref and osc_trim on theirs where the row says so. Each report in runs/ gives its command,
and `make benches` repeats the tt runs of the comparator. Areas are bounding boxes.

| Figure | Value | Run |
|---|---|---|
| osc_cmc area | 870 um² | `signoff run signoff/osc32m.toml` |
| osc_latch area | 376 um² | `signoff run signoff/osc32m.toml` |
| osc_ref area | 3942 um² | `signoff run signoff/osc32m.toml` |
| osc_trim area | 6293 um² | `signoff run signoff/osc32m.toml` |
| Reference current into a trim-like load, five corners at 27 °C and 1.20 V | 2.09 uA to 2.40 uA, extracted | runs/ref.md |
| Reference current from 1.08 V to 1.32 V | within 0.07 % at every corner and temperature | runs/ref.md |
| Reference current sigma over 30 mismatch seeds | 1.60 % at slow_hot, 1.73 % at fast_cold | runs/ref.md |
| READY after EN, and the current then against its final value | 0.55 us to 1.14 us, within 0.97 % at every corner, temperature and supply, and 1.09 % at the crossings | runs/ref.md |
| Trim mirror gain over −40 to 125 °C and 1.08 to 1.32 V | within 1.54 % of its value at 27 °C and 1.20 V at every corner | runs/trim_mirror.md |
| MSB step sigma over 30 mismatch seeds | 0.077 LSB at tt, 0.064 at slow_hot, 0.093 at fast_cold | runs/trim_mirror.md |
| Ibias1 settling to 0.1 % after the MSB step, extracted | 116 ns to 143 ns, against the project's 100 ns, a miss | runs/trim_mirror.md |
| Supply under 1 % of its running value after EN falls, extracted | 26 ns to 76 ns | runs/trim_mirror.md |
| Trip voltage at code 16, tt, 1.20 V | 0.342 V | `make trip` on the refined osc_cmc, 2026-12-25 |
| Largest supply deviation of the trip at tt, 1.08 V to 1.32 V | 0.51 % | `make trip` on the refined osc_cmc, 2026-12-25 |
| Core frequency at mid-code currents, tt | 31.76 MHz | `make core` on the refined cells, 2026-12-25 |
| Core duty cycle, tt | 49.47 % | `make core` on the refined cells, 2026-12-25 |
| Core supply current, tt | 20.5 uA | `make core` on the refined cells, 2026-12-25 |
| Simulation cost of the core, 0.05 ns step | 0.079 simulated us per core-second with 7 other runs on the machine; 0.113 alone on the first design | `make core`, runs/core.md |
| Core frequency sigma over 30 mismatch seeds | 0.62 % at slow_hot, 0.73 % at fast_cold | runs/core_mismatch.md |
| t_cmp at tt | 2.46 ns, 14 % of the half period | runs/half.md |
| Latch release delay at tt | 0.50 ns and 0.58 ns for the two toggles | runs/latch.md |
| Model error, worst of tt, slow_hot and fast_cold, cells extracted with wire resistance | Vgs0 0.01 %, t_cmp 1.51 %, half period 1.90 %, current 2.94 % | runs/model.md |
| Table build, five corners | 152 s on 8 cores | runs/tables.md |
| Model against ngspice on three sized designs at tt, slow_hot and fast_cold, schematic | frequency within 1.60 %, supply current within 0.58 %, mirror knee within 1.65 % | runs/model.md, `signoff sim signoff/osc32m.toml model` |
| Model bench cost | 7.5 core-minutes for the three corners | runs/model.md |
| Size step | osc32m_lp: 8.04 um ramp capacitor, NM0 3.30 um; osc32m_hc: 15.86 um, NM0 6.30 um; osc32m: 9.75 um, NM0 4.10 um | runs/sizing.md |
| Refine step on osc32m | ramp capacitor 9.84 to 9.89 um, NM0 4.6 to 4.52 um, trim unit 32 to 30.78 um long, in 5 evaluations, 158 core-minutes with the mismatch runs | runs/refine_osc32m.md |
| Temperature slope at tt after the refine step, refine's runs | +0.14 % at −40 °C and +0.15 % at 125 °C against 27 °C | runs/refine_osc32m.md |
| Step at code 0 after the refine step, refine's runs | 1.085 % to 1.197 % over the five corners, most at sf_cap_wcs | runs/refine_osc32m.md |
| osc32m on the schematic at tt, code 16 | 32.27 MHz, 49.68 % duty, 36.0 uA, start-up 1.08 us | runs/coverage.md |
| Trim range on the schematic at tt, osc bench | 27.33 MHz to 36.82 MHz | runs/coverage.md |
| Coverage on the schematic without mismatch | f(31) 4.4 % above 31.68 MHz at slow_hot, f(0) 5.3 % below 32.32 MHz at fast_cold | runs/coverage.md |
| Untrimmed frequency sigma at code 16 over 30 mismatch seeds, whole osc32m on the schematic | 1.377 % at slow_hot, 1.795 % at fast_cold, against 0.7 %, a miss | runs/refine_osc32m.md, runs/mismatch.md |
| Coverage with three sigma of that spread taken off | f(31) at slow_hot 0.11 % above 31.68 MHz; f(0) at fast_cold 0.19 % below 32.32 MHz | runs/coverage.md |
| Drift on the schematic | 0.58 % to 1.21 % over the corners, against 3 % | runs/drift.md |
| Trim unit, 0.5 um by 30.78 um | MSB step spread 0.097 LSB at fast_cold, the worst corner, against 0.1 LSB | runs/trim_unit.md |
| osc32m on its extracted cells at tt, code 16 | 28.84 MHz, 10.6 % under the schematic | `make cal-check CODE=28`, runs/cal.md |
| Calibration on the extracted cells, cal bench | +0.120 % at tt, −0.093 % at fast_cold, −0.000 % at fs_cap_bcs; code 31 and −2.59 % at sf_cap_wcs, −8.57 % at slow_hot, a miss, and failing also at ss, res wcs, −40 °C and 1.08 V, where code 31 stays more than 1 % under 32 MHz (−6.01 %) | runs/cal.md |
| Calibration over the 30 mismatch samples at tt | −0.950 % to +0.445 % in 29 samples; sample 8 fails at code 31, −1.60 % | runs/cal.md |
| Cal bench cost at a 0.1 ns step with KLU | 22 to 29 core-minutes a run | runs/cal.md |
| Continuous-bias x at 32 MHz | 27.54 at tt, 14.93 at fast_cold, 20.67 at fs_cap_bcs, 33.71 at sf_cap_wcs, past 35 at slow_hot; 3 or 4 Illinois evaluations against 7 to 10 for bisection | runs/illinois_osc32m.md |

The core bench feeds the extracted halves and latch from bench currents, not from osc_trim,
so its frequency is not the oscillator's. The core bench's figures are of the refined cells;
runs/core.md describes the bench on the first design.

## Sign-off

`signoff` is a tool that this project needs. It is installed with the chip image and is not
part of this repository. It runs the kit's DRC deck, Magic and Netgen for LVS and extraction
with wire resistance and capacitance, the benches over the specification's corners, and the
faults planted in copies of the project. Only a run whose last line is `SIGNOFF PASS` is
signed off. signoff/pending holds every row of the specification that is not met yet and
every part that is not built yet, and `.ci/run` prints it.

The specification is the locked file signoff/osc32m.limits.toml. While developing, you
refresh it with `make lock`.

## Packages

The Python packages are numpy, scipy, pandas, pytest and klayout, all installed from PyPI
into the interpreter that runs the flow (`PYTHON`, python3 by default). ngspice, Magic,
Netgen and the KLayout application come with the chip image.
