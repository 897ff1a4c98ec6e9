# Model against the extracted core

The sizing model predicts each half period of osc32m from the device tables as the ramp time
to Vgs0, the comparator delay t_cmp and the latch delay, and the supply current branch by
branch. This run compares it with ngspice on the drawn and extracted osc_cmc and osc_latch at
tt, slow_hot and fast_cold, the corners of the specification's model rows.

## What the model computes

| Figure | Model |
|---|---|
| Vgs0 | NM0's gate voltage at the Ibias2 source's current, both from the tables, with Q at the output inverter's threshold Vinv (the inverter table at the corner's supply) |
| Ramp time | the integral of C(V)/I(V) from 0 V, with the cap_cmim value of the kit's corner, the extracted ramp wiring, NM0's gate, the Ibias1 source's drain and the reset switch's drain, and the Ibias1 source's current at its own drain voltage |
| t_cmp | Q slewing from its resting level under NM0's growing excess current, until OUT passes VDD/2. RAMP, Q and OUT are solved together with their couplings (NM0's gate-drain capacitance near the trip and the extracted Q-RAMP wiring, the inverter's gate-drain capacitances at its threshold and the extracted Q-OUT wiring), each gate-drain capacitance being the tables' overlap plus channel part. The Q capacitance follows Q, because the Ibias2 source moves from triode into saturation as Q falls. |
| Latch delay | the mean of the two release delays of the one-time latch characterisation (design/osc_latch.timing.json) |
| Current | Ibias1 of both halves, Ibias2 while NM0 conducts and while Q recharges, the output inverters' crowbar charge and the charge of the whole OUT node, and the latch's charge per toggle |

The simulated figures come from the trip bench (Vgs0, at a quasi-static ramp), the half bench
(t_cmp from the ramp passing the trip voltage to OUT at VDD/2) and the core bench (the half
period as 1/(2f), and the core's supply current). The model takes each bench's own bias
diodes, because the kit's devices do not scale exactly with W: the trip and half benches feed
the Ibias1 source from a w=16u l=4u diode at 5 uA and the Ibias2 source from a w=4u l=2u diode
at 10 uA; the core bench feeds the Ibias1 sources from a w=16u l=4u diode and the Ibias2
sources from a w=2u l=2u diode, each at 5 uA.

## Running it

    make tables extracted
    python3 -m readyramp.cli compare > runs/raw/model_compare.txt

`ready-ramp compare` runs the three benches through `signoff sim` on the extracted cells at
each corner, predicts the same figures, and exits with 1 when a figure is more than 5 % off.
`make check` runs it in CI.

## Results

Run on 2026-12-24 with the commands above on the redrawn core of *Drift and mismatch* (NM0
w=4.6u l=1u in two fingers, the Ibias1 source w=16u l=4u in four fingers like the trim's diode
that it copies, the ramp capacitor 9.84 um by 10 um), with device tables of format 5 and the
latch timing of 2026-12-24, on cells extracted with wire resistance (parasitics "rc"). The
model reads every device of a row at the width of one of its fingers:

| Corner | Figure | Model | ngspice | Error |
|---|---|---|---|---|
| tt | Vgs0 | 0.3402 V | 0.3402 V | −0.00 % |
| tt | t_cmp | 2.501 ns | 2.502 ns | −0.08 % |
| tt | Half period | 15.92 ns | 15.65 ns | +1.75 % |
| tt | Core supply current | 20.79 uA | 20.53 uA | +1.27 % |
| slow_hot | Vgs0 | 0.3429 V | 0.3429 V | −0.01 % |
| slow_hot | t_cmp | 2.819 ns | 2.862 ns | −1.51 % |
| slow_hot | Half period | 16.76 ns | 16.45 ns | +1.90 % |
| slow_hot | Core supply current | 19.90 uA | 20.08 uA | −0.89 % |
| fast_cold | Vgs0 | 0.3224 V | 0.3224 V | +0.00 % |
| fast_cold | t_cmp | 2.293 ns | 2.272 ns | +0.96 % |
| fast_cold | Half period | 14.75 ns | 14.52 ns | +1.65 % |
| fast_cold | Core supply current | 23.18 uA | 22.52 uA | +2.94 % |

Every figure is within the 5 % limit at every corner. The goal of 2 % is met by Vgs0, t_cmp
and the half period everywhere, and missed by the current at fast_cold (+2.9 %).

The same run with NM0 and the Ibias1 source drawn as single fingers (and single-finger bench
diodes) gave t_cmp within 2.9 %, the half period within 0.4 % and the current within 3.3 %.
On the schematic, the single fingers moved f(16) at tt from 32.34 MHz to 30.63 MHz (drift
bench at 27 °C and 1.20 V, on the cells of commits 3247469 and ac1557a), because the kit's devices carry a different current per width at
2.3 um and 4 um than at 4.6 um and 16 um, and a source that is not drawn like its diode
copies it with that error. The design keeps the fingers.

### The gate-drain capacitances

The model first took each gate-drain coupling as half the gate capacitance with the channel
off. With NM0 at w=2u this came out close, with t_cmp within 3.8 % (the earlier run below). With
NM0 at w=4.6u the same model was 9.2 %, 6.6 % and 11.8 % long in t_cmp at tt, slow_hot and
fast_cold, and 5.1 % short in current at slow_hot. The gate_drain bench holds osc_cmc's NM0
with Q at 0.6 V and reads its operating point; run at tt on the schematic with

    signoff sim signoff/characterise.toml gate_drain --corner tt --schematic

it gave a gate capacitance of 11.30 fF with RAMP at 0 V, of which the gate-drain part was the
2.14 fF overlap and 0.01 aF of channel; with RAMP at 0.33 V the overlap was 2.25 fF and the
channel part 0.02 fF. Half the off gate capacitance, 5.7 fF, is mostly the
gate-to-bulk charge and no gate-drain coupling. The tables now also hold cgd_w, the PSP
channel part plus the overlap, and the model reads it at the trip for NM0 and at the
threshold for the inverter. The current also lacked the charge of the OUT node beyond its
wiring, the inverter drains and the latch's input gates, which the inverter's PMOS draws
once a period. The table above is the run with both changes.

### Earlier run, with NM0 at w=2u

Run on 2026-12-24, with device tables with a width axis and the latch timing of 2026-12-24, on
the core of the issue-9 design point (NM0 w=2u l=1u, both sources w=2u l=2u or w=4u l=2u, one
w=2u l=2u diode in the core bench):

| Corner | Figure | Model | ngspice | Error |
|---|---|---|---|---|
| tt | Vgs0 | 0.4118 V | 0.4119 V | −0.02 % |
| tt | t_cmp | 2.423 ns | 2.470 ns | −1.87 % |
| tt | Half period | 16.97 ns | 17.07 ns | −0.62 % |
| tt | Core supply current | 19.05 uA | 19.37 uA | −1.64 % |
| slow_hot | Vgs0 | 0.4380 V | 0.4381 V | −0.02 % |
| slow_hot | t_cmp | 2.740 ns | 2.848 ns | −3.77 % |
| slow_hot | Half period | 18.55 ns | 18.67 ns | −0.62 % |
| slow_hot | Core supply current | 18.18 uA | 18.76 uA | −3.08 % |
| fast_cold | Vgs0 | 0.3799 V | 0.3800 V | −0.03 % |
| fast_cold | t_cmp | 2.222 ns | 2.223 ns | −0.05 % |
| fast_cold | Half period | 15.43 ns | 15.51 ns | −0.52 % |
| fast_cold | Core supply current | 21.16 uA | 21.19 uA | −0.18 % |

With wire resistance, Magic splits each net into pieces, named NET__* apart from the one
that carries the net's own name, and hangs the wiring capacitors on the pieces. The model
first read only the capacitors of the pieces named Q, RAMP and OUT, and its t_cmp came out
29.7 % to 32.2 % short. It now adds every piece's wiring capacitance to its net and drops
capacitors between two pieces of one net (`tests/test_model.py`, a hand sum over
tests/cases/extracted_rc_small.spice). The earlier run on cells extracted without wire
resistance (parasitics "c") gave the same model figures, with ngspice's t_cmp at 2.462 ns,
2.841 ns and 2.215 ns and its half period at 17.07 ns, 18.66 ns and 15.51 ns, so the wire
resistance moves the simulated figures by under 0.3 %.

## How the model got there

The first model, with W = 1 um tables, a fixed Q capacitance and no couplings, was 25 % to 35 %
short in t_cmp and up to 4 % off in the half period. Each step below was run with the same
simulated figures, up to the redrawn core, whose steps were run against its own.

| Step | tt t_cmp | slow_hot t_cmp | fast_cold t_cmp | Worst half period |
|---|---|---|---|---|
| First model | −33 % | −25 % | −35 % | −4.0 % |
| RAMP-Q coupling and the OUT node | −1.2 % | +10.9 % | −5.7 % | +4.0 % |
| Q capacitance that follows Q | −4.9 % | −7.2 % | −3.1 % | +1.2 % |
| Width axis in the tables | −4.1 % | −6.0 % | −2.5 % | −1.1 % |
| Each bench's own bias diodes | −5.2 % | −7.0 % | −3.8 % | −1.1 % |
| Q-OUT coupling of the inverter | −1.6 % | −3.6 % | +0.3 % | −0.6 % |
| Redrawn core (NM0 w=4.6u, single fingers), same model | +9.2 % | +6.6 % | +11.8 % | +2.3 % |
| Gate-drain capacitances from the tables, whole OUT charge | −1.4 % | −2.9 % | −0.3 % | +0.4 % |
| NM0 and the Ibias1 source in fingers, read per finger | −0.1 % | −1.5 % | +1.0 % | +1.9 % |

The width axis and the bench diodes together took Vgs0 from +1.4 % to −0.01 %.

## Not compared yet

The mirror headroom (model_headroom) has no bench. The model describes the thesis's
regulated-cascode mirror, and the drawn trim mirror biases its cascode from a replica instead
(*Trim mirror*), so the model's knee does not describe it yet. The cascode forms are tested against closed-form cases in tests/test_model.py
only. The specification's model rows compare three sized designs on the top cell, which does
not exist yet, so those rows stay pending.

## Model bench on three sized designs

The model rows of the specification compare the model of the whole oscillator (runs/sizing.md)
with ngspice on three designs: osc32m as committed, and osc32m_lp and osc32m_hc as the size
step wrote them. The bench benches/model.py runs under signoff at tt, slow_hot and fast_cold.
For each design it first takes the model's own prediction for the design point's sizes, then
runs two ngspice decks with one thread:

- a transient of osc32m at code 16 with 20 fF on CLK, EN rising at 50 ns and a 0.1 ns maximum
  step, from which the frequency and the mean supply current come over the last 24 periods
  before 3 us. Periods that differ by more than 0.3 % from their mean fail the run as not
  settled.
- a DC sweep of VB1 from 0 V to VDD at code 31 on two copies of osc_trim, one fed from osc_ref and
  one with VP at VDD. Each forcing source carries the PMOS diode's current less what its mirror
  sinks, so the mirror's own current is minus their sum. The diode's voltage is where the
  running copy's source carries nothing, and the knee is where the mirror's current falls 1 %
  below its value there, the same rule as the model's.

It prints each design's figures and `freq_err_pct`, `idd_err_pct` and `headroom_err_pct`, the
magnitude of predicted over simulated less one. osc32m is simulated on the netlist that
signoff gives, which is the schematic while the top cell is not drawn. The model then takes the
schematic latch's timing and no wiring, and takes the extracted latch and the cells' wiring
once signoff gives extracted cells. osc32m_lp and osc32m_hc are simulated on their schematic
netlists, which `make designs` writes into build/designs/.

### Running it

    make tables designs
    signoff sim signoff/osc32m.toml model --corner tt,slow_hot,fast_cold -j 3 --out build/signoff/osc32m.sim.model > runs/raw/model_bench.txt

### Results

Run on 2026-12-25 with the commands above on the schematic netlists of the three designs. It
took 2 minutes 38 seconds with three corners at once, 7.5 core-minutes (7 min 13 s of user
time and 19 s of system time):

| Corner | Design | Frequency, model / ngspice | Supply current, model / ngspice | Knee, model / ngspice |
|---|---|---|---|---|
| tt | osc32m | 32.255 / 32.319 MHz (−0.20 %) | 36.00 / 36.00 uA (−0.00 %) | 0.2891 / 0.2844 V (+1.65 %) |
| tt | osc32m_lp | 32.002 / 31.542 MHz (+1.46 %) | 33.62 / 33.57 uA (+0.16 %) | same mirror |
| tt | osc32m_hc | 32.005 / 32.390 MHz (−1.19 %) | 43.07 / 43.14 uA (−0.16 %) | same mirror |
| slow_hot | osc32m | 28.986 / 29.072 MHz (−0.30 %) | 31.73 / 31.79 uA (−0.19 %) | 0.2793 / 0.2759 V (+1.23 %) |
| slow_hot | osc32m_lp | 28.598 / 28.220 MHz (+1.34 %) | 29.49 / 29.54 uA (−0.16 %) | same mirror |
| slow_hot | osc32m_hc | 28.580 / 28.979 MHz (−1.38 %) | 38.22 / 38.45 uA (−0.58 %) | same mirror |
| fast_cold | osc32m | 36.013 / 36.022 MHz (−0.03 %) | 40.37 / 40.45 uA (−0.20 %) | 0.2849 / 0.2817 V (+1.16 %) |
| fast_cold | osc32m_lp | 35.888 / 35.322 MHz (+1.60 %) | 37.90 / 38.10 uA (−0.55 %) | same mirror |
| fast_cold | osc32m_hc | 35.877 / 36.234 MHz (−0.99 %) | 47.83 / 47.68 uA (+0.31 %) | same mirror |

Every figure is within the 5 % of the model rows: the frequency within 1.60 %, the supply
current within 0.58 % and the knee within 1.65 %. The three designs share osc_ref and
osc_trim, so their knees are the same. The diode's voltage agreed within 0.1 mV everywhere.
The frequency error follows the design: the model is 1.3 % to 1.6 % fast on the smaller
osc32m_lp and 1.0 % to 1.4 % slow on the larger osc32m_hc, so the size step's frequency is
that far from its target on the schematic. The rows stay pending only because osc32m has no
layout yet.

Each kind of figure was checked once against a second simulation:

- **Frequency and supply current.** The osc bench on the same schematic gave 32.32, 29.07 and
  36.00 MHz and 35.9, 31.8 and 40.1 uA at tt, slow_hot and fast_cold (runs/coverage.md), against
  the model bench's 32.32, 29.07 and 36.02 MHz and 36.0, 31.8 and 40.4 uA.
- **Knee.** An ngspice operating point of osc_ref and osc_trim at code 31 at tt with VB1 held
  at the bench's diode voltage (0.6926 V) and at its knee (0.2844 V) gave NK1 drain currents of
  5.0435 uA and 4.9930 uA, 1.00 % apart, and at the diode voltage the forcing source carried
  0.8 nA.

The readers of the bench (periods, supply charge, diode voltage and knee, and the files that
ngspice writes) are tested against synthetic waveforms and sweeps in
tests/test_model_bench.py.

### After the refine step

The refine step changed osc32m's ramp capacitor, NM0 and trim unit (runs/sizing.md). The same
bench with `--schematic` on 2026-12-25, output in runs/raw/model_refined.txt, gave for osc32m:

| Corner | Frequency, model / ngspice | Supply current, model / ngspice | Knee, model / ngspice |
|---|---|---|---|
| tt | 32.209 / 32.266 MHz (−0.18 %) | 36.07 / 36.09 uA (−0.05 %) | 0.2888 / 0.2841 V (+1.65 %) |
| slow_hot | 28.916 / 29.017 MHz (−0.35 %) | 31.79 / 31.86 uA (−0.23 %) | 0.2789 / 0.2757 V (+1.16 %) |
| fast_cold | 35.981 / 35.980 MHz (+0.00 %) | 40.44 / 40.41 uA (+0.06 %) | 0.2847 / 0.2815 V (+1.14 %) |

osc32m_lp and osc32m_hc are unchanged, so the worst errors over the three designs stay 1.603 %,
0.583 % and 1.655 %. The osc bench on the refined schematic gave 32.269, 28.996 and 35.947 MHz
(runs/coverage.md), within 0.1 % of this bench's frequencies.
