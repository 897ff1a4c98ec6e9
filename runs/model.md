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
| t_cmp | Q slewing from its resting level under NM0's growing excess current, until OUT passes VDD/2. RAMP, Q and OUT are solved together with their couplings (NM0's gate-drain overlap and the extracted Q-RAMP wiring, the inverter's overlaps and the extracted Q-OUT wiring). The Q capacitance follows Q, because the Ibias2 source moves from triode into saturation as Q falls. |
| Latch delay | the mean of the two release delays of the one-time latch characterisation (design/osc_latch.timing.json) |
| Current | Ibias1 of both halves, Ibias2 while NM0 conducts and while Q recharges, the output inverters' crowbar and load charge, and the latch's charge per toggle |

The simulated figures come from the trip bench (Vgs0, at a quasi-static ramp), the half bench
(t_cmp from the ramp passing the trip voltage to OUT at VDD/2) and the core bench (the half
period as 1/(2f), and the core's supply current). The model takes each bench's own bias
diodes, because the kit's devices do not scale exactly with W: the trip and half benches feed
the Ibias2 source from a w=4u l=2u diode at 10 uA, the core bench feeds both sources from one
w=2u l=2u diode at 5 uA.

## Running it

    make tables extracted
    python3 -m readyramp.cli compare > runs/raw/model_compare.txt

`ready-ramp compare` runs the three benches through `signoff sim` on the extracted cells at
each corner, predicts the same figures, and exits with 1 when a figure is more than 5 % off.
`make check` runs it in CI.

## Results

Run on 2026-12-24 with the commands above, with the model and tables described here (device
tables with a width axis, latch timing of 2026-12-24), on cells extracted with wire resistance
(parasitics "rc"):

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

Every figure is within the 5 % limit at every corner. The goal of 2 % is met by Vgs0 and the
half period everywhere, and missed by t_cmp at slow_hot (−3.8 %) and by the current at
slow_hot (−3.1 %).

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
simulated figures.

| Step | tt t_cmp | slow_hot t_cmp | fast_cold t_cmp | Worst half period |
|---|---|---|---|---|
| First model | −33 % | −25 % | −35 % | −4.0 % |
| RAMP-Q coupling and the OUT node | −1.2 % | +10.9 % | −5.7 % | +4.0 % |
| Q capacitance that follows Q | −4.9 % | −7.2 % | −3.1 % | +1.2 % |
| Width axis in the tables | −4.1 % | −6.0 % | −2.5 % | −1.1 % |
| Each bench's own bias diodes | −5.2 % | −7.0 % | −3.8 % | −1.1 % |
| Q-OUT coupling of the inverter | −1.6 % | −3.6 % | +0.3 % | −0.6 % |

The width axis and the bench diodes together took Vgs0 from +1.4 % to −0.01 %.

## Not compared yet

The mirror headroom (model_headroom) has no bench, because the regulated-cascode mirror is not
drawn yet. The cascode forms are tested against closed-form cases in tests/test_model.py
only. The specification's model rows compare three sized designs on the top cell, which does
not exist yet, so those rows stay pending.
