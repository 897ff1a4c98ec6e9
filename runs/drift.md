# Drift on the schematic

The drift row compares the mid-code frequency at −40, 27 and 125 °C and 1.08, 1.20 and 1.32 V
with the frequency at 27 °C and 1.20 V, at each corner's process, and allows 3 %. The testbench
benches/drift.sp runs the whole osc32m schematic once at each temperature and steps the supply
inside that run: 1.08 V until 3.0 us, 1.20 V until 3.8 us, then 1.32 V. It measures 10 periods
from 2.55 us, 2.5 us after EN, and from 0.38 us after each step, and the post script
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

The results below are the history of the design; the figures of the current design are the
last section's. Run on 2026-12-24 on the schematic netlists of the first reference, with
the supply steps at 2.0 us and 2.8 us and the first window at 1.55 us, which took 4 minutes and 16 core-minutes for the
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

## With the cascoded trim mirror and NM0 widened

Two changes of *Drift and mismatch* took the drift under the limit. The trim mirror's legs
now hold their drains at NG through a cascode biased from a replica (see *Trim mirror*), so
the gain from the reference current to Ibias1 stays within 1.3 % of its value at 27 °C and
1.20 V over every corner, temperature and supply, where it fell by up to 12.4 % before. NM0
went from 2 um to 4.6 um at 1 um length, which lowers its current density against MR's and
with it the temperature slope of Vgs0, until the falling reference current and the falling
Vgs0 cancel in Ibias1/Vgs0 at tt. The ramp capacitor went from 10 um to 9.84 um wide to put
f(16) at tt where both coverage margins are alike (*Trim coverage on the schematic*).

The first window of the drift testbench now opens 2.5 us after EN rather than 1.5 us: with
the gentler start-up of osc_ref (design review B7) the oscillator reaches 1 % of its settled
period only after 1.55 us at slow_hot, and the 1.5 us window had read every corner's
125 °C, 1.08 V point up to 0.4 % low while it was still settling. The supply steps and the
other two windows moved by 1 us with it. Run on 2026-12-24 with

    signoff sim signoff/osc32m.toml drift --schematic -j 5 --out runs/raw/drift > runs/raw/drift.txt

on the schematic netlists of the working tree after commit 2d17368, the design that the next
commit holds (5 runs, each about 5 minutes on one core):

| Corner | f(27 °C, 1.20 V) | Drift | Worst point |
|---|---|---|---|
| tt | 32.34 MHz | 0.66 % | −40 °C, 1.08 V |
| slow_hot | 29.35 MHz | 1.12 % | −40 °C, 1.32 V |
| fast_cold | 36.08 MHz | 1.10 % | 125 °C, 1.20 V |
| sf_cap_wcs | 30.30 MHz | 0.64 % | −40 °C, 1.08 V |
| fs_cap_bcs | 34.78 MHz | 0.79 % | −40 °C, 1.08 V |

Every corner is within the 3 % limit. The project's goal of ±1 % is met at tt, sf_cap_wcs and
fs_cap_bcs, and missed at slow_hot (1.12 %) and fast_cold (1.10 %). All nine points, in MHz:

| Corner | −40 °C, 1.08 V | −40 °C, 1.20 V | −40 °C, 1.32 V | 27 °C, 1.08 V | 27 °C, 1.20 V | 27 °C, 1.32 V | 125 °C, 1.08 V | 125 °C, 1.20 V | 125 °C, 1.32 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32.124 | 32.335 | 32.501 | 32.173 | 32.337 | 32.420 | 32.367 | 32.485 | 32.472 |
| slow_hot | 29.242 | 29.508 | 29.674 | 29.079 | 29.346 | 29.476 | 29.071 | 29.263 | 29.300 |
| fast_cold | 35.769 | 35.906 | 36.032 | 35.980 | 36.079 | 36.137 | 36.391 | 36.476 | 36.431 |
| sf_cap_wcs | 30.106 | 30.319 | 30.422 | 30.124 | 30.299 | 30.388 | 30.314 | 30.400 | 30.397 |
| fs_cap_bcs | 34.504 | 34.711 | 34.882 | 34.512 | 34.779 | 34.829 | 34.640 | 34.786 | 34.798 |

From 1.08 V to 1.32 V the frequency rises by 0.1 % to 1.5 % at each temperature, most at
slow_hot and −40 °C. At 1.20 V the temperature moves it by at most 0.46 % at tt, 0.55 % at
slow_hot and 1.10 % at fast_cold. At fast_cold the frequency rises with temperature and at
slow_hot it falls, so one density ratio cannot null both process corners; it is set for tt.
The supply term lies in the trim mirror's PMOS diodes and sources, whose drain voltages follow
VDD, and in the comparator delays. The same cells with the 1.5 us window, on the netlists of
commit 3247469, gave 0.65 %, 1.16 %, 1.02 %, 0.59 % and 0.75 %.

With NM0 and the Ibias1 source drawn as single fingers, which are not drawn like the trim's
diode that the source copies (commit ac1557a), f(16) at tt fell to 30.63 MHz and the drift at
fast_cold rose to 1.97 %; the design keeps the fingers.

## After the refine step

`ready-ramp refine` moved NM0 to 4.52 um, the ramp capacitor to 9.89 um and the trim unit to
30.78 um long (*Size step*, section Refinement against ngspice). Run on 2026-12-25 on the refined
schematic netlists with

    signoff sim signoff/osc32m.toml drift --schematic -j 5 --out runs/raw/drift_refined > runs/raw/drift_refined.txt

| Corner | f(27 °C, 1.20 V) | Drift | Worst point |
|---|---|---|---|
| tt | 32.28 MHz | 0.58 % | −40 °C, 1.08 V |
| slow_hot | 29.31 MHz | 1.21 % | −40 °C, 1.32 V |
| fast_cold | 36.04 MHz | 0.83 % | −40 °C, 1.08 V |
| sf_cap_wcs | 30.21 MHz | 0.62 % | −40 °C, 1.32 V |
| fs_cap_bcs | 34.64 MHz | 0.67 % | −40 °C, 1.32 V |

Every corner is within the 3 % limit, and the project's goal of ±1 % is missed only at slow_hot
(1.21 %). All nine points, in MHz:

| Corner | −40 °C, 1.08 V | −40 °C, 1.20 V | −40 °C, 1.32 V | 27 °C, 1.08 V | 27 °C, 1.20 V | 27 °C, 1.32 V | 125 °C, 1.08 V | 125 °C, 1.20 V | 125 °C, 1.32 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32.088 | 32.321 | 32.450 | 32.139 | 32.275 | 32.370 | 32.262 | 32.383 | 32.380 |
| slow_hot | 29.176 | 29.516 | 29.666 | 29.060 | 29.312 | 29.421 | 29.012 | 29.178 | 29.213 |
| fast_cold | 35.744 | 35.871 | 35.991 | 35.919 | 36.043 | 36.094 | 36.244 | 36.333 | 36.311 |
| sf_cap_wcs | 30.055 | 30.258 | 30.402 | 30.080 | 30.214 | 30.311 | 30.226 | 30.318 | 30.326 |
| fs_cap_bcs | 34.451 | 34.681 | 34.874 | 34.492 | 34.643 | 34.739 | 34.560 | 34.674 | 34.687 |

At tt and 1.20 V the frequency lies +0.14 % above its 27 °C value at −40 °C and +0.33 % above it
at 125 °C, against +0.46 % at 125 °C before. The refine step's own runs, each a steady supply from
EN, give +0.14 % and +0.15 %. The 125 °C, 1.20 V point of this testbench is measured 0.38 us after
the supply has stepped from 1.08 V, so the two testbenches agree at −40 °C and differ by 0.18 % at
125 °C. Both put each end within the refine step's ±0.5 %.

