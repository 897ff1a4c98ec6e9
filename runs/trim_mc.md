# Trim steps under mismatch

This report was made on the first trim mirror, whose legs' drains sat straight on the PMOS
diode. The mirror was since given a replica-biased cascode and steered legs; its mismatch
figures are in *Trim mirror*, and the ones below are kept as the history of the design.

The MSB transition of the trim (code 15 to 16) turns 15 unit legs off and 16 others on, and
the kit draws every unit's mismatch on its own, so the step's spread is about √31 times one
unit's relative current spread. *Design review of the osc32m plan* (finding R6) asks for that
spread to stay under 0.1 LSB, and `ready-ramp trim-unit` sized the unit (0.5 um by 32 um) to
0.095 LSB at fast_cold, the worst corner, and 0.097 LSB at tt for a 24 um unit
(*Trim unit mismatch*). This report measures it in two ways on the schematic: the trim
testbench over all 32 codes with the oscillator running, and the mirror testbench, which
solves the DC currents of osc_ref and osc_trim at every code.

## Running it

    signoff sim -j 6 --out runs/raw/trim_mc signoff/characterise.toml trim --schematic --corner tt --samples 30 > runs/raw/trim_mc.txt
    signoff sim --out runs/raw/mirror_mc signoff/characterise.toml mirror --schematic --corner tt,slow_hot,fast_cold --samples 30 > runs/raw/mirror_mc.txt
    signoff sim --out runs/raw/mirror signoff/characterise.toml mirror --schematic --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs > runs/raw/mirror.txt

The samples use the kit's mismatch sections at tt (and at slow_hot and fast_cold for the
mirror) with seeds 1 to 30, the seeds of the cal_mc row. The trim runs took 14 to 35 minutes
of CPU each on a loaded machine, 31 runs in all.

The trim testbench is described in *Trim coverage on the schematic*. The mirror testbench
(`benches/mirror.sp`) feeds osc_ref and osc_trim from the supply with EN high, and copies VB1
and VB2 into PMOS sources of osc_cmc's sizes, Ibias1 into 0.2 V (the middle of the ramp) and
Ibias2 into 0.6 V (Q at the inverter's threshold). It steps the code from 0 to 31 with an
operating point at each code, and prints the step from 15 to 16 in units of the average LSB,
(Ibias1(31) − Ibias1(0))/31, the largest departure of any step from one LSB, and whether every
step is positive. `tests/test_mirror_bench.py` runs its control block on behavioural cells with
a linear trim, a short MSB leg (0.903 LSB) and a backward step at code 8.

## Trim testbench over 30 seeds at tt

Run on 2026-12-24 on the schematic netlists of commit d8cc24d. The reference was redrawn after
this run, but the trim array, its units and its legs are the same in both.

| Figure | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|
| Largest step | 1.135 % | 0.018 % | 1.116 % | 1.184 % |
| Step from 15 to 16 | 0.925 % | 0.073 % | 0.795 % | 1.116 % |
| Step from 15 to 16 in LSB of its own sample | 0.979 | 0.078 | 0.830 | 1.183 |
| Smallest step | 0.786 % | 0.020 % | 0.742 % | 0.814 % |
| f(0) | 26.97 MHz | 0.67 MHz | 26.02 MHz | 28.79 MHz |
| f(16) | 31.72 MHz | 0.75 MHz | 30.69 MHz | 33.76 MHz |
| f(31) | 36.10 MHz | 0.82 MHz | 34.98 MHz | 38.34 MHz |
| Largest supply current | 40.7 uA | 0.9 uA | 39.4 uA | 43.4 uA |

Every one of the 30 samples is monotonic, and the largest step of each is at code 0 or 1,
from 1.116 % to 1.184 % against the limit of 1.5 %. The LSB of a sample is its average
frequency step, (f(31)/f(0))^(1/31) − 1, so the MSB step's spread is 0.078 LSB, under the 0.1
LSB of R6. The untrimmed frequency spreads by 2.35 % sigma at tt, which is far more than the
0.7 % of the untrimmed budget (`miss:untrimmed_mismatch`).

## Mirror testbench

Without mismatch, on the schematic netlists of commit 8642b87:

| Corner | Ibias1 at code 0 | Ibias1 at code 16 | Ibias1 at code 31 | Ibias2 | LSB | Step 15 to 16 | Largest departure from one LSB |
|---|---|---|---|---|---|---|---|
| tt | 4.218 uA | 5.020 uA | 5.771 uA | 9.358 uA | 50.08 nA | 0.997 LSB | 0.003 LSB |
| slow_hot | 3.922 uA | 4.671 uA | 5.373 uA | 8.747 uA | 46.80 nA | 0.978 LSB | 0.022 LSB |
| fast_cold | 4.365 uA | 5.160 uA | 5.906 uA | 9.572 uA | 49.71 nA | 0.998 LSB | 0.002 LSB |
| sf_cap_wcs | 4.593 uA | 5.496 uA | 6.342 uA | 10.150 uA | 56.42 nA | 0.995 LSB | 0.005 LSB |
| fs_cap_bcs | 3.855 uA | 4.565 uA | 5.231 uA | 8.576 uA | 44.39 nA | 0.998 LSB | 0.002 LSB |

Over 30 seeds at each corner:

| Corner | Step 15 to 16, mean | Sigma | Range | Largest departure from one LSB, worst seed | Monotonic | Ibias1 sigma / mean | Ibias2 sigma / mean |
|---|---|---|---|---|---|---|---|
| tt | 0.991 LSB | 0.068 LSB | 0.867 to 1.150 LSB | 0.150 LSB | 30 of 30 | 3.00 % | 2.84 % |
| slow_hot | 0.972 LSB | 0.058 LSB | 0.877 to 1.103 LSB | 0.123 LSB | 30 of 30 | 2.83 % | 2.66 % |
| fast_cold | 0.994 LSB | 0.078 LSB | 0.842 to 1.175 LSB | 0.175 LSB | 30 of 30 | 3.31 % | 3.14 % |

The spread of the MSB step is 0.058 LSB to 0.078 LSB, under 0.1 LSB at all three corners.
The tool's estimate from the kit's mismatch parameters (0.095 LSB at fast_cold) lies 22 %
above the 30-seed figure there, which is within the spread of a 30-sample sigma (about ±13 %)
and a conservative margin. At tt the trim testbench's frequency figure (0.078 LSB) and the
mirror's current figure (0.068 LSB) agree within 15 %. The frequency figure also holds the
spread of the eight-period measurements and the compression of the steps by the fixed delays.

At slow_hot the MSB step is 2 % short even without mismatch, and the worst step departs by
0.022 LSB, because S1 sits at 0.197 V there (the testbench's s1_v) and the legs are close to
the edge of saturation. This is the gain loss that the trim mirror's regulation must remove.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` with signoff/characterise.toml |
| Simulator | ngspice-45, one thread a run |
| Models | ihp-sg13g2 from $PDK_ROOT, the mismatch sections of each corner with seeds 1 to 30 |
| Netlists | the schematic netlists in cells/, of commit d8cc24d for the trim testbench and of commit 8642b87 for the mirror testbench |
| Raw output | runs/raw/trim_mc.txt, mirror_mc.txt and mirror.txt with their run folders, which are not kept in git |
