# Calibration on the oscillator

The cal testbench `benches/cal.sp` runs the calibration state machine rtl/osc_cal.v in the same
transient as osc32m. Verilator compiles the RTL into build/cal/osc_cal.so (`make cal-model`, which
runs ngspice's vlnggen), and an XSPICE d_cosim instance runs it. The oscillator is osc32m's four
drawn cells wired as in its schematic, so that signoff simulates them extracted with wire
resistance while the top cell has no layout. An ideal 8 MHz reference clock drives ref_clk, and
EN rises at 50 ns for the oscillator and the state machine together, so the calibration starts
from a cold oscillator.

## Testbench

adc_bridge instances turn REF, RST_N, CLK and EN into digital inputs at half the supply, and
dac_bridge instances turn TRIM back into analog levels with 1 ns edges. d_cosim takes the inputs
in the order of the Verilator model's port list (ref_clk, rst_n, clk, en) and lists every vector
MSB first, so TRIM and COUNT are bridged from bit 4 and bit 15 down. The run stops when DONE
rises and goes on for 2.2 us.

| Figure | Definition |
|---|---|
| code | TRIM read back 1 ns before the end |
| count | COUNT read back 1 ns before the end, the long-window count of the chosen code |
| error_pct | 100·(f/32 MHz − 1), f from 32 periods that start 1 us after DONE |
| startup_us | from EN to the first period from which every later one stays within 1 % of the period before the first code step, as in the osc bench |
| cal_us | from EN to DONE |
| sim_us | simulated span |
| ngspice_cpu_s | CPU time of the ngspice process |

The two halves of the 32 final periods must agree within 0.1 %, and 20 periods must come before
the first code step. Where DONE never rises, where the periods are missing or where either check
fails, the testbench prints no figure and the run fails.

tests/test_cal_bench.py runs the testbench on behavioural cells (tests/cases/cal_stub_cells.sp),
in which an XSPICE d_osc runs at 32 MHz·(1 + 1.2 %·(code − centre)). Code 11 (01011) and code 20
(10100), which read back as 26 and 5 with the trim bits in the wrong order, are chosen with counts
of 400 and 398 and errors of 0 % and −0.48 %. The other cases check the start-up against a CLK
that starts at 1.5 us, the calibration time against a count of reference cycles, a frequency that
creeps by 0.12 % and by 0.08 % between the halves after DONE, and a CLK that never starts.

## Results at the corners

Run on 2026-12-25 with `signoff sim signoff/characterise.toml cal --samples 0` at each corner, at
the bench's 0.1 ns step, on the working tree that was committed next.

| Corner | code | error_pct | count | startup_us | cal_us | sim_us | ngspice_cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 28 | +0.120 | 401 | 1.176 | 32.58 | 34.83 | 1749 |
| slow_hot | 31 | −8.567 | 366 | 1.652 | 24.83 | 27.08 | 1323 |
| fast_cold | 15 | −0.093 | 400 | 0.934 | 24.83 | 27.08 | 1382 |
| sf_cap_wcs | 31 | −2.585 | 390 | 1.140 | 24.83 | 27.08 | 1303 |
| fs_cap_bcs | 21 | −0.000 | 400 | 1.177 | 32.58 | 34.83 | 1707 |

The state machine meets ±1 % at tt, fast_cold and fs_cap_bcs and misses at slow_hot and
sf_cap_wcs, where code 31 is still 8.6 % and 2.6 % slow. The search itself is right there: it
ends at code 31 with the count below the target (row cal, `osc32m:spec:cal`).

The cause is the extracted oscillator. At tt and code 16 the osc bench on the extracted cells
runs at 28.84 MHz, against 32.27 MHz on the schematic (runs/coverage.md), 10.6 % slower, so tt
already needs code 28. A split of the cells between extracted and schematic netlists (a probe
run with ngspice directly, outside signoff, on copies of the same cell netlists) put about 8 % of it on RAMP, where
the extracted osc_cmc carries about 15 fF of wiring beside the 172 fF that the refine step gave the
ramp capacitor on the schematic, and about 1.7 % on the extracted osc_latch. osc_ref and osc_trim
deliver their schematic currents within 0.15 % (`miss:extracted_ramp`). The ramp capacitor must
be placed again against the extracted cells, and until the top cell is drawn the sign-off benches
of the whole oscillator still run on the schematic.

## Slow and cold at low supply

The calibration also fails at ss with the resistors at wcs, −40 °C and 1.08 V, the crossing
ss_wcs_cold_low of signoff/characterise.toml, which the five corners of row cal leave out. Run
on 2026-12-26 with `signoff sim signoff/characterise.toml cal --corner ss_wcs_cold_low
--samples 0` on commit dbce67e, at the bench's 0.1 ns step, beside seven other runs.

| Corner | code | error_pct | count | startup_us | cal_us | sim_us | ngspice_cpu_s |
|---|---|---|---|---|---|---|---|
| ss_wcs_cold_low | 31 | −6.007 | 376 | 1.126 | 24.83 | 27.08 | 2080 |

The search ends at code 31 with the count below the target, as at slow_hot, and code 31 stays
6.0 % under 32 MHz. The count of 376 is 400·(1 − 0.0601) = 375.96.

## Mismatch samples

Row cal_mc asks for 30 fixed-seed mismatch samples at tt. They ran with
`signoff sim signoff/characterise.toml cal --corner tt --samples 30 -j 7` on 2026-12-26 on
commit dbce67e, with up to eight runs at a time on the machine.

| Sample | code | error_pct | count | cal_us | ngspice_cpu_s |
|---|---|---|---|---|---|
| 1 | 26 | +0.120 | 400 | 24.83 | 2249 |
| 2 | 28 | −0.192 | 399 | 32.58 | 2791 |
| 3 | 25 | +0.205 | 401 | 32.58 | 2882 |
| 4 | 31 | −0.950 | 397 | 24.83 | 2193 |
| 5 | 26 | +0.211 | 401 | 32.58 | 2785 |
| 6 | 30 | +0.027 | 400 | 24.83 | 2140 |
| 7 | 27 | −0.000 | 400 | 24.83 | 2095 |
| 8 | 31 | −1.601 | 394 | 24.83 | 2146 |
| 9 | 29 | +0.445 | 402 | 32.58 | 2702 |
| 10 | 30 | +0.037 | 401 | 32.58 | 2776 |
| 11 | 26 | −0.040 | 400 | 24.83 | 2150 |
| 12 | 30 | −0.000 | 400 | 24.83 | 2014 |
| 13 | 25 | −0.110 | 400 | 32.58 | 2605 |
| 14 | 28 | −0.398 | 398 | 32.58 | 2855 |
| 15 | 27 | +0.396 | 401 | 32.58 | 2810 |
| 16 | 31 | +0.190 | 400 | 24.83 | 2216 |
| 17 | 27 | +0.271 | 401 | 32.58 | 2881 |
| 18 | 31 | −0.394 | 399 | 24.83 | 2228 |
| 19 | 26 | +0.358 | 401 | 32.58 | 2773 |
| 20 | 26 | −0.362 | 399 | 32.58 | 2823 |
| 21 | 28 | +0.079 | 400 | 24.83 | 2147 |
| 22 | 28 | +0.141 | 401 | 32.58 | 2706 |
| 23 | 28 | +0.160 | 401 | 32.58 | 2698 |
| 24 | 27 | −0.424 | 398 | 32.58 | 2680 |
| 25 | 27 | −0.032 | 400 | 24.83 | 2068 |
| 26 | 28 | +0.144 | 400 | 24.83 | 2157 |
| 27 | 25 | −0.336 | 399 | 32.58 | 2677 |
| 28 | 31 | +0.350 | 401 | 32.58 | 2740 |
| 29 | 27 | +0.355 | 401 | 32.58 | 2756 |
| 30 | 28 | +0.000 | 400 | 24.83 | 2077 |

Sample 8 fails row cal_mc: the search ends at code 31 with the count below the target, and
code 31 runs 1.60 % under 32 MHz, so no code brings it within ±1 %. The other 29 samples lie
from −0.950 % to +0.445 %. Samples 4, 8, 16, 18 and 28 all need code 31, and sample 4 ends
0.95 % slow. Over the 30 samples the chosen code runs from 25 to 31 about the nominal 28, and
the extracted cells' 10.6 % leaves little room at the top of the trim range
(`miss:extracted_ramp`).

An earlier run of the first five samples with `--samples 5 -j 4`, on the working tree that was
committed as af140cf, chose the same codes and counts, with error_pct within 0.002 % of the
table (+0.119 % and +0.209 % for samples 1 and 5). Its nominal run gave the figures of the
corner table above, and the nominal run of the command above gave code 28, count 401 and
+0.124 % at tt. The ngspice CPU times above are longer than that run's 1250 s to 1730 s,
because up to eight runs shared the machine.

Samples 7, 12 and 30, and fs_cap_bcs in the corner table, read an error of 0.000 % with a count
of exactly 400, zero to within 1e-12 %. The mismatch spread alone cannot place four runs there, so
the period after DONE is probably pulled onto a quarter of the reference period, for instance
by the time points that each reference edge forces on the solver. The pull was not measured.
Samples that read −0.032 %, +0.027 % and +0.037 % were not pulled onto zero, which suggests a
reach of a few hundredths of a percent, far inside the ±1 % of rows cal and cal_mc.

## Check against the osc bench

`make cal-check CODE=28` runs the osc bench on the same extracted cells, with KLU and its own
0.05 ns step, at codes 16, 27, 28 and 29 at tt.

| Code | osc bench | cal bench |
|---|---|---|
| 16 | 28.843 MHz, start-up 1.176 us | start-up 1.176 us |
| 27 | 31.774 MHz, −0.706 % | |
| 28 | 32.037 MHz, +0.116 % | +0.120 % |
| 29 | 32.301 MHz, +0.941 % | |

The frequency at the chosen code agrees within 0.004 % and the start-up within 1 ns. Code 28 is
the code whose osc frequency lies nearest 32 MHz. At fs_cap_bcs the osc bench gives 31.997 MHz
(−0.009 %) at code 21, where the cal bench gives −0.000 %. The count of 401 at tt is 400·1.0012
rounded, and 366 at slow_hot is 400·(1 − 0.0857) = 365.7.

## Continuous-bias reference

`ready-ramp illinois` (runs/illinois_osc32m.md) solved the bias x at which the oscillator with
every trim bit off runs at 32 MHz, with the cal runs of the corner table above as its codes. The
calibrated code lies in the bracket of x at tt (x = 27.54), fast_cold (14.93) and fs_cap_bcs
(20.67). At sf_cap_wcs x is 33.71 and at slow_hot it lies past the search's bound of 35, where the
oscillator runs at 30.32 MHz, so no code reaches 32 MHz there. At tt the osc bench places 32 MHz
at 27 + (32 − 31.774)/(32.037 − 31.774) = 27.86 by linear interpolation between codes 27 and 28,
0.32 LSB above the bias bench. The bias bench draws x copies of one unit's current out of VB1
rather than through the cascode. Its copy carries 46.0 nA on the extracted cells at tt, against
45.57 nA a code of the array in a run of the mirror testbench on the same cells that was not kept.

## Simulator setting

XSPICE devices make ngspice drop trtol to 1 unless `xtrtol` is set, so the bench sets
`xtrtol=7`, the value of every other bench. KLU takes the place of Sparse: on 1 us of the same
extracted oscillator at a 0.1 ns step it took 39 s of CPU against 182 s. The maximum step was
chosen by comparing the final frequency at tt with a run at half the step.

| Maximum step | trtol | tt | fast_cold | sf_cap_wcs | CPU at tt |
|---|---|---|---|---|---|
| 0.4 ns | 7 | stopped, timestep too small at 0.83 us | | | |
| 0.2 ns | 7 | code 28, +0.008 %, one long window | stopped, timestep too small at 4.63 us | no figure, the final halves 0.24 % apart | 769 s for 27.08 us |
| 0.2 ns | 1 | code 28, +0.162 %, two long windows | stopped, timestep too small at 9.15 us | | 1258 s for 34.83 us |
| 0.1 ns | 7 | code 28, +0.120 %, two long windows | code 15, −0.093 % | code 31, −2.585 % | 1749 s for 34.83 us |
| 0.05 ns | 7 | code 28, +0.119 %, two long windows | | | 2962 s for 34.83 us |

At 0.2 ns the frequency at code 28 moves by 0.11 % from the 0.1 ns run, and fast_cold stops at
either trtol, so the bench keeps 0.1 ns. The 0.1 ns run lies within 0.001 % of the run at half
its step, with the same code and count, and within 0.004 % of the osc bench at its 0.05 ns step
on the same cells. The first run at 0.05 ns was stopped by the machine's memory limit after
43 minutes at 8.4 GB, because the bench then saved every node. It now saves only the vectors
that it measures. Over the five mismatch samples below the 0.1 ns step ran to the end in every
run, as it did at every corner.

## Cost

At the 0.1 ns step the bench simulates 0.020 us per core-second (1303 s to 1749 s of CPU for
27.1 us to 34.8 us), 22 to 29 core-minutes a run. Rows cal and cal_mc need 35 runs, about 875
core-minutes, which is over 7 hours on the 2 cores that CI has, against the plan's 128
core-minutes at 0.1 us per core-second. The levers of the budget were tried in their order.

| Lever | Tried | Gain |
|---|---|---|
| Simulator setting | KLU in place of Sparse | 4.6 times, kept |
| | 0.2 ns in place of 0.1 ns | 2.3 times, not kept: 0.11 % off at tt, stops at fast_cold |
| | trtol 1 in place of 7 at 0.2 ns | 1.6 times slower, stops at fast_cold |
| Waits | first window right after WAIT_START, and the hand-over without two drain cycles and without waiting for the acknowledge to fall | DONE at 32.6 us in place of 37.1 us with two long windows, 12 %, kept |
| | WAIT_STEP of 3 cycles in place of 8 | another 4.4 us, not kept: the Icarus case of design review R7 chose code 15 (+0.65 %) over 14 (−0.56 %) |
| Fewer transistors | not tried | the extracted cells hold 221 MOS devices against 103 in the schematic, 116 of them the mirror's fingers and units in the trim array, whose count follows its matching |
| Smaller frequency step | not tried | the coverage margins with three sigma of mismatch are +0.11 % and +0.19 % on the schematic, and the extracted cells miss the slow corners already |

Start-up from EN takes 0.93 us to 1.65 us on the extracted cells, so WAIT_START stays at 2 us.
After the code step from 15 to 16 at tt the period was within 0.11 % of its final value after
106 ns and within 0.02 % after 350 ns (a probe run with `signoff sim` on the extracted cells).

Because of that cost the bench is declared in signoff/characterise.toml and does not run in
`signoff run signoff/osc32m.toml`, so rows cal and cal_mc stay on the pending list
(`miss:cal_cost`). tests/test_cal_bench.py, which runs the bench through d_cosim on
behavioural cells, runs in every CI run. `.ci/run` on a clean clone of commit af140cf, under
`taskset -c 0,1` with an empty HOME, passed in 1917 s, 1915 s of it in `make install check`, with
other simulations on the remaining six cores.

## Running it

    make cal-model
    signoff sim signoff/characterise.toml cal --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs --samples 0 -j 5
    signoff sim signoff/characterise.toml cal --corner tt --samples 30 -j 6
    make cal-check CODE=28

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-25, and 2026-12-26 for the crossing and the mismatch samples |
| Sign-off tool | signoff, `signoff sim` |
| Simulator | ngspice-45 with KLU, one thread a run; Verilator 5.046 through vlnggen |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them |
| Netlists | osc_ref, osc_trim, osc_cmc and osc_latch extracted by signoff (Magic, parasitics "rc") from the layout that `python3 -m readyramp.cli layout` drew from the working tree of the commit after c669f83, and from commit dbce67e on 2026-12-26, whose cells are the same |
| Raw output | run folders under /tmp and, on 2026-12-26, under build/signoff, which are not kept |
