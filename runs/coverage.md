# Trim coverage on the schematic

The trim must reach 32 MHz at every corner, so f(31) must be at least 31.68 MHz at slow_hot and sf_cap_wcs and f(0) at most 32.32 MHz at fast_cold and fs_cap_bcs (design review finding R4). This run measures all 32 codes of osc32m at the five corners with `benches/trim.sp`, and codes 0, 16 and 31 with `benches/osc.sp` as a settled reference. The top cell has no layout yet, so every run in this report is on the schematic netlists in cells/.

## Trim testbench

`benches/trim.sp` steps the code from 0 to 31 in one transient, with 20 fF on CLK. EN rises at 50 ns and code 0 is held until 2.5 us. Each following code is held for 1 us. The TRIM pins are PWL bench sources, and each bit switches 0.1 ns after the one below it, because ngspice-45 stopped with "timestep too small" at code steps where two sources had a corner at the same time. The run is 33.5 us long, with a maximum step of 0.05 ns and one ngspice thread.

Every code is measured over the last 8 periods before the next code step. Before those, at least 8 periods are skipped (15.7 at the fewest, at sf_cap_wcs), because a code step moves the period for several hundred nanoseconds (see Settling below). The testbench reads back the code from the TRIM pins halfway through each hold and checks that it is the one expected.

| Figure | Definition |
|---|---|
| f_code0_mhz to f_code31_mhz | 8 over the time of the last 8 periods of the code, rising edges of CLK at VDD/2 |
| step_max_pct, step_max_code | largest 100·(f(k+1)/f(k) − 1) over k = 0 to 30, and its k |
| monotonic | 1 when every step raises f, else 0 |
| idd_max_ua | largest supply current over the 32 codes, each averaged over its 8 periods |
| settle_max_pct | largest difference between the mean period of the first 4 and of the last 4 measured periods of a code |
| skipped_min | fewest periods between a code step and its measured periods |

The testbench prints none of these figures when a code step, a TRIM level or a rising edge is missing, when the measured periods run into the next code, when fewer than 8 periods are skipped, or when settle_max_pct is above 0.1 %. It then names the code and the cause on lines that begin with `trim:`. `tests/test_trim_bench.py` runs the control block on behavioural oscillators in tests/cases/ (`trim_post_*.sp`), with a step of 1.52 % and one of 1.48 % at code 20, a backward step at code 16, and oscillators that stop, run too slowly or drift.

## Running it

    signoff sim --out runs/raw/trim_schematic signoff/characterise.toml trim --schematic --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs > runs/raw/trim_schematic.txt
    signoff sim -j 6 --out runs/raw/osc_codes signoff/osc32m.toml osc --schematic --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs --at code=0,31 > runs/raw/osc_codes.txt

The code-16 figures of the osc testbench are those of *Oscillator start, stop and restart on the schematic*. The trim testbench is declared in signoff/characterise.toml, which includes the sign-off configuration, because at about 16 core-minutes a corner it is too slow for every sign-off run. These runs were made while it was still declared in signoff/osc32m.toml, with the same deck. A run of slow_hot with a 2 us hold was started and had not finished when this report was written.

## Coverage

Run on 2026-12-24 with the commands above, on the schematic netlists of commit e092812. f(0), f(16) and f(31) are from the trim testbench, except at slow_hot, where it gave no figures and the osc testbench's are shown.

| Corner | f(0) | f(16) | f(31) | Largest step | Monotonic | Limit | Margin |
|---|---|---|---|---|---|---|---|
| tt | 26.855 MHz | 31.553 MHz | 35.971 MHz | 1.171 % (0 to 1) | 1 | | |
| slow_hot | 23.173 MHz | 27.304 MHz | 31.090 MHz | not measured | not measured | f(31) ≥ 31.68 MHz | −0.590 MHz (−1.86 %), missed |
| fast_cold | 30.337 MHz | 35.463 MHz | 40.248 MHz | 1.070 % (0 to 1) | 1 | f(0) ≤ 32.32 MHz | 1.983 MHz (6.1 %) |
| sf_cap_wcs | 25.197 MHz | 29.792 MHz | 34.109 MHz | 1.180 % (0 to 1) | 1 | f(31) ≥ 31.68 MHz | 2.429 MHz (7.7 %) |
| fs_cap_bcs | 28.745 MHz | 33.574 MHz | 38.130 MHz | 1.132 % (0 to 1) | 1 | f(0) ≤ 32.32 MHz | 3.575 MHz (11.1 %) |

slow_hot misses. Code 31 gives 31.090 MHz, 0.590 MHz short of 31.68 MHz, so a part at slow_hot calibrates at best to −2.8 % of 32 MHz. The other three limits are met. The range f(31)/f(0) is 1.327 to 1.354 at the four corners that the trim testbench measured.

At slow_hot the trim testbench printed no figures, because four codes had not settled within their 1 us hold:

| Code | settle_max_pct at slow_hot |
|---|---|
| 0 | 0.109 % |
| 8 | 0.101 % |
| 16 | 0.238 % |
| 24 | 0.103 % |

The largest step is 0 to 1 at every corner that was measured, 1.07 % to 1.18 % against the limit of 1.5 %. The largest supply current over the codes is 40.5 uA at tt, 44.7 uA at fast_cold, 43.3 uA at sf_cap_wcs and 37.8 uA at fs_cap_bcs, against 80 uA.

## Settled reference

The osc testbench holds one code for 2.6 us and measures its last 16 periods, so its frequency is the settled one.

| Corner | f(0), osc | f(0), trim | f(16), osc | f(16), trim | f(31), osc | f(31), trim |
|---|---|---|---|---|---|---|
| tt | 26.854 MHz | 26.855 MHz | 31.599 MHz | 31.553 MHz | 35.968 MHz | 35.971 MHz |
| slow_hot | 23.173 MHz | | 27.304 MHz | | 31.090 MHz | |
| fast_cold | 30.335 MHz | 30.337 MHz | 35.477 MHz | 35.463 MHz | 40.248 MHz | 40.248 MHz |
| sf_cap_wcs | 25.197 MHz | 25.197 MHz | 29.835 MHz | 29.792 MHz | 34.108 MHz | 34.109 MHz |
| fs_cap_bcs | 28.746 MHz | 28.745 MHz | 33.637 MHz | 33.574 MHz | 38.128 MHz | 38.130 MHz |

Codes 0 and 31 agree within 0.01 %. Code 16 reads 0.04 % to 0.19 % low in the trim testbench, although it passed the 0.1 % settling check, so the step from 15 to 16 is measured that much too small and the step from 16 to 17 that much too large. The steps into and out of codes 8 and 24 show the same pattern. None of these moves the largest step or the monotonic flag at the four corners.

## Settling

A code step disturbs the period for several hundred nanoseconds. In a probe of the same cells at tt with a 0.6 us hold, the step from 15 to 16 gave a first period of 18.0 ns. The period then overshot to 32.37 ns after about 250 ns, and 600 ns after the step it was still falling by 0.02 ns to 0.05 ns a period, towards the settled 31.65 ns. The steps that switch many legs at once (7 to 8, 15 to 16, 23 to 24) are the slowest, and code 0 still carries the start-up of the bias (*Oscillator start, stop and restart on the schematic*). The slow node is most likely the common gate of the trim mirror (NG in osc_trim), which also sets the start-up time. It carries the gates of the base legs, the diode and 31 units of 0.5 um by 32 um, and only the diode's transconductance drives it. The calibration must wait for this after every code step before it counts.

## Cost

A trim run takes 961 s to 982 s of CPU time at each corner, about 0.035 simulated us per core-second. *ready-ramp architecture* (section Budgets) plans 13 us and 0.7 core-minutes a run. This testbench needs 33.5 us and about 16 core-minutes a run, 80 core-minutes for the five corners, which alone uses the whole sign-off budget. A maximum step of 0.1 ns (`--at maxstep=0.1n` at tt, 484 s of CPU time) failed the testbench's own settling check at codes 1, 16, 30 and 31, and a hold of 0.6 us failed it at most codes, so neither shortcut is taken.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | `signoff sim` with `--schematic`, the trim testbench now from signoff/characterise.toml |
| Simulator | ngspice-45, one thread |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them |
| Netlists | the schematic netlists cells/osc32m.spice, osc_ref.spice, osc_trim.spice, osc_cmc.spice and osc_latch.spice of commit e092812 |
| Raw output | runs/raw/trim_schematic.txt and osc_codes.txt with their run folders, which are not kept in git |
