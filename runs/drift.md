# Drift on the schematic

The drift row compares the mid-code frequency at −40, 27 and 125 °C and 1.08, 1.20 and 1.32 V
with the frequency at 27 °C and 1.20 V, at each corner's process, and allows 3 %. The testbench
benches/drift.sp runs the whole osc32m schematic once at each temperature and steps the supply
inside that run: 1.08 V until 2.0 us, 1.20 V until 2.8 us, then 1.32 V. It measures 10 periods
after 1.55 us of start-up and 0.38 us after each step, and the post script
benches/drift_post.py takes the largest departure. A window whose first edge comes more than
100 ns after it opens means that the oscillator was not yet running at that supply, and the post
script then fails the run rather than report a frequency that mixes two supplies. The low and
high supplies are min(vdd, 1.08 V) and max(vdd, 1.32 V), so the sweep also holds the corner's
own supply.

## Running it

    signoff sim signoff/osc32m.toml drift --schematic --out runs/raw/drift > runs/raw/drift.txt

The maximum step is 0.1 ns. Run at tt with `--at maxstep=0.05n`, the frequency at 27 °C and
1.20 V moved from 31.590 MHz to 31.593 MHz (0.01 %) and the drift from 8.92 % to 8.97 %.

## Results

Run on 2026-12-24 on the schematic netlists, which took 4 minutes and 16 core-minutes for the
five corners:

| Corner | f(27 °C, 1.20 V) | Drift | Worst point |
|---|---|---|---|
| tt | 31.59 MHz | 8.92 % | 125 °C, 1.08 V |
| slow_hot | 29.50 MHz | not measured | the oscillator had not started 1.55 us after EN at −40 °C and 1.08 V |
| fast_cold | 33.88 MHz | 13.70 % | 125 °C, 1.08 V |
| sf_cap_wcs | 29.83 MHz | 7.36 % | 125 °C, 1.08 V |
| fs_cap_bcs | 33.66 MHz | 11.65 % | 125 °C, 1.08 V |

At tt the nine frequencies were:

| | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| −40 °C | 32.29 MHz | 32.78 MHz | 33.12 MHz |
| 27 °C | 31.19 MHz | 31.59 MHz | 31.83 MHz |
| 125 °C | 28.77 MHz | 29.12 MHz | 29.32 MHz |

The design misses the 3 % limit by a factor of three to four. The frequency falls by 7.8 % from
27 °C to 125 °C at 1.20 V, where the plan's budget expects about 2 %. Two of the causes are
known: the comparator and latch delays take 17.6 % of the half period at tt on the extracted
core (miss:delay_share) against the 6 % that the budget assumes, and they grow when hot, and the
trim mirror sits in weak inversion. The rest was not separated. The supply moves the frequency
by −1.3 % and +0.8 % at 27 °C.

At slow_hot the first window at −40 °C and 1.08 V opened before the oscillator was running. A
run with more start-up time is needed to tell how late it starts there, and whether it starts.

## With the redrawn reference

osc_ref was redrawn (*Bias reference*), so that the oscillator starts at −40 °C and 1.08 V at
slow_hot too. The same command on the schematic netlists of commit 83d6a72 gave, on 2026-12-24:

| Corner | f(27 °C, 1.20 V) | Drift | Worst point |
|---|---|---|---|
| tt | 32.15 MHz | 8.97 % | 125 °C, 1.08 V |
| slow_hot | 30.26 MHz | 7.04 % | 125 °C, 1.08 V |
| fast_cold | 34.32 MHz | 13.93 % | 125 °C, 1.08 V |
| sf_cap_wcs | 30.39 MHz | 7.18 % | 125 °C, 1.08 V |
| fs_cap_bcs | 34.17 MHz | 11.59 % | 125 °C, 1.08 V |

Frequencies in MHz:

| Corner | −40 °C, 1.08 V | −40 °C, 1.32 V | 27 °C, 1.08 V | 27 °C, 1.32 V | 125 °C, 1.08 V | 125 °C, 1.32 V |
|---|---|---|---|---|---|---|
| tt | 33.15 | 33.57 | 31.92 | 32.31 | 29.27 | 29.64 |
| slow_hot | 31.25 | 31.65 | 29.99 | 30.44 | 28.13 | 28.56 |
| fast_cold | 35.48 | 35.84 | 34.10 | 34.40 | 29.54 | 29.86 |
| sf_cap_wcs | 31.29 | 31.68 | 30.20 | 30.50 | 28.20 | 28.51 |
| fs_cap_bcs | 35.28 | 35.77 | 33.92 | 34.35 | 30.21 | 30.63 |

The reference no longer moves with the supply (at most 0.15 %), yet the frequency still moves by
−0.6 % to −0.9 % from 1.20 V to 1.08 V at 27 °C, so the supply term lies in the trim mirror and the core.
The temperature term is unchanged: from 27 °C to 125 °C at 1.20 V the frequency falls by 5.9 % to 13.1 %,
because the reference current falls with MR's gate-source voltage and the trim mirror loses
gain when its legs leave saturation. The mirror testbench at 125 °C (`signoff sim
signoff/characterise.toml mirror --schematic --corner tt,fast_cold --at temp=125`) puts S1 at
0.153 V at tt and 0.111 V at fast_cold, and the gain from the reference current to Ibias1 then
falls by 5.0 % and 12.4 % from its value at 27 °C.
