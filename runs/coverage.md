# Trim coverage on the schematic

The trim must reach 32 MHz at every corner, so f(31) must be at least 31.68 MHz at slow_hot and sf_cap_wcs and f(0) at most 32.32 MHz at fast_cold and fs_cap_bcs (design review finding R4). This run measures all 32 codes of osc32m at the five corners with `benches/trim.sp`, and codes 0, 16 and 31 with `benches/osc.sp` as a settled reference. The top cell has no layout yet, so every run in this report is on the schematic netlists in cells/.

## Trim testbench

`benches/trim.sp` steps the code from 0 to 31 in one transient, with 20 fF on CLK. EN rises at 50 ns and code 0 is held until 3.5 us, while the bias starts. Codes 8, 16 and 24, which follow a step of 15 or 31 legs, are held for 2 us, and every other code for 1 us, so the run is 37.5 us long. The TRIM pins are PWL bench sources, and each bit switches 0.1 ns after the one below it, because ngspice-45 stopped with "timestep too small" at code steps where two sources had a corner at the same time. The maximum step is 0.05 ns, with one ngspice thread.

Every code is measured over the last 8 periods before the next code step. At least 8 periods are skipped before them, and at the fewest 13.5 were (code 0 at slow_hot). The testbench reads the code back from the TRIM pins halfway through each hold and checks that it is the one expected.

| Figure | Definition |
|---|---|
| f_code0_mhz to f_code31_mhz | 8 over the time of the last 8 periods of the code, rising edges of CLK at VDD/2 |
| step_max_pct, step_max_code | largest 100·(f(k+1)/f(k) − 1) over k = 0 to 30, and its k |
| monotonic | 1 when every step raises f, else 0 |
| idd_max_ua | largest supply current over the 32 codes, each averaged over its 8 periods |
| settle_max_pct | largest difference between the mean period of the first 4 and of the last 4 measured periods of a code |
| skipped_min | fewest periods between a code step and its measured periods |

The testbench prints none of these figures when a code step, a TRIM level or a rising edge is missing, when the measured periods run into the next code, when fewer than 8 periods are skipped, or when settle_max_pct is above 0.1 %. It then names the code and the cause on lines that begin with `trim:`. Note that `signoff sim` exits with 0 even then. `tests/test_trim_bench.py` runs the testbench's control block on behavioural oscillators in tests/cases/ (`trim_post_*.sp`), with a step of 1.52 % and one of 1.48 % at code 20, a backward step at code 16, and oscillators that stop, run too slowly or drift.

## Running it

The trim testbench is listed in signoff/characterise.toml, because at about 14 core-minutes a corner it does not run in every sign-off. The runs below were made while signoff/osc32m.toml still listed the same [[bench]] entry. You repeat them with:

    signoff sim --out runs/raw/trim_schematic signoff/characterise.toml trim --schematic --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs > runs/raw/trim_schematic.txt
    signoff sim -j 6 --out runs/raw/osc_codes signoff/osc32m.toml osc --schematic --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs --at code=0,31 > runs/raw/osc_codes.txt
    signoff sim -j 1 --out runs/raw/trim_slow_hot_hold2 signoff/characterise.toml trim --schematic --corner slow_hot --at t0=1.5u --at hold=2u --at long=0 --at tstop=65.5u > runs/raw/trim_slow_hot_hold2.txt

The last run holds every code for 2 us. It was made before the testbench held codes 0, 8, 16 and 24 longer, with `--at hold=2u --at tstop=65.5u`, which gives the same stimulus as the command above. The code-16 figures of the osc testbench are those of *Oscillator start, stop and restart on the schematic*.

## Coverage

Run on 2026-12-24 with the first command above, on the schematic netlists of commit e092812.

| Corner | f(0) | f(16) | f(31) | Largest step | Monotonic | Limit | Margin |
|---|---|---|---|---|---|---|---|
| tt | 26.858 MHz | 31.599 MHz | 35.971 MHz | 1.158 % (0 to 1) | 1 | | |
| slow_hot | 23.225 MHz | 27.319 MHz | 31.102 MHz | 1.174 % (0 to 1) | 1 | f(31) ≥ 31.68 MHz | −0.578 MHz (−1.82 %), missed |
| fast_cold | 30.342 MHz | 35.486 MHz | 40.254 MHz | 1.070 % (4 to 5) | 1 | f(0) ≤ 32.32 MHz | 1.978 MHz (6.1 %) |
| sf_cap_wcs | 25.203 MHz | 29.836 MHz | 34.109 MHz | 1.172 % (0 to 1) | 1 | f(31) ≥ 31.68 MHz | 2.429 MHz (7.7 %) |
| fs_cap_bcs | 28.752 MHz | 33.636 MHz | 38.130 MHz | 1.105 % (0 to 1) | 1 | f(0) ≤ 32.32 MHz | 3.568 MHz (11.0 %) |

slow_hot misses. Code 31 gives 31.102 MHz, 0.578 MHz short of 31.68 MHz, so a part at slow_hot calibrates at best to −2.8 % of 32 MHz. The other three limits are met. The range f(31)/f(0) is 1.326 to 1.353.

Every step raises the frequency at every corner. The largest is 1.07 % to 1.17 % against the limit of 1.5 %, and the smallest is 0.74 % (27 to 28 at slow_hot). The largest supply current over the codes is 44.4 uA, at fast_cold, against 80 uA.

| Corner | Largest supply current | settle_max_pct | skipped_min | CPU time |
|---|---|---|---|---|
| tt | 40.55 uA | 0.027 % | 17.3 | 846 s |
| slow_hot | 36.06 uA | 0.039 % | 13.5 | 841 s |
| fast_cold | 44.43 uA | 0.053 % | 20.5 | 863 s |
| sf_cap_wcs | 43.43 uA | 0.026 % | 15.7 | 838 s |
| fs_cap_bcs | 37.88 uA | 0.028 % | 19.3 | 854 s |

## Settled reference

The osc testbench holds one code for 2.6 us and measures its last 16 periods.

| Corner | f(0), osc | f(0), trim | f(16), osc | f(16), trim | f(31), osc | f(31), trim |
|---|---|---|---|---|---|---|
| tt | 26.854 MHz | 26.858 MHz | 31.599 MHz | 31.599 MHz | 35.968 MHz | 35.971 MHz |
| slow_hot | 23.173 MHz | 23.225 MHz | 27.304 MHz | 27.319 MHz | 31.090 MHz | 31.102 MHz |
| fast_cold | 30.335 MHz | 30.342 MHz | 35.477 MHz | 35.486 MHz | 40.248 MHz | 40.254 MHz |
| sf_cap_wcs | 25.197 MHz | 25.203 MHz | 29.835 MHz | 29.836 MHz | 34.108 MHz | 34.109 MHz |
| fs_cap_bcs | 28.746 MHz | 28.752 MHz | 33.637 MHz | 33.636 MHz | 38.128 MHz | 38.130 MHz |

The two testbenches agree within 0.06 %, except at code 0 at slow_hot, where the osc testbench's 16 periods still spread by 0.31 % because the bias has not finished starting after 2.6 us. The trim testbench holds code 0 for 3.45 us and reads 0.22 % higher. The start-up time at code 0 is 1.60 us at slow_hot in the osc testbench, against 1.45 us at code 16.

The slow_hot run with every code held for 2 us gives f(0) = 23.225 MHz, f(16) = 27.319 MHz and f(31) = 31.092 MHz, a largest step of 1.123 % (0 to 1), monotonic, and settle_max_pct = 0.010 %. Against it, the 1 us holds read f(1) 0.05 % high, so the largest step reads 1.174 % instead of 1.123 %.

## Settling

A code step disturbs the period for several hundred nanoseconds. In a probe of the same cells at tt with a 0.6 us hold, the step from 15 to 16 gave a first period of 18.0 ns. The period then overshot to 32.37 ns after about 250 ns, and 600 ns after the step it was still falling by 0.02 ns to 0.05 ns a period, towards the settled 31.65 ns. With every code held for 1 us and code 0 until 2.5 us, slow_hot failed the 0.1 % check at codes 0, 8, 16 and 24 (0.109 %, 0.101 %, 0.238 % and 0.103 %), and code 16 read up to 0.19 % low at the other corners. The longer holds of those four codes remove both.

The slow node is most likely the common gate of the trim mirror (NG in osc_trim), which also sets the start-up time (*Oscillator start, stop and restart on the schematic*). It carries the gates of the base legs, the diode and 31 units of 0.5 um by 32 um, and only the diode's transconductance drives it. The calibration must wait for this after every code step before it counts.

## Cost

A trim run of 37.5 us takes 838 s to 863 s of CPU time at each corner, about 0.044 simulated us per core-second. *ready-ramp architecture* (section Budgets) plans 13 us and 0.7 core-minutes a run. This testbench needs about 14 core-minutes a run, 71 core-minutes for the five corners, which is nearly the whole sign-off budget of 79.

## With the cascoded trim mirror

The sections above are of the first trim mirror and reference (commit e092812). On the design
of the commit after 2d17368, with the redrawn reference, the cascoded and steered trim mirror
and NM0 at 4.6/1, the osc testbench at codes 0, 16 and 31 gave, on 2026-12-24:

    signoff sim signoff/osc32m.toml osc --schematic -j 3 --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs --at code=0,16,31 --out runs/raw/coverage > runs/raw/coverage.txt

| Corner | f(0) | f(16) | f(31) | Duty at 16 | Supply current at 16 | Supply current at 31 | Start-up at 16 | Limit | Margin |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27.505 MHz | 32.319 MHz | 36.758 MHz | 49.68 % | 35.9 uA | 37.9 uA | 1.11 us | | |
| slow_hot | 24.715 MHz | 29.069 MHz | 33.060 MHz | 49.56 % | 31.8 uA | 33.5 uA | 1.55 us | f(31) ≥ 31.68 MHz | 1.380 MHz (4.36 %) |
| fast_cold | 30.793 MHz | 36.003 MHz | 40.753 MHz | 49.77 % | 40.1 uA | 42.7 uA | 0.92 us | f(0) ≤ 32.32 MHz | 1.527 MHz (4.72 %) |
| sf_cap_wcs | 25.577 MHz | 30.261 MHz | 34.585 MHz | 49.72 % | 37.8 uA | 40.0 uA | 1.09 us | f(31) ≥ 31.68 MHz | 2.905 MHz (9.17 %) |
| fs_cap_bcs | 29.690 MHz | 34.687 MHz | 39.278 MHz | 49.64 % | 34.3 uA | 35.9 uA | 1.13 us | f(0) ≤ 32.32 MHz | 2.630 MHz (8.14 %) |

Without mismatch every bound now holds. slow_hot, which missed by 1.82 % with the first
mirror, has 4.36 % to spare, and fast_cold 4.72 %: the ramp capacitor was set to put f(16) at
tt where the two margins are alike, and the wider process spread of NM0 and MR (`miss:process_spread`)
eats into both. The range f(31)/f(0) is 1.32 to 1.35. The margin is the room left for the
untrimmed frequency's mismatch, three sigma of which must fit (design review R14).

## With three sigma of mismatch

The whole osc32m at code 16 spreads by 1.38 % sigma at slow_hot and 1.81 % at fast_cold over
30 seeds (*Untrimmed frequency under mismatch*). Taking the spread as a scale on every code,
a part three sigma slow at slow_hot reaches f(31) = 33.060·(1 − 0.0414) = 31.690 MHz, 0.010 MHz
(0.03 %) above 31.68 MHz, and a part three sigma fast at fast_cold has f(0) =
30.793·(1 + 0.0542) = 32.462 MHz, 0.142 MHz (0.44 %) above 32.32 MHz. slow_hot holds by a
hair and fast_cold does not (`miss:coverage_three_sigma`). The sigma is measured at code 16
and applied to codes 0 and 31, which assumes the trim's own mismatch is small beside the
reference's and the core's (the MSB step spreads by under 0.1 LSB, *Trim mirror*).

## Trim testbench on the cascoded mirror

The first command of *Running it*, on the same design, on 2026-12-24 (five runs of 22 to 23
minutes of CPU each on a loaded machine):

| Corner | f(0) | f(16) | f(31) | Largest step | Monotonic | Largest supply current | settle_max_pct |
|---|---|---|---|---|---|---|---|
| tt | 27.506 MHz | 32.322 MHz | 36.758 MHz | 1.107 % (0 to 1) | 1 | 37.84 uA | 0.018 % |
| slow_hot | 24.730 MHz | 29.084 MHz | 33.074 MHz | 1.112 % (0 to 1) | 1 | 33.45 uA | 0.021 % |
| fast_cold | no figures | | | | | | |
| sf_cap_wcs | 25.578 MHz | 30.262 MHz | 34.586 MHz | 1.156 % (0 to 1) | 1 | 39.93 uA | 0.017 % |
| fs_cap_bcs | 29.691 MHz | 34.686 MHz | 39.279 MHz | 1.065 % (0 to 1) | 1 | 36.03 uA | 0.012 % |

At the four corners that gave figures every step raises the frequency, the largest is at most
1.156 % against 1.5 %, and the testbench agrees with the osc testbench within 0.06 %. At
fast_cold the testbench printed no figures: the period of code 23 moved by 0.105 % within its
8 measured periods, past its own 0.1 % check (`miss:trim_bench_fast_cold`). Code 23 follows a
step of one leg, and every other code at that corner passed the check, so the cause is not
known from this run; the trim mirror's slow settling after a step (*Trim mirror*) is the
first suspect. The run was not repeated with longer holds.

## After the refine step

`ready-ramp refine` moved the ramp capacitor from 9.84 um to 9.89 um, NM0 from 4.6 um to 4.52 um
and the trim unit from 32 um to 30.78 um long, which widens the trim range until the step at
code 0 at sf_cap_wcs is 1.197 % (*Size step*, section Refinement against ngspice). The osc
testbench on the refined schematic netlists, on 2026-12-25:

    signoff sim signoff/osc32m.toml osc --schematic -j 5 --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs --at code=0,16,31 --out runs/raw/coverage_refined > runs/raw/coverage_refined.txt

| Corner | f(0) | f(16) | f(31) | Duty at 16 | Supply current at 16 | Supply current at 31 | Start-up at 16 | Limit | Margin | Margin with three sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27.327 MHz | 32.269 MHz | 36.815 MHz | 49.68 % | 36.0 uA | 38.0 uA | 1.08 us | | | |
| slow_hot | 24.535 MHz | 28.996 MHz | 33.081 MHz | 49.57 % | 31.8 uA | 33.6 uA | 1.51 us | f(31) ≥ 31.68 MHz | 4.42 % | 0.11 % |
| fast_cold | 30.610 MHz | 35.947 MHz | 40.876 MHz | 49.75 % | 40.3 uA | 42.4 uA | 0.89 us | f(0) ≤ 32.32 MHz | 5.29 % | 0.19 % |
| sf_cap_wcs | 25.410 MHz | 30.210 MHz | 34.628 MHz | 49.72 % | 37.9 uA | 40.1 uA | 1.09 us | f(31) ≥ 31.68 MHz | 9.31 % | 4.79 % |
| fs_cap_bcs | 29.515 MHz | 34.635 MHz | 39.342 MHz | 49.62 % | 34.4 uA | 36.1 uA | 1.10 us | f(0) ≤ 32.32 MHz | 8.68 % | 3.76 % |

The last column takes off three times the sigma that the refine step measured at the refined
sizes over 30 seeds, 1.377 % at slow_hot for the slow corners and 1.795 % at fast_cold for the
fast ones: at slow_hot 33.081·(1 − 0.04131) = 31.714 MHz, and at fast_cold 30.610·(1 + 0.05385) =
32.258 MHz. Both bounds now hold with the mismatch taken off, by 0.11 % and 0.19 %, where the
design before the refine step missed the fast one by 0.44 %. The two margins differ by 0.08 %,
and the refine step's own runs put them at 0.148 % and 0.165 %: its f(31) at slow_hot and f(0)
at fast_cold, measured over 20 periods at a tighter reltol, lie 0.04 % and 0.03 % above this
testbench's. The range f(31)/f(0) is 1.33 to 1.36.

## Trim testbench after the refine step

The first command of *Running it*, with `-j 3 --out runs/raw/trim_refined`, on the refined
schematic netlists on 2026-12-25 (five runs of 14 to 15 minutes of CPU each):

| Corner | f(0) | f(1) | f(16) | f(31) | Largest step | Monotonic | Largest supply current | settle_max_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 27.328 MHz | 27.637 MHz | 32.269 MHz | 36.817 MHz | 1.133 % (0 to 1) | 1 | 38.02 uA | 0.024 % |
| slow_hot | 24.550 MHz | 24.832 MHz | 29.008 MHz | 33.091 MHz | 1.148 % (0 to 1) | 1 | 33.67 uA | 0.008 % |
| fast_cold | 30.614 MHz | 30.944 MHz | 35.950 MHz | 40.877 MHz | 1.107 % (1 to 2) | 1 | 42.52 uA | 0.051 % |
| sf_cap_wcs | 25.411 MHz | 25.714 MHz | 30.208 MHz | 34.629 MHz | 1.193 % (0 to 1) | 1 | 40.14 uA | 0.099 % |
| fs_cap_bcs | 29.514 MHz | 29.835 MHz | 34.635 MHz | 39.341 MHz | 1.103 % (1 to 2) | 1 | 36.20 uA | 0.019 % |

Every corner now prints its figures, fast_cold included, where it printed none on the design
before (the pending row `miss:trim_bench_fast_cold` held that until this run). Every step raises the frequency, and the largest is 1.193 %, at
sf_cap_wcs from code 0 to 1, under the calibration's 1.2 % and the limit of 1.5 %. Note that
code 0 at sf_cap_wcs passed the testbench's own settle check by little (0.099 % against 0.1 %).
The step at code 0 reads 0.005 % to 0.009 % lower here than in the refine step's own runs
(1.197 % at sf_cap_wcs), which hold each code from EN in its own transient. The testbench
agrees with the osc testbench above within 0.06 %.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | `signoff sim` with `--schematic` |
| Simulator | ngspice-45, one thread |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them |
| Netlists | the schematic netlists cells/osc32m.spice, osc_ref.spice, osc_trim.spice, osc_cmc.spice and osc_latch.spice of commit e092812 |
| Raw output | runs/raw/trim_schematic.txt, osc_codes.txt and trim_slow_hot_hold2.txt with their run folders, which are not kept in git |
