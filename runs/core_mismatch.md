# Core frequency under mismatch

This run measures how far device mismatch in the comparator core (two osc_cmc halves and osc_latch, extracted) spreads the untrimmed frequency at slow_hot and at fast_cold. It covers only the core's share of that spread. The reference and the trim mirror are not built yet, and the testbench's bias diode and ideal current source carry no mismatch (the diode has `mm_ok=0`), so the spread of Ibias1 and Ibias2 that those blocks will add is not in these figures.

## Running it

    signoff sim --out runs/raw/core_mismatch signoff/osc32m.toml core --samples 30 --corner slow_hot,fast_cold

`signoff sim --samples 30` runs mismatch at the corners you name, not only at tt. For each sample it switches to the kit's mismatch sections of that corner (for example `mos_ss_mismatch` at slow_hot) and sets `.option seed=N` with N from 1 to 30, so a repeat gives the same samples. The 60 runs took 89 s on 8 cores (10.8 CPU-minutes).

The testbench is `benches/core.sp` as described in *Comparator core at mid-code*, with its 0.05 ns maximum step. The mean and sigma below were computed from the 30 run logs of each corner, with the sample standard deviation (n − 1). The sigma agrees with the one that signoff prints.

## Results

Run on 2026-12-24. The nominal frequency is the same corner without mismatch, from the corner run of *Comparator core at mid-code*.

| Corner | Nominal | Mean | Sigma | Sigma / mean | Lowest | Highest |
|---|---|---|---|---|---|---|
| slow_hot | 26.791 MHz | 26.739 MHz | 0.165 MHz | 0.62 % | 26.468 MHz | 27.011 MHz |
| fast_cold | 32.243 MHz | 32.175 MHz | 0.236 MHz | 0.73 % | 31.759 MHz | 32.529 MHz |

| Corner | Duty cycle mean | Duty cycle sigma | Duty cycle range | Supply current mean | Supply current sigma |
|---|---|---|---|---|---|
| slow_hot | 49.34 % | 0.31 % | 48.69 % to 49.86 % | 18.74 uA | 0.08 uA |
| fast_cold | 49.66 % | 0.37 % | 48.82 % to 50.38 % | 21.17 uA | 0.16 uA |

## Configuration

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Sign-off tool | signoff 1.6c, `signoff sim` with the configuration signoff/osc32m.toml |
| Simulator | ngspice-45, one thread a run |
| Models | ihp-sg13g2 from $PDK_ROOT, mismatch sections of each corner, seeds 1 to 30 |
| Netlists | extracted by signoff (Magic, parasitics "c") from the layout that `python3 -m readyramp.cli layout` drew at commit 40ebc90 |
| Raw output | runs/raw/core_mismatch.txt and runs/raw/core_mismatch/, which are not kept in git |
