# Comparator core at mid-code

The core of osc32m is two osc_cmc halves and osc_latch. The testbench `benches/core.sp` runs them on their extracted netlists with bench bias currents at mid-code, and measures the frequency, duty cycle and supply current of the oscillation and the cost of simulating it.

## Testbench

One bench PMOS diode (sg13_lv_pmos, w=2u l=2u) fed by an ideal 5 uA source drives VB1 and VB2 of both halves, so Ibias1 is 5 uA and Ibias2 is 10 uA. The diode has its own mismatch switched off (`mm_ok=0`) and is fed from its own supply source, so `idd_ua` is the current of the two halves and the latch alone. EN rises at 100 ns, READY is high and CLK drives 20 fF.

The oscillation settles from its third period. The testbench measures 16 periods from the fourth rising edge of CLK and simulates 1 us in all, which reaches the twentieth edge at every corner (0.83 us at sf_cap_wcs, the slowest).

| Figure | Definition |
|---|---|
| freq_mhz | 16 periods between rising edges 4 and 20 of CLK at VDD/2 |
| duty_pct | high time over the period of the last measured period |
| idd_ua | charge from VDD over the 16 periods, divided by their time |
| sim_us | simulated span of the run |
| ngspice_cpu_s | CPU time of the ngspice process at the end of the run |
| sim_us_per_core_s | sim_us / ngspice_cpu_s, printed by the post script |

The maximum time step is 0.05 ns (`.param maxstep`).

### CPU time

In ngspice-45 as installed, the times that `rusage` prints ("Total analysis time" and "Total elapsed time") are wall-clock times. A small deck run alone reported 1.25 s, and two copies pinned to one core each reported 2.56 s. The testbench therefore calls `benches/cpu_time.py` through `shell` at the end of its control block. The script reads the user and system time of its ngspice parent from /proc, so the figure includes model loading, parsing and the measures. The post script `benches/core_cost.py` reads `sim_us` and `ngspice_cpu_s` from run.log, prints `sim_us_per_core_s` and exits with 1 when either is missing or not positive.

## Running it

    signoff sim --out runs/raw/core_tt signoff/osc32m.toml core --corner tt > runs/raw/core.txt
    python3 -m readyramp.reports core runs/raw/core.txt

The report reader checks that every run gives freq_mhz, duty_pct, idd_ua and sim_us_per_core_s, and that each is positive.

## Results at tt

Run on 2026-12-24 with the commands above:

| Figure | Value |
|---|---|
| Frequency | 29.2971 MHz |
| Duty cycle | 49.548 % |
| Supply current of the core | 19.380 uA |
| Simulated span | 1 us |
| CPU time | 8.87 s |
| Cost | 0.113 simulated us per core-second |

The cost varies between repeats on this machine. The same tt run took 8.1 s to 8.9 s of CPU time in the runs made on 2026-12-24, which is 0.112 to 0.124 us per core-second.

## Wire resistance

Since the sign-off configuration extracts every cell with wire resistance (parasitics "rc"), the
tt run was repeated with `make core` on 2026-12-24. It gave 29.287 MHz (−0.03 %), 49.543 % and
19.373 uA. Its cost, 0.073 simulated us per core-second, was measured while seven other ngspice
runs shared the machine's eight cores, so it is not comparable with the figure above.

## Time step

Halving the maximum step moves the frequency by −0.010 %, against the limit of 0.05 %. The half-step run was made with:

    signoff sim -j 1 --out runs/raw/core_half_step signoff/osc32m.toml core --corner tt --at maxstep=0.025n

Two coarser steps were run the same way with `--at maxstep=0.1n,0.2n`. They are recorded for the budget and are not used by the testbench.

| Maximum step | Frequency | Against 0.025 ns | Duty cycle | Supply current | CPU time for 1 us | Cost (us per core-second) |
|---|---|---|---|---|---|---|
| 0.025 ns | 29.2941 MHz | | 49.550 % | 19.379 uA | 18.82 s | 0.053 |
| 0.05 ns (the testbench's) | 29.2971 MHz | +0.010 % | 49.548 % | 19.380 uA | 8.87 s | 0.113 |
| 0.1 ns | 29.2957 MHz | +0.005 % | 49.534 % | 19.529 uA | 4.86 s | 0.206 |
| 0.2 ns | 29.2884 MHz | −0.019 % | 49.513 % | 19.412 uA | 4.07 s | 0.246 |

The first cost probe in *ready-ramp architecture* (section Budgets) measured 0.53 us per core-second at 0.2 ns on a rough deck. At the 0.05 ns step, the extracted core alone costs about a fifth of that, so a 32 us cal run would take about 4.7 core-minutes for the core alone, against 1.6 core-minutes in the budget for the whole oscillator. At 0.1 ns the frequency stays within 0.005 % of the 0.025 ns run, at 1.8 times the speed of 0.05 ns. Note that the supply current moves by 0.8 % at that step.

## Corners

Run with `signoff sim --out runs/raw/core_corners signoff/osc32m.toml core`, which takes every corner, on 2026-12-24. The five runs ran side by side.

| Corner | Frequency | Duty cycle | Supply current | Cost (us per core-second) |
|---|---|---|---|---|
| tt | 29.297 MHz | 49.548 % | 19.380 uA | 0.124 |
| slow_hot | 26.791 MHz | 49.354 % | 18.761 uA | 0.121 |
| fast_cold | 32.243 MHz | 49.675 % | 21.148 uA | 0.121 |
| sf_cap_wcs | 26.078 MHz | 49.619 % | 18.520 uA | 0.126 |
| fs_cap_bcs | 33.074 MHz | 49.467 % | 20.364 uA | 0.116 |

## Schematic against extracted netlist

The schematic probe gave 32.1 MHz, 49.7 % and 22.4 uA. The same testbench on the schematic netlists (`--schematic`) gives 32.098 MHz, 49.719 % and 17.392 uA for the core, and 22.4 uA once the diode's 5 uA is added. After extraction the frequency is 8.7 % lower. The trip testbench's ramp rate at 1.5 nA puts the ramp node at 160.7 fF on the schematic and 169.8 fF after extraction, which accounts for roughly 5 of the 8.7 %. The rest was not separated. Note that the extracted core at the first bias currents runs at 29.3 MHz, below the 30 MHz to 34 MHz of the freq_mid row.

## Sign-off

The trip and core testbenches are declared as [[bench]] entries in signoff/osc32m.toml. `signoff run` does not run a testbench that no specification row uses, and says so ("not run, as no row uses them: trip, core"), so the figures above come from `signoff sim` only.

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` with the configuration signoff/osc32m.toml |
| Simulator | ngspice-45, one thread, on an 8-core AMD EPYC virtual machine |
| Models | ihp-sg13g2 from $PDK_ROOT, each corner's sections as signoff selects them |
| Netlists | extracted by signoff (Magic, parasitics "c") from the layout that `python3 -m readyramp.cli layout` drew at commit 40ebc90; the run under Wire resistance with parasitics "rc" |
| Time step | `.tran 0.05n 1u 0 {maxstep}` with maxstep = 0.05 ns |
| Raw output | runs/raw/core.txt, core_half_step.txt, core_coarse.txt, core_corners.txt and core_schematic.txt with their run folders, which are not kept in git |
